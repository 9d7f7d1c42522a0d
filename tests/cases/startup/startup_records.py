import math
from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(vdd)", "v(hold)", "v(cm)", "i(vdd)", "v(xdut.vbn)", "v(xdut.vbk)", "v(xdut.vbo)",
           "v(xdut.vcas)", "v(xdut.vcmref)"]
LINES = COLUMNS[5:]
FINALS = {"v(xdut.vbn)": 0.54, "v(xdut.vbk)": 0.77, "v(xdut.vbo)": 0.62, "v(xdut.vcas)": 1.32,
          "v(xdut.vcmref)": 1.08}
VDD = 1.8
VCM = 0.9
CURRENT = 5.4e-3                  # supply current once the bias is up
EDGE = 1e-9                       # input common-mode edge of the late case
STEP = 2e-9
AFTER = 3e-6                      # run length after the start

# file name -> (ramp, release, arrival), where zero means no hold or a common mode that ramps with vdd
CASES = {"startup_ramp_10n.dat": (10e-9, 0.0, 0.0), "startup_ramp_1u.dat": (1e-6, 0.0, 0.0),
         "startup_ramp_100u.dat": (100e-6, 0.0, 0.0), "startup_forced.dat": (10e-9, 1e-6, 0.0),
         "startup_late_cm.dat": (10e-9, 0.0, 1.01e-6)}


def settle_time(tau, start_error=0.5, band=0.01):
    """Time for an error of start_error (a fraction of the final value) decaying with tau to reach band."""
    return tau * math.log(start_error / band)


def line(time, start, final, tau, start_error=-0.5, ring=0.0, before=0.0):
    """before until the start, then final * (1 + start_error * exp(-x / tau) * cos(ring * x))."""
    x = np.clip(time - start, 0.0, None)
    wave = final * (1 + start_error * np.exp(-x / tau) * np.cos(ring * x))
    return np.where(time < start, before, wave)


def supply_current(time, start, peak=None, sign=-1.0):
    """CURRENT from the start, with a 20 ns wide bump to peak 50 ns after it; negative as vdd reports it."""
    drawn = np.where(time >= start, CURRENT, 0.0)
    if peak is not None:
        drawn = drawn + (peak - CURRENT) * np.exp(-(((time - start - 50e-9) / 20e-9) ** 2))
    return sign * drawn


def write_case(path, ramp, release, arrival, taus, finals=None, after=AFTER, rings=None, errors=None, before=None,
               peak=None, sign=-1.0, common=None):
    finals = dict(FINALS, **(finals or {}))
    start = max(ramp, release, arrival)
    slow = np.arange(0.0, start, max(STEP, ramp / 2000))
    time = np.concatenate([slow, start + np.arange(0.0, after + STEP / 2, STEP)])
    supply = VDD * np.clip(time / ramp, 0.0, 1.0)
    hold = np.where(time < release, 1.0, 0.0) if release else np.zeros_like(time)
    if arrival:
        cm = (common or 0.0) + (VCM - (common or 0.0)) * np.clip((time - arrival + EDGE) / EDGE, 0.0, 1.0)
    else:
        cm = VCM * np.clip(time / ramp, 0.0, 1.0)
    columns = [time, supply, hold, cm, supply_current(time, start, peak, sign)]
    for name in LINES:
        columns.append(line(time, start, finals[name], taus.get(name, 20e-9),
                            (errors or {}).get(name, -0.5), (rings or {}).get(name, 0.0),
                            (before or {}).get(name, 0.0)))
    rows = np.column_stack(columns)
    text = " ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    Path(path).write_text(text + "\n")


def write_set(folder, taus=None, **changes):
    """Every case file, each with its own line time constants (taus[file][line])."""
    folder = Path(folder)
    for file, (ramp, release, arrival) in CASES.items():
        write_case(folder / file, ramp, release, arrival, (taus or {}).get(file, {}), **changes.get(file, {}))
    return folder
