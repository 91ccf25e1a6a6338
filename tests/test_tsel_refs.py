import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ecotone import ROOT

SCRIPT = ROOT / "benches" / "tsel_refs.py"
CASES = ROOT / "tests" / "cases" / "refs"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"
TYP = {"process": "tt", "vdd": 1.2, "temp": 25, "vpref": 1.05, "vnref": 0.15}

spec = importlib.util.spec_from_file_location("tsel_refs", SCRIPT)
refs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(refs)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A start-up file and a corner header as signoff would give them, for the typical corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    init = tmp_path / "init"
    init.mkdir()
    kit_init = Path(KIT, ".spiceinit").read_text()
    init.joinpath(".spiceinit").write_text(f"{kit_init}\nset num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_{TYP['process']}\n.temp {TYP['temp']}\n")
    run = tmp_path / "run"
    run.mkdir()
    return header, run


def typ_thresholds(text, kind, header, folder):
    reference = TYP["vpref"] if kind == "p" else TYP["vnref"]
    return refs.thresholds(text, kind, header, TYP["vdd"], reference, TYP["temp"], folder)


# Numbers as Magic writes them
@pytest.mark.parametrize("text, value", [
    ("0.13u", 0.13e-6), ("89.99999f", 89.99999e-15), ("0.2025p", 0.2025e-12), ("1e-6", 1e-6), ("2meg", 2e6), ("1", 1),
])
def test_spice_number(text, value):
    assert refs.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.0.0u", "0.13q", "0.13um", "", "u"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        refs.spice_number(text)


# Function devices
def test_function_devices_either_orientation():
    text = (CASES / "extracted_pair.spice").read_text()
    found = {kind: [(device.name, end) for device, end in refs.function_devices(text, kind)] for kind in "pn"}
    assert found == {"p": [("X1", 2), ("X6", 0)], "n": [("X0", 0), ("X9", 2)]}


def test_function_devices_keep_extracted_size():
    text = (CASES / "extracted_pair.spice").read_text()
    device, _ = refs.function_devices(text, "n")[1]
    assert (device.width, device.length, device.multiplier) == pytest.approx((0.6e-6, 0.13e-6, 1))
    assert device.params == "ad=0.111p pd=0.97u as=0.27p ps=2.1u w=0.6u l=0.13u pre_layout=0"


@pytest.mark.parametrize("kind, biases, devices", [
    ("p", ["vsource s 0 1.05", "vbulk b 0 1.2", "vdrain0 d0 0 0.45", "dc vgate 0 -1.2 -0.001"],
     ["xf0 d0 g s b sg13_lv_pmos ad=0.185p", "xf1 s g d1 b sg13_lv_pmos ad=0.34p"]),
    ("n", ["vsource s 0 0.15", "vbulk b 0 0", "vdrain0 d0 0 0.75", "dc vgate 0 1.2 0.001"],
     ["xf0 s g d0 b sg13_lv_nmos ad=0.204p", "xf1 d1 g s b sg13_lv_nmos ad=0.111p"]),
])
def test_sweep_deck_bias_and_source(kind, biases, devices):
    text = (CASES / "extracted_pair.spice").read_text()
    reference = TYP["vpref"] if kind == "p" else TYP["vnref"]
    deck = refs.sweep_deck(refs.function_devices(text, kind), kind, "header.spice", TYP["vdd"], reference, Path("a.txt"))
    lines = deck.split("\n")
    assert all(line in lines for line in biases), deck
    assert all(any(line.startswith(device) for line in lines) for device in devices), deck


@pytest.mark.parametrize("case, kind, message", [
    ("no_function_device", "p", "no PMOS with its source on PREF"),
    ("garbled_nodes", "p", "unreadable device line"),
    ("garbled_width", "p", "unreadable device line"),
    ("bulk_on_reference", "p", "bulk on PREF, not VDD"),
    ("both_ends_on_reference", "p", "both source and drain on PREF"),
    ("unequal_lengths", "n", "no subcircuit tsel_nbuf"),
])
def test_function_devices_refuse(case, kind, message):
    with pytest.raises(refs.BenchError, match=message):
        refs.function_devices((CASES / f"{case}.spice").read_text(), kind)


# Threshold crossing
def test_crossing_interpolates():
    assert refs.crossing([0, 0.1, 0.2], [0, 1e-7, 3e-7], 2e-7, "m") == pytest.approx(0.15)


def test_crossing_on_a_point():
    assert refs.crossing([0, 0.1, 0.2], [0, 1e-7, 3e-7], 3e-7, "m") == pytest.approx(0.2)


