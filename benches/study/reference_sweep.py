"""Reference study of the TSEL gates: paper topology, thresholds and reference windows."""
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study3"
LIMITS = ROOT / "signoff" / "ecotone.limits.toml"
PAPER_DECK = ROOT / "benches" / "study" / "tsel_paper_gate.sp"
KIT_INIT = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")

# Sweep grid
STEP = 0.025
STEPS = 24

# Threshold devices: the function devices of tsel_pbuf and tsel_nbuf
PMOS_W, NMOS_W, LENGTH = 1.0, 0.6, 0.13
I_PER_SQUARE = 100e-9
VSB_STEPS = 40

FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)")
POINT = re.compile(r"(?m)^tsel_cascade (\S+) (vpref|vnref)=([-+0-9.eE]+): (.*)$")


class StudyError(RuntimeError):
    pass


# Corners
def corners(path=LIMITS):
    """Locked corners with their references, by name."""
    data = tomllib.loads(Path(path).read_text())
    table = {}
    for corner in data.get("corner", []):
        try:
            params = corner["params"]
            table[corner["name"]] = {
                "process": corner["process"], "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"]),
                "vpref": float(params["vpref"]), "vnref": float(params["vnref"]),
            }
        except KeyError as missing:
            raise StudyError(f"corner {corner.get('name', '?')} lacks {missing}") from None
    if not table:
        raise StudyError(f"no corners in {path}")
    return table


# ngspice
def run_ngspice(deck, folder):
    """Figures printed as name = value by one single-threaded ngspice run."""
    folder.mkdir(parents=True, exist_ok=True)
    init = KIT_INIT.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    path = folder / "deck.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?im)^\s*error", run.stdout + run.stderr):
        raise StudyError(f"ngspice failed on {path}, see run.log")
    return {name: float(value) for name, value in FIGURE.findall(run.stdout)}


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{where}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


# Paper gate
def corner_deck(text, corner):
    """The paper-gate deck with its tt header swapped for a corner's."""
    header = {
        ".param vdd=1.2 vpref=1.05 vnref=0.15":
            f".param vdd={corner['vdd']} vpref={corner['vpref']} vnref={corner['vnref']}",
        ".lib cornerMOSlv.lib mos_tt": f".lib cornerMOSlv.lib mos_{corner['process']}",
        ".temp 25": f".temp {corner['temp']:g}",
    }
    for old, new in header.items():
        if text.count(old) != 1:
            raise StudyError(f"deck header line not found once: {old}")
        text = text.replace(old, new)
    return text


PAPER_FIGURES = ["paper_wrong_bits", "paper_worst_margin_mv", "library_wrong_bits",
                 "library_worst_margin_mv", "paper_p1_y_crest", "paper_p1_yn_crest",
                 "paper_p1_yn_low", "library_p1_y_crest", "library_p1_yn_crest"]


def paper(table):
    results = {}
    text = PAPER_DECK.read_text()
    for name, corner in table.items():
        figures = run_ngspice(corner_deck(text, corner), OUT / f"paper_{name}")
        results[name] = require(figures, PAPER_FIGURES, f"paper gate at {name}")
    return results


