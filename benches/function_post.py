import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spice import SpiceError, pin_code, post, read_columns  # noqa: E402

DATA_FILE = "function.dat"
COLUMNS = ["time", "v(vdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)", "v(inp)", "v(inn)",
           "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)"]
PINS = ["v(g0)", "v(g1)", "v(g2)", "v(g3)"]

FREQUENCY = 10e6
PERIODS = 2            # measurement window, whole periods
GUARD = 10e-9          # window ends this long before the next pin edge
MIN_SETTLE = 100e-9    # least settling time between a pin edge and its window
MERGE = 20e-9          # code changes closer than this are one step
CUT = 10e-9            # a last dwell shorter than the others by more means a cut run
POINTS = 400           # resampling points per period
DRIFT_MV = 1.0         # largest common-mode change between the window's periods
DRIFT_DB = 0.02        # largest gain change between the window's periods


class Failure(SpiceError):
    pass


# CODE SCHEDULE
def schedule(data):
    """Return (code, begin, end) for every dwell, read from the pins against half of vdd."""
    time = data["time"]
    code = pin_code(data, PINS)
    changes = np.flatnonzero(np.diff(code)) + 1

    steps = []
    for index in changes:
        if steps and time[index] - steps[-1][0] < MERGE:
            steps[-1] = (steps[-1][0], index)
        else:
            steps.append((time[index], index))

    dwells = []
    begin, current = time[0], int(code[0])
    for moment, index in steps:
        dwells.append((current, begin, moment))
        begin = moment
        current = int(code[min(index + np.searchsorted(time[index:], moment + MERGE), len(code) - 1)])
    dwells.append((current, begin, time[-1]))

    order = [dwell[0] for dwell in dwells]
    if sorted(order) != list(range(16)):
        raise Failure(f"the pins went through codes {order}, not each of the sixteen once")

    # Every step but the first is one dwell apart, so a short last dwell means a cut run.
    inner = [end - begin for _, begin, end in dwells[1:-1]]
    last = dwells[-1][2] - dwells[-1][1]
    if inner and last < min(inner) - CUT:
        raise Failure(f"the last code held {last * 1e9:.1f} ns against {min(inner) * 1e9:.1f} ns for the others, so the run is cut short")
    return dwells


# FOURIER COMPONENT
def component(time, wave, begin, periods):
    grid = begin + np.arange(periods * POINTS) / (POINTS * FREQUENCY)
    samples = np.interp(grid, time, wave)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * FREQUENCY * grid))


def window_mean(time, wave, begin, periods):
    grid = begin + (np.arange(periods * POINTS) + 0.5) / (POINTS * FREQUENCY)
    return np.mean(np.interp(grid, time, wave))


# PER-CODE FIGURES
def measure(data):
    time = data["time"]
    signal_in = data["v(inp)"] - data["v(inn)"]
    signal_out = data["v(outp)"] - data["v(outn)"]
    core_cm = (data["v(xdut.xp)"] + data["v(xdut.xn)"]) / 2
    out_cm = (data["v(outp)"] + data["v(outn)"]) / 2
    period = 1 / FREQUENCY

    results = {}
    for code, begin, end in schedule(data):
        start = end - GUARD - PERIODS * period
        if start - begin < MIN_SETTLE:
            raise Failure(f"code {code} holds {(end - begin) * 1e9:.0f} ns, too short to settle and measure")

        gains, core, out = [], [], []
        for offset in range(PERIODS):
            moment = start + offset * period
            source = component(time, signal_in, moment, 1)
            if abs(source) < 1e-5:
                raise Failure(f"no input signal at code {code}")
            gains.append(component(time, signal_out, moment, 1) / source)
            core.append(window_mean(time, core_cm, moment, 1))
            out.append(window_mean(time, out_cm, moment, 1))

        gain = component(time, signal_out, start, PERIODS) / component(time, signal_in, start, PERIODS)
        if 1e3 * max(np.ptp(core), np.ptp(out)) > DRIFT_MV:
            raise Failure(f"the common mode still moves at code {code}, so it is not settled")
        if code and abs(20 * np.log10(abs(gains[-1]) / abs(gains[0]))) > DRIFT_DB:
            raise Failure(f"the gain still moves at code {code}, so it is not settled")
        results[code] = {"gain": gain, "core_cm": float(np.mean(core)), "out_cm": float(np.mean(out))}
    return results


# FIGURES
def figures(results):
    inverted = [code for code in range(1, 16) if results[code]["gain"].real <= 0]
    if inverted:
        raise Failure(f"outp - outn does not follow inp - inn at codes {inverted}")

    decibels = {code: 20 * np.log10(abs(results[code]["gain"])) for code in range(16)}
    min_step = min(decibels[code + 1] - decibels[code] for code in range(1, 15))
    shift = max(np.ptp([results[code][key] for code in range(16)]) for key in ("core_cm", "out_cm"))
    return decibels, min_step, 1e3 * shift


def report(results, decibels, min_step, shift):
    lines = []
    for code in range(16):
        phase = np.degrees(np.angle(results[code]["gain"]))
        lines.append(f"code {code:2d}: gain {decibels[code]:8.3f} dB, phase {phase:7.2f} deg, "
                     f"core cm {1e3 * results[code]['core_cm']:8.2f} mV, output cm {1e3 * results[code]['out_cm']:8.2f} mV")
    lines.append(f"min_step_db = {min_step:.4f}")
    lines.append(f"cm_shift_mv = {shift:.4f}")
    return "\n".join(lines)


def run(folder):
    results = measure(read_columns(folder / DATA_FILE, COLUMNS))
    return report(results, *figures(results))


if __name__ == "__main__":
    sys.exit(post("function_post", sys.argv, run))