def test_crossing_starts_just_below():
    assert refs.crossing([0, 0.1], [0.999e-7, 2e-7], 1e-7, "m") == pytest.approx(0.1 * 0.001e-7 / 1.001e-7)


def test_crossing_starts_on_target():
    with pytest.raises(refs.BenchError, match="conducts .* at Vgs = 0"):
        refs.crossing([0, 0.1], [1e-7, 2e-7], 1e-7, "m")


def test_crossing_ends_just_below():
    with pytest.raises(refs.BenchError, match="reaches only"):
        refs.crossing([0, 0.1, 0.2], [0, 0.5e-7, 0.999e-7], 1e-7, "m")


# Worst and least
@pytest.mark.parametrize("vtp, vtn", [
    ([0.40, 0.45], [0.42, 0.47]),
    ([0.45, 0.40], [0.47, 0.42]),
])
def test_figures_pick_either_order(vtp, vtn):
    got = refs.figures(vtp, vtn, 1.2, 1.05, 0.15)
    assert got["vtp_mv"] == pytest.approx(450)
    assert got["vtn_mv"] == pytest.approx(470)
    assert got["pref_margin_mv"] == pytest.approx(1050 - 900)
    assert got["nref_margin_mv"] == pytest.approx(1200 - 940 - 150)
    assert got["overlap_margin_mv"] == pytest.approx(400 + 420 - 900)


def test_figures_just_past_bounds():
    got = refs.figures([0.5275], [0.5275], 1.2, 1.05, 0.15)
    assert got["pref_margin_mv"] == pytest.approx(-5)
    assert got["nref_margin_mv"] == pytest.approx(-5)


# Temperature of the run
def test_temperature_within():
    refs.check_temperature("Doing analysis at TEMP = 25.009999 and TNOM = 27.000000", 25, "deck")


@pytest.mark.parametrize("text, message", [
    ("Doing analysis at TEMP = 25.011000 and TNOM = 27.000000", "ran at 25.011 C"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "ran at 27 C"),
    ("Doing analysis at TEMP = 25.000000\nDoing analysis at TEMP = 27.000000", "ran at 25 and 27 C"),
    ("No. of Data Rows : 1201", "ran no analysis"),
])
def test_temperature_off(text, message):
    with pytest.raises(refs.BenchError, match=message):
        refs.check_temperature(text, 25, "deck")


# Sweep file
def write_sweep(path, ends, header="v-sweep i(vdrain0)", value="1e-7"):
    rows = [f"{-index * 0.001:.6e} {value}" for index in range(round(ends / 0.001) + 1)]
    rows[-1] = f"{-ends:.6e} {value}"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


@pytest.mark.parametrize("ends", [1.2, 1.2004, 1.1996])
def test_sweep_reaches_vdd(tmp_path, ends):
    drive, currents = refs.read_sweep(write_sweep(tmp_path / "a.txt", ends), 1, 1.2, "deck")
    assert drive[0] == 0 and drive[-1] == pytest.approx(ends)
    assert len(currents) == 1 and len(currents[0]) == len(drive)


@pytest.mark.parametrize("arguments, message", [
    ({"ends": 1.1994}, "not from 0 to 1.2 V"),
    ({"ends": 1.2006}, "not from 0 to 1.2 V"),
    ({"ends": 1.2, "header": "v-sweep i(vdrain1)"}, "has the columns"),
    ({"ends": 1.2, "value": "1.0e-7x"}, "could not convert"),
    ({"ends": 1.2, "value": ""}, "short row"),
])
def test_sweep_refused(tmp_path, arguments, message):
    with pytest.raises(refs.BenchError, match=message):
        refs.read_sweep(write_sweep(tmp_path / "a.txt", **arguments), 1, 1.2, "deck")


def test_sweep_missing(tmp_path):
    with pytest.raises(refs.BenchError, match="wrote no a.txt"):
        refs.read_sweep(tmp_path / "a.txt", 1, 1.2, "deck")


# Simulations
def test_thresholds_follow_their_devices(kit):
    header, run = kit
    text = (CASES / "unequal_lengths.spice").read_text()
    lines = text.split("\n")
    swapped = "\n".join([*lines[:2], lines[3], lines[2], *lines[4:]])
    short, long = typ_thresholds(text, "p", header, run)
    assert typ_thresholds(swapped, "p", header, run) == pytest.approx([long, short], abs=1e-6)
    assert abs(short - long) > 0.02