# Thresholds
def vt_deck(corner):
    """Constant-current thresholds of the function devices over source-bulk bias."""
    vdd = corner["vdd"]
    lines = [f"* function-device thresholds at {corner['process']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}", f".temp {corner['temp']:g}",
             "vg g 0 0", "egp gp 0 g 0 -1"]
    for j in range(VSB_STEPS + 1):
        vsb = j * STEP
        lines += [f"vdn{j} dn{j} 0 {vdd / 2}", f"vbn{j} bn{j} 0 {-vsb}",
                  f"xn{j} dn{j} g 0 bn{j} sg13_lv_nmos w={NMOS_W}u l={LENGTH}u ng=1",
                  f"vdp{j} dp{j} 0 {-vdd / 2}", f"vbp{j} bp{j} 0 {vsb}",
                  f"xp{j} dp{j} gp 0 bp{j} sg13_lv_pmos w={PMOS_W}u l={LENGTH}u ng=1"]
    lines += [".control", f"dc vg 0 {vdd} 0.5m"]
    i_n = I_PER_SQUARE * NMOS_W / LENGTH
    i_p = I_PER_SQUARE * PMOS_W / LENGTH
    for j in range(VSB_STEPS + 1):
        lines += [f"let idn{j} = -i(vdn{j})", f"let idp{j} = i(vdp{j})",
                  f"meas dc vtn_{j} when idn{j}={i_n:.6e}",
                  f"meas dc vtp_{j} when idp{j}={i_p:.6e}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def thresholds(table):
    results = {}
    for name, corner in table.items():
        figures = run_ngspice(vt_deck(corner), OUT / f"vt_{name}")
        names = [f"vt{kind}_{j}" for j in range(VSB_STEPS + 1) for kind in "np"]
        figures = require(figures, names, f"thresholds at {name}")
        results[name] = {
            "vsb": [round(j * STEP, 4) for j in range(VSB_STEPS + 1)],
            "vtn": [figures[f"vtn_{j}"] for j in range(VSB_STEPS + 1)],
            "vtp": [figures[f"vtp_{j}"] for j in range(VSB_STEPS + 1)],
        }
    return results


def interpolate(xs, ys, x):
    """Linear interpolation on an increasing grid; outside it is an error."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise StudyError("threshold table is short or ragged")
    if not xs[0] - 1e-9 <= x <= xs[-1] + 1e-9:
        raise StudyError(f"back bias {x:.3f} V is outside the threshold table")
    for j in range(1, len(xs)):
        if x <= xs[j] + 1e-9:
            x0, x1, y0, y1 = xs[j - 1], xs[j], ys[j - 1], ys[j]
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def bounds(corner, vt):
    """The paper's reference bounds and the non-overlap margin at a corner's back bias."""
    vdd, vpref, vnref = corner["vdd"], corner["vpref"], corner["vnref"]
    vtp = abs(interpolate(vt["vsb"], vt["vtp"], vdd - vpref))
    vtn = interpolate(vt["vsb"], vt["vtn"], vnref)
    return {"vtp": vtp, "vtn": vtn, "pref_min": 2 * vtp, "nref_max": vdd - 2 * vtn,
            "overlap_margin": vtp + vtn - (vpref - vnref)}


def self_consistent(corner, vt, reference):
    """Where a reference meets its own bound, with the threshold taken at that reference's back bias."""
    vdd = corner["vdd"]
    if reference == "vpref":
        def slack(v):
            return v - 2 * abs(interpolate(vt["vsb"], vt["vtp"], vdd - v))
        lo, hi = vdd - vt["vsb"][-1], vdd
    else:
        def slack(v):
            return vdd - 2 * interpolate(vt["vsb"], vt["vtn"], v) - v
        lo, hi = 0.0, vt["vsb"][-1]
    if slack(lo) * slack(hi) > 0:
        raise StudyError(f"{reference} bound is outside the threshold table")
    for _ in range(60):
        mid = (lo + hi) / 2
        if slack(mid) * slack(lo) > 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# Sweep
def grid(corner, reference):
    """Fixed grid about a corner value, kept between 0 and vdd, nearest first each way."""
    centre, vdd = corner[reference], corner["vdd"]
    values = [round(centre + k * STEP, 4) + 0.0 for k in range(-STEPS, STEPS + 1)]
    return sorted((v for v in values if -1e-9 <= v <= vdd + 1e-9), key=lambda v: abs(v - centre))


def parse_points(text, corner, reference):
    """Figures of each swept value in a signoff sim printout."""
    points = {}
    for name, ref, value, rest in POINT.findall(text):
        if name != corner or ref != reference:
            continue
        fields = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", rest))
        try:
            points[round(float(value), 4)] = {
                "wrong_bits": float(fields["wrong_bits"]),
                "worst_margin_mv": float(fields["worst_margin_mv"])}
        except KeyError:
            points[round(float(value), 4)] = None
    return points


def sweep_one(corner_name, corner, reference):
    values = grid(corner, reference)
    at = f"{reference}=" + ",".join(f"{v:g}" for v in values)
    run = subprocess.run(["signoff", "sim", "signoff/ecotone.toml", "tsel_cascade",
                          "--corner", corner_name, "--at", at],
                         cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"sweep_{corner_name}_{reference}.log"
    log.write_text(run.stdout + run.stderr)
    points = parse_points(run.stdout, corner_name, reference)
    if not points:
        raise StudyError(f"signoff sim printed no points, see {log}")
    return [{"value": v, "figures": points.get(v)} for v in values]


def passes(point):
    """A point passes only with figures, no wrong bit and a positive margin."""
    figures = point.get("figures")
    if not figures:
        return False
    return figures["wrong_bits"] == 0 and figures["worst_margin_mv"] > 0


def window_edge(points, centre, direction):
    """Last passing value walking from the centre; None when the centre fails.

    Returns (edge, first_fail); first_fail is None when the grid ends before a failure.
    """
    by_value = {}
    for point in points:
        if "value" not in point:
            raise StudyError("sweep point without a value")
        by_value[round(point["value"], 4)] = point
    centre = round(centre, 4)
    if centre not in by_value:
        raise StudyError(f"no point at the corner value {centre}")
    if not passes(by_value[centre]):
        return None, centre
    side = sorted((v for v in by_value if (v - centre) * direction > 0), key=lambda v: abs(v - centre))
    edge = centre
    for value in side:
        if not passes(by_value[value]):
            return edge, value
        edge = value
    return edge, None


def stray_passes(points, first_fail, direction):
    """Values beyond the first failure that pass again."""
    if first_fail is None:
        return []
    return sorted(p["value"] for p in points
                  if (p["value"] - first_fail) * direction > 0 and passes(p))


# Report
def windows(table, sweep, vt):
    rows = []
    for name, corner in table.items():
        limit = bounds(corner, vt[name])
        for reference, bound_key in (("vpref", "pref_min"), ("vnref", "nref_max")):
            points = sweep[name][reference]
            low, low_fail = window_edge(points, corner[reference], -1)
            high, high_fail = window_edge(points, corner[reference], +1)
            rows.append({
                "corner": name, "reference": reference, "value": corner[reference],
                "low": low, "low_fail": low_fail, "high": high, "high_fail": high_fail,
                "bound": limit[bound_key],
                "bound_self": self_consistent(corner, vt[name], reference),
                "stray_low": stray_passes(points, low_fail, -1),
                "stray_high": stray_passes(points, high_fail, +1),
            })
    return rows


def beyond(row, bound_key="bound"):
    """How far the passing window reaches past a bound, in volts; negative when it stops short."""
    if row["reference"] == "vpref":
        return None if row["low"] is None else row[bound_key] - row["low"]
    return None if row["high"] is None else row["high"] - row[bound_key]


def edge_text(edge, fail):
    if edge is None:
        return "fails at the corner value"
    return f"{edge:.3f} ({'grid end' if fail is None else f'fails at {fail:.3f}'})"


def report(table, results):
    vt, sweep = results["vt"], results["sweep"]
    lines = []
    for row in windows(table, sweep, vt):
        lines.append(
            f"{row['corner']} {row['reference']} {row['value']:.3f}: "
            f"low {edge_text(row['low'], row['low_fail'])}, "
            f"high {edge_text(row['high'], row['high_fail'])}, "
            f"bound {row['bound']:.3f} (self-consistent {row['bound_self']:.3f}), "
            f"past bound by {beyond(row) * 1000:.0f} mV "
            f"({beyond(row, 'bound_self') * 1000:.0f} mV)")
        strays = row["stray_low"] + row["stray_high"]
        if strays:
            lines.append(f"  passes again beyond the first failure at {strays}")
    for name, corner in table.items():
        limit = bounds(corner, vt[name])
        lines.append(f"{name}: |Vtp| {limit['vtp']:.3f} V at Vsb {corner['vdd'] - corner['vpref']:.3f}, "
                     f"Vtn {limit['vtn']:.3f} V at Vsb {corner['vnref']:.3f}, "
                     f"vpref - vnref {corner['vpref'] - corner['vnref']:.3f} V, "
                     f"non-overlap margin {limit['overlap_margin'] * 1000:.0f} mV")
    for name, figures in results.get("paper", {}).items():
        lines.append(f"{name}: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["paper", "vt", "sweep", "report", "all"],
                        help="paper: paper-gate deck at both corners; vt: threshold table; "
                             "sweep: pnp_cascade over the reference grid; report: windows and bounds")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    store = OUT / "results.json"
    results = json.loads(store.read_text()) if store.exists() else {}
    table = corners()
    if args.step in ("paper", "all"):
        results["paper"] = paper(table)
    if args.step in ("vt", "all"):
        results["vt"] = thresholds(table)
    if args.step in ("sweep", "all"):
        results["sweep"] = {name: {ref: sweep_one(name, corner, ref) for ref in ("vpref", "vnref")}
                            for name, corner in table.items()}
    store.write_text(json.dumps(results, indent=1))
    if args.step in ("report", "all"):
        for needed in ("vt", "sweep"):
            if needed not in results:
                raise StudyError(f"no {needed} results in {store}")
        print(report(table, results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"reference_sweep: {error}", file=sys.stderr)
        sys.exit(1)
