# tsel_refs: reference bounds from the function devices of the extracted TSEL buffers

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

MODELS = {"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}
STEP = 0.001
CURRENT_PER_SQUARE = 100e-9
TIMEOUT = 600

# Each gate type: its cell, the reference on the source of its function devices, and their bulk
GATES = {
    "p": ("tsel_pbuf", "PREF", "VDD"),
    "n": ("tsel_nbuf", "NREF", "VSS"),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: str
    width: float
    length: float
    multiplier: float


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def subcircuit(text, cell):
    """The device lines of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends\b", joined)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = found[1].split()
    lines = [line.strip() for line in found[2].split("\n")]
    return ports, [line for line in lines if line and line[0] not in "*."]


def parse_device(line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    named = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) != 5 or positional[-1].lower() not in MODELS:
        raise BenchError(f"unreadable device line: {line}")
    try:
        width, length = spice_number(named["w"]), spice_number(named["l"])
        multiplier = spice_number(named.get("m", "1"))
    except (KeyError, ValueError) as error:
        raise BenchError(f"unreadable device line ({error}): {line}") from None
    if width <= 0 or length <= 0 or multiplier <= 0:
        raise BenchError(f"device line with a size of zero or less: {line}")
    params = " ".join(word for word in words[1:] if "=" in word)
    return Device(words[0], positional[:4], positional[4].lower(), params, width, length, multiplier)


def function_devices(text, kind):
    """The devices of the gate whose source or drain is on the reference, each with that terminal's index."""
    cell, reference, bulk = GATES[kind]
    ports, lines = subcircuit(text, cell)
    if reference not in ports or bulk not in ports:
        raise BenchError(f"{cell} has no port {reference} or {bulk}: {' '.join(ports)}")
    found = []
    for line in lines:
        if line[0].lower() != "x":
            continue
        device = parse_device(line)
        if MODELS[device.model] != kind:
            continue
        ends = [index for index in (0, 2) if device.nodes[index] == reference]
        if len(ends) == 2:
            raise BenchError(f"{cell} {device.name} has both source and drain on {reference}")
        if ends and device.nodes[3] != bulk:
            raise BenchError(f"{cell} {device.name} has its bulk on {device.nodes[3]}, not {bulk}")
        if ends:
            found.append((device, ends[0]))
    if not found:
        raise BenchError(f"{cell} has no {kind.upper()}MOS with its source on {reference}")
    return found


def sweep_deck(devices, kind, header, vdd, reference, data):
    """A DC sweep of |Vgs| from 0 to vdd at |Vds| = vdd/2, the source on the reference and the bulk on its rail."""
    sign = -1 if kind == "p" else 1
    bulk = vdd if kind == "p" else 0
    cell = GATES[kind][0]
    lines = [f"* tsel_refs: function devices of {cell}", f'.include "{header}"',
             f"vsource s 0 {reference:.6g}", f"vbulk b 0 {bulk:.6g}", "vgate g s 0"]
    for index, (device, end) in enumerate(devices):
        nodes = [f"d{index}", "g", f"d{index}", "b"]
        nodes[end] = "s"
        lines += [f"vdrain{index} d{index} 0 {reference + sign * vdd / 2:.6g}",
                  f"xf{index} {' '.join(nodes)} {device.model} {device.params}"]
    currents = " ".join(f"i(vdrain{index})" for index in range(len(devices)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vgate 0 {sign * vdd:.6g} {sign * STEP:.6g}", f"wrdata {data.name} {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, log, temperature):
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {deck}") from None
    except OSError as error:
        raise BenchError(f"ngspice did not start on {deck}: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}): {errors[0] if errors else text.strip()[-200:]}; see {log}")
    check_temperature(text, temperature, f"{deck} (see {log})")


def check_temperature(text, temperature, what):
    ran = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not ran:
        raise BenchError(f"{what} ran no analysis")
    if any(abs(value - temperature) > 0.01 for value in ran):
        raise BenchError(f"{what} ran at {' and '.join(f'{value:g}' for value in sorted(ran))} C, not {temperature:g} C")


def read_sweep(data, count, vdd, deck):
    """Gate drive and one current column per device; a short or garbled file fails."""
    try:
        rows = data.read_text().split("\n")
    except FileNotFoundError:
        raise BenchError(f"{deck} wrote no {data.name}") from None
    header, body = rows[0].split(), [row.split() for row in rows[1:] if row.strip()]
    if header != ["v-sweep", *(f"i(vdrain{index})" for index in range(count))]:
        raise BenchError(f"{data} has the columns {header}")
    try:
        table = [[float(word) for word in row] for row in body]
    except ValueError as error:
        raise BenchError(f"{data}: {error}") from None
    if any(len(row) != count + 1 for row in table) or len(table) < 2:
        raise BenchError(f"{data} has a short row or too few rows")
    if table[0][0] != 0 or abs(abs(table[-1][0]) - vdd) > STEP / 2:
        raise BenchError(f"{data} sweeps from {table[0][0]} to {table[-1][0]} V, not from 0 to {vdd} V")
    drive = [abs(row[0]) for row in table]
    return drive, [[row[index + 1] for row in table] for index in range(count)]


def crossing(drive, current, target, what):
    """The drive at which the current first reaches the target, interpolated between sweep points."""
    if current[0] >= target:
        raise BenchError(f"{what} conducts {current[0]:.3g} A at Vgs = 0, past the threshold current {target:.3g} A")
    for index in range(1, len(drive)):
        if current[index] >= target:
            low, high = current[index - 1], current[index]
            return drive[index - 1] + (target - low) / (high - low) * (drive[index] - drive[index - 1])
    raise BenchError(f"{what} reaches only {max(current):.3g} A by |Vgs| = {drive[-1]} V, short of {target:.3g} A")


def thresholds(text, kind, header, vdd, reference, temperature, folder):
    """|Vt| of each function device: the |Vgs| at which |Id| = 100 nA x W/L."""
    devices = function_devices(text, kind)
    cell = GATES[kind][0]
    deck, log, data = folder / f"tsel_refs_{cell}.sp", folder / f"tsel_refs_{cell}.log", folder / f"tsel_refs_{cell}.txt"
    data.unlink(missing_ok=True)
    deck.write_text(sweep_deck(devices, kind, header, vdd, reference, data))
    run_ngspice(deck, log, temperature)
    drive, currents = read_sweep(data, len(devices), vdd, deck)
    found = []
    for (device, _), current in zip(devices, currents):
        # ngspice counts a source's current from its plus node: a PMOS drain feeds it, an NMOS drain draws from it
        conducted = current if kind == "p" else [-value for value in current]
        target = CURRENT_PER_SQUARE * device.width * device.multiplier / device.length
        found.append(crossing(drive, conducted, target, f"{cell} {device.name} ({deck.name})"))
    return found


def figures(vtp, vtn, vdd, vpref, vnref):
    """The highest thresholds set the reference margins and the lowest the overlap margin."""
    return {
        "vtp_mv": 1e3 * max(vtp),
        "vtn_mv": 1e3 * max(vtn),
        "pref_margin_mv": 1e3 * (vpref - 2 * max(vtp)),
        "nref_margin_mv": 1e3 * ((vdd - 2 * max(vtn)) - vnref),
        "overlap_margin_mv": 1e3 * ((min(vtp) + min(vtn)) - (vpref - vnref)),
    }


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def report(bench, found):
    """Prints each figure as "name = value"; a figure that is not finite fails the bench."""
    if broken := [name for name, value in found.items() if not math.isfinite(value)]:
        print(f"{bench}: {', '.join(broken)} not finite", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


def main():
    try:
        netlist, header, folder = Path(setting("NETLIST")), Path(setting("HEADER")), Path(setting("DIR"))
        try:
            vdd, vpref, vnref = (float(setting(name)) for name in ("VDD", "VPREF", "VNREF"))
            temperature = float(setting("TEMP"))
        except ValueError as error:
            raise BenchError(f"a corner setting is not a number: {error}") from None
        text = netlist.read_text()
        vtp = thresholds(text, "p", header, vdd, vpref, temperature, folder)
        vtn = thresholds(text, "n", header, vdd, vnref, temperature, folder)
    except (BenchError, OSError) as error:
        print(f"tsel_refs: {error}", file=sys.stderr)
        return 1
    return report("tsel_refs", figures(vtp, vtn, vdd, vpref, vnref))


if __name__ == "__main__":
    sys.exit(main())