def test_ngspice_failure_names_deck(kit, tmp_path):
    _, run = kit
    header = tmp_path / "no_models.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(refs.BenchError, match=r"ngspice failed on \S*tsel_refs_tsel_pbuf\.sp"):
        typ_thresholds((CASES / "extracted_pair.spice").read_text(), "p", header, run)


def test_wrong_temperature_refused(kit, tmp_path):
    _, run = kit
    header = tmp_path / "no_temperature.spice"
    header.write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(refs.BenchError, match=r"tsel_refs_tsel_pbuf\.sp .*ran at 27 C, not 25 C"):
        typ_thresholds((CASES / "extracted_pair.spice").read_text(), "p", header, run)


def run_script(header, folder, netlist, **changes):
    environment = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_VPREF": "1.05", "SIGNOFF_VNREF": "0.15", "SIGNOFF_TEMP": "25"}
    for name, value in changes.items():
        environment.pop(f"SIGNOFF_{name}")
        if value is not None:
            environment[f"SIGNOFF_{name}"] = value
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=300, env=environment)


def test_script_prints_figures(kit):
    header, run = kit
    done = run_script(header, run, CASES / "extracted_pair.spice")
    assert done.returncode == 0, done.stderr
    got = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert set(got) == {"vtp_mv", "vtn_mv", "pref_margin_mv", "nref_margin_mv", "overlap_margin_mv"}
    assert got["pref_margin_mv"] == pytest.approx(1050 - 2 * got["vtp_mv"], abs=0.02)
    assert got["nref_margin_mv"] == pytest.approx(1200 - 2 * got["vtn_mv"] - 150, abs=0.02)
    assert 300 < got["vtp_mv"] < 600 and 300 < got["vtn_mv"] < 600


@pytest.mark.parametrize("changes, message", [
    ({"VPREF": None}, "SIGNOFF_VPREF is not set"),
    ({"VDD": "1.2V"}, "not a number"),
    ({"NETLIST": str(CASES / "absent.spice")}, "absent.spice"),
    ({"NETLIST": str(CASES / "no_function_device.spice")}, "no PMOS"),
])
def test_script_refuses(kit, changes, message):
    header, run = kit
    done = run_script(header, run, CASES / "extracted_pair.spice", **changes)
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout


def test_script_fails_with_ngspice(kit, tmp_path):
    _, run = kit
    header = tmp_path / "no_models.spice"
    header.write_text(".temp 25\n")
    done = run_script(header, run, CASES / "extracted_pair.spice")
    assert done.returncode != 0
    assert "tsel_refs_tsel_pbuf.sp" in done.stderr
    assert "=" not in done.stdout


# Second opinion: the model's own vth of a bare device of the same size, at the same bias
def model_vth(kind, width, length, vgs, folder):
    vdd, vref = TYP["vdd"], TYP["vpref"] if kind == "p" else TYP["vnref"]
    sign, bulk, model = (-1, vdd, "sg13_lv_pmos") if kind == "p" else (1, 0, "sg13_lv_nmos")
    deck = folder / f"bare_{kind}.sp"
    deck.write_text("\n".join([
        f"* bare {model}", f".lib {KIT}/models/cornerMOSlv.lib mos_tt", f".temp {TYP['temp']}",
        f"vsource s 0 {vref}", f"vbulk b 0 {bulk}", f"vgate g s {sign * vgs}", f"vdrain d 0 {vref + sign * vdd / 2}",
        f"x1 d g s b {model} w={width} l={length}",
        ".control", "set num_threads=1", "op", f"print @n.x1.n{model}[vth]", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.search(rf"(?m)^@n\.x1\.n{model}\[vth\] = (\S+)$", done.stdout)
    assert done.returncode == 0 and found, f"{deck}: {done.stdout[-500:]}{done.stderr[-500:]}"
    return abs(float(found[1]))


@pytest.mark.parametrize("kind, width, length", [("p", "1u", "0.13u"), ("n", "0.6u", "0.13u")])
def test_threshold_against_model_vth(kit, kind, width, length):
    # At 100 nA x W/L the NMOS sits deeper in weak inversion than the PMOS, for its higher
    # mobility, so its constant-current threshold reads about 50 mV under the model's vth
    header, run = kit
    bench = max(typ_thresholds((CASES / "extracted_pair.spice").read_text(), kind, header, run))
    model = model_vth(kind, width, length, bench, run)
    print(f"{kind}: constant current {1e3 * bench:.1f} mV, model vth {1e3 * model:.1f} mV")
    assert bench == pytest.approx(model, abs=0.075)
