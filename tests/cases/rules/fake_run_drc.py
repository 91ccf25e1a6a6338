"""Stand-in for the kit's run_drc.py; FAKE_DRC picks how far a run gets."""
import argparse
import os
import shutil
import sys
import time
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--path")
parser.add_argument("--topcell")
parser.add_argument("--run_dir")
parser.add_argument("--no_density", action="store_true")
parser.add_argument("--density_thr")
args = parser.parse_args()
mode = os.environ["FAKE_DRC"]

# Count starts, for the tests of runs that are started again
counter = os.environ.get("FAKE_DRC_STARTS")
starts = 1
if counter:
    counter = Path(counter)
    starts = int(counter.read_text()) + 1 if counter.exists() else 1
    counter.write_text(str(starts))
run_dir = Path(args.run_dir)
prefix = f"{Path(args.path).stem}_{args.topcell}"

if mode == "hang":
    time.sleep(3600)
if mode == "segfault" or (mode == "segfault_once" and starts == 1):
    print("subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 11.")
    sys.exit(1)
if mode == "crash":
    print("Traceback (most recent call last):\nsubprocess.CalledProcessError: klayout returned 1")
    sys.exit(1)

(run_dir / f"{prefix}_main.log").write_text("KLayout DRC run for tables 'main' completed in 1.0 seconds\n")
if mode != "no_maximal":
    last = "" if mode == "maximal_cut" else "KLayout DRC run for maximum ruleSet completed in 1.0 seconds\n"
    (run_dir / f"{prefix}_sg13g2_maximal.log").write_text("Executing rule NW.a\n" + last)
if mode != "no_report":
    shutil.copy(Path(__file__).with_name("report_small.lyrdb"), run_dir / f"{prefix}_full.lyrdb")
if mode == "merge_skipped":
    print(f"ERROR   | Error parsing '{prefix}_sg13g2_maximal.lyrdb': no element found. Skipping.")
print("Total DRC Run time: 1.00 seconds")
sys.exit(2 if mode == "exit2" else 1)
