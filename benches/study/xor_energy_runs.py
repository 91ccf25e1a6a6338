"""xor_energy on the schematic of tsel_nxor2 and the kit's sg13g2_xor2_1, at both corners and over PHI frequency."""
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "xor_energy"
LIMITS = ROOT / "signoff" / "ecotone.limits.toml"
DECK = ROOT / "benches" / "xor_energy.sp"
NETLIST = ROOT / "cells" / "tsel_nxor2" / "tsel_nxor2.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_INIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FREQUENCY_LINE = ".param frequency=280meg"
FREQUENCIES = (100, 280, 400)
WORKERS = 4

FIGURES = ["tsel_fj", "static_fj", "ratio_to_static", "frequency_mhz", "tsel_phi_in_fj", "tsel_phi_out_fj",
           "tsel_phi_fj", "tsel_nref_fj", "tsel_vdd_fj", "static_transitions", "tsel_crest_high_v"]
FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)$")


class RunError(RuntimeError):
    pass


def corners(path=LIMITS):
    table = {}
    for corner in tomllib.loads(Path(path).read_text())["corner"]:
        table[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                 "temp": float(corner["temp"]), **{key: float(value) for key, value in corner["params"].items()}}
    return table


def deck_text(corner, frequency):
    """The bench with the corner's models, temperature and references, and PHI at the frequency in MHz."""
    text = DECK.read_text()
    if text.count(FREQUENCY_LINE) != 1:
        raise RunError(f"{DECK} does not hold '{FREQUENCY_LINE}' once")
    text = text.replace(FREQUENCY_LINE, f".param frequency={frequency}meg")
    title, body = text.split("\n", 1)
    header = [title,
              f".lib cornerMOSlv.lib mos_{corner['process']}",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']} vpref={corner['vpref']} vnref={corner['vnref']}",
              f".include {NETLIST}",
              f".include {KIT_CELLS}"]
    return "\n".join(header) + "\n" + body


def run(name, corner, frequency):
    folder = OUT / f"{name}_{frequency}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(KIT_INIT.read_text() + "\nset num_threads=1\n")
    deck = folder / "xor_energy.sp"
    deck.write_text(deck_text(corner, frequency))
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*error", log):
        raise RunError(f"ngspice failed on {deck}, see run.log")
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    if {float(value) for value in temperatures} != {corner["temp"]}:
        raise RunError(f"{deck} ran at {temperatures}, not {corner['temp']:g} C")
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise RunError(f"{deck} printed no {', '.join(missing)}; see run.log")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner names, default every corner at 280 MHz and typ over frequency")
    options = parser.parse_args(argv)
    table = corners()
    jobs = [(name, 280) for name in (options.corner or table)]
    typ = next(name for name, corner in table.items() if corner["process"] == "tt")
    if not options.corner:
        jobs += [(typ, frequency) for frequency in FREQUENCIES if frequency != 280]
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {job: pool.submit(run, job[0], table[job[0]], job[1]) for job in jobs}
    results, failed = {}, False
    for (name, frequency), future in futures.items():
        try:
            results[f"{name}_{frequency}mhz"] = future.result()
        except RunError as error:
            print(f"xor_energy_runs: {error}", file=sys.stderr)
            failed = True
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    for run_name, figures in results.items():
        print(run_name, " ".join(f"{key}={figures[key]:.4g}" for key in FIGURES))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
