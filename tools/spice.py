"""ngspice runs and wrdata files, for every script of the project."""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# the settings that signoff gives ngspice, so that figures agree with its runs
START_UP = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# log lines that void a run even when ngspice exits with 0
FAILURES = ("error", "aborted", "fatal", "no convergence", "singular matrix", "timestep too small")


class SpiceError(Exception):
    pass


# RUNS
def check_log(text, where):
    for line in text.splitlines():
        if any(word in line.lower() for word in FAILURES):
            raise SpiceError(f"{where}: {line.strip()}")


def run(deck_path, log_path, timeout=600):
    """Runs a deck in its own folder, with the start-up file that the caller set up; gives the log."""
    deck_path = Path(deck_path)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck_path}: ngspice ran past {timeout} s") from None
    text = Path(log_path).read_text(errors="replace")
    check_log(text, log_path)
    if result.returncode != 0:
        raise SpiceError(f"{log_path}: ngspice exited with {result.returncode}")
    return text


def simulate(deck, outputs=(), timeout=600):
    """Runs a deck in a folder of its own with signoff's start-up settings; gives the finished
    process and the named output files that exist."""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        (Path(folder) / ".spiceinit").write_text(START_UP)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
        files = {name: (Path(folder) / name).read_text() for name in outputs if (Path(folder) / name).exists()}
    return result, files


# WRDATA FILES
def read_wrdata(path, columns, min_rows=2):
    """The table of a wrdata file written with wr_singlescale and wr_vecnames, one array a row.

    The header must name exactly the expected columns, and every value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path}: empty")
    if lines[0].split() != list(columns):
        raise SpiceError(f"{path}: columns are {' '.join(lines[0].split())}, expected {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise SpiceError(f"{path}, line {number}: {len(words)} fields, expected {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}, line {number}: not numeric: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise SpiceError(f"{path}, line {number}: holds a value that is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise SpiceError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SpiceError(f"{path}: the first column does not rise")
    return table


def read_columns(path, columns):
    """A wrdata file as a dict of arrays by column name."""
    table = read_wrdata(path, columns)
    return {name: table[:, index] for index, name in enumerate(columns)}


def pin_code(data, pins, supply="v(vdd)"):
    """The code that the gain pins set at each time point, each pin read against half the supply."""
    bits = [(data[pin] > data[supply] / 2).astype(int) << bit for bit, pin in enumerate(pins)]
    return np.sum(bits, axis=0)


# POST SCRIPTS
def post(name, arguments, work):
    """Runs work on the run folder (the first argument or SIGNOFF_DIR) and prints its text.

    A SpiceError becomes a message on stderr and exit code 1, so a bad record never passes.
    """
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no SIGNOFF_DIR and no folder given", file=sys.stderr)
        return 1
    try:
        print(work(Path(folder)))
    except SpiceError as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1
    return 0
