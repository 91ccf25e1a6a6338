"""ngspice runs, each in its own folder, on a pool of workers."""
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .config import KIT

# Transient settings shared by every characterisation deck; RAMP turns a 20 to 80% slew into a full ramp
RAMP = 1 / 0.6
STEP = 1e-12
MAX_STEP = 10e-12
OPTIONS = ".option method=gear reltol=1e-4 gmin=1e-15"

# A hung run fails; no run of a cell comes near this
RUN_TIMEOUT = 1800
LOG_ERRORS = re.compile(r"^\s*(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*measure .* failed)",
                        re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    waves: list = field(default_factory=list)


@dataclass
class Result:
    deck: Deck
    folder: Path
    log: str
    printed: dict
    waves: dict


def kit_folder(kit=KIT):
    if kit != KIT:
        raise SpiceError(f"kit {kit} is not {KIT}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / kit / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"the kit's ngspice folder {folder} has no .spiceinit")
    return root, folder


def model_lines(corner):
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}", ".option seed=1"]


def read_printed(text, deck_name):
    """Values printed as 'name = number'; a line that names a value but holds no number fails."""
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            printed[name.lower()] = float(value)
        except ValueError as error:
            raise SpiceError(f"{deck_name}: unparsed value in '{line.strip()}'") from error
    return printed


def read_wave(path, deck_name):
    """A wrdata file with its names on the first line: one array per name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{deck_name}: {path.name} was not written") from error
    if len(lines) < 3:
        raise SpiceError(f"{deck_name}: {Path(path).name} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise SpiceError(f"{deck_name}: {Path(path).name} line {number} is not numbers") from error
        if len(row) != len(names):
            raise SpiceError(f"{deck_name}: {Path(path).name} line {number} has {len(row)} of {len(names)} columns")
        rows.append(row)
    data = np.array(rows)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def check_log(log, deck_name):
    for line in log.splitlines():
        if LOG_ERRORS.match(line):
            raise SpiceError(f"{deck_name}: ngspice says '{line.strip()}'")


def group_name(deck_name):
    """A deck's name without its corner and its numbers: ec_cdfrq.search for typ.ec_cdfrq.search.3.1."""
    parts = deck_name.split(".")[1:]
    while parts and parts[-1].isdigit():
        parts.pop()
    return ".".join(parts)


class Pool:
    """Runs decks on a number of workers; counts the runs and their time."""

    def __init__(self, folder, workers=None, kit=KIT, timeout=RUN_TIMEOUT, program="ngspice"):
        available = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
        self.workers = max(1, min(workers or available or 1, available or 1))
        self.folder = Path(folder)
        self.root, self.kit_folder = kit_folder(kit)
        self.timeout = timeout
        self.program = program
        self.runs = 0
        self.seconds = 0.0
        self.groups = {}
        self._lock = threading.Lock()
        if not shutil.which(program):
            raise SpiceError(f"{program} is not installed")

    def _prepare(self, deck):
        folder = self.folder / deck.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        init = (self.kit_folder / ".spiceinit").read_text()
        (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck.text)
        return folder

    def run_one(self, deck):
        folder = self._prepare(deck)
        environment = dict(os.environ, PDK_ROOT=str(self.root), PDK=KIT, OMP_NUM_THREADS="1")
        start = time.monotonic()
        try:
            done = subprocess.run([self.program, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=self.timeout)
        except subprocess.TimeoutExpired as error:
            raise SpiceError(f"{deck.name}: ngspice did not finish within {self.timeout} s") from error
        finally:
            with self._lock:
                self.runs += 1
                self.seconds += time.monotonic() - start
                group = self.groups.setdefault(group_name(deck.name), [0, 0.0])
                group[0] += 1
                group[1] += time.monotonic() - start
        log = done.stdout + done.stderr
        (folder / "deck.log").write_text(log)
        if done.returncode != 0:
            raise SpiceError(f"{deck.name}: ngspice exited with {done.returncode} (see {folder / 'deck.log'})")
        check_log(log, deck.name)
        printed = read_printed(done.stdout, deck.name)
        waves = {name: read_wave(folder / name, deck.name) for name in deck.waves}
        return Result(deck, folder, log, printed, waves)

    def run(self, decks):
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise SpiceError("two decks share a name")
        with ThreadPoolExecutor(self.workers) as executor:
            futures = [executor.submit(self.run_one, deck) for deck in decks]
            return [future.result() for future in futures]
