import math
from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(vdd)", "v(hold)", "v(xdut.vbn)", "v(xdut.vbk)", "v(xdut.vbo)",
           "v(xdut.vcas)", "v(xdut.vcmref)"]
LINES = COLUMNS[3:]
FINALS = {"v(xdut.vbn)": 0.54, "v(xdut.vbk)": 0.77, "v(xdut.vbo)": 0.62, "v(xdut.vcas)": 1.32,
          "v(xdut.vcmref)": 1.08}
VDD = 1.8
STEP = 2e-9
AFTER = 3e-6                      # run length after the start

# file name -> (ramp, release), where a release of zero means no hold
CASES = {"startup_ramp_10n.dat": (10e-9, 0.0), "startup_ramp_1u.dat": (1e-6, 0.0),
         "startup_ramp_100u.dat": (100e-6, 0.0), "startup_forced.dat": (10e-9, 1e-6)}


def settle_time(tau, start_error=0.5, band=0.01):
    """Time for an error of start_error (a fraction of the final value) decaying with tau to reach band."""
    return tau * math.log(start_error / band)


def line(time, start, final, tau, start_error=-0.5, ring=0.0, before=0.0):
    """before until the start, then final * (1 + start_error * exp(-x / tau) * cos(ring * x))."""
    x = np.clip(time - start, 0.0, None)
    wave = final * (1 + start_error * np.exp(-x / tau) * np.cos(ring * x))
    return np.where(time < start, before, wave)


def write_case(path, ramp, release, taus, finals=None, after=AFTER, rings=None, errors=None, before=None):
    finals = dict(FINALS, **(finals or {}))
    start = max(ramp, release)
    slow = np.arange(0.0, start, max(STEP, ramp / 2000))
    time = np.concatenate([slow, start + np.arange(0.0, after + STEP / 2, STEP)])
    supply = VDD * np.clip(time / ramp, 0.0, 1.0)
    hold = np.where(time < release, 1.0, 0.0) if release else np.zeros_like(time)
    columns = [time, supply, hold]
    for name in LINES:
        columns.append(line(time, start, finals[name], taus.get(name, 20e-9),
                            (errors or {}).get(name, -0.5), (rings or {}).get(name, 0.0),
                            (before or {}).get(name, 0.0)))
    rows = np.column_stack(columns)
    text = " ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    Path(path).write_text(text + "\n")


def write_set(folder, taus=None, **changes):
    """All four case files, each with its own line time constants (taus[file][line])."""
    folder = Path(folder)
    for file, (ramp, release) in CASES.items():
        write_case(folder / file, ramp, release, (taus or {}).get(file, {}), **changes.get(file, {}))
    return folder
