import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spice import SpiceError, pin_code, post, read_columns  # noqa: E402

DATA_FILE = "step_gain.dat"
COLUMNS = ["time", "v(vdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)",
           "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
PINS = ["v(g0)", "v(g1)", "v(g2)", "v(g3)"]
SEQUENCE = list(range(16)) + list(range(14, -1, -1))

FREQUENCY = 10e6
PERIODS = 2            # settled window, whole periods
GUARD = 5e-9           # windows end this long before the next pin edge
SLIDE = 8              # cycle windows per period through a step
POINTS = 200           # resampling points per period
MERGE = 20e-9          # code changes closer than this are one step
CUT = 10e-9            # a last dwell shorter than the others by more means a cut run
DRIFT_DB = 0.02        # largest gain change between the settled window's periods
FLOOR = 1e-9           # volts; a smaller amplitude reads as this


class Failure(SpiceError):
    pass


# CODE STEPS
def steps(data):
    """Return [(code, begin)] for every code held, read from the pins against half of vdd."""
    time = data["time"]
    code = pin_code(data, PINS)
    changes = np.flatnonzero(np.diff(code)) + 1
    held = [(int(code[0]), time[0])]
    for index in changes:
        if time[index] - held[-1][1] < MERGE:
            continue
        after = int(code[min(np.searchsorted(time, time[index] + MERGE), len(code) - 1)])
        if after != held[-1][0]:
            held.append((after, time[index]))
    if [c for c, _ in held] != SEQUENCE:
        raise Failure("the pins held codes " + " ".join(str(c) for c, _ in held)
                      + ", not one code at a time from 0 to 15 and back")
    dwells = np.diff([moment for _, moment in held[1:]] + [time[-1]])
    if dwells[-1] < min(dwells[:-1]) - CUT:
        raise Failure(f"the last code held {dwells[-1] * 1e9:.1f} ns against {min(dwells[:-1]) * 1e9:.1f} ns "
                      "for the others, so the run is cut short")
    return held


# GAIN
def amplitude(time, wave, begin, periods=1):
    """Amplitude of the 10 MHz component over whole periods from begin."""
    grid = begin + (np.arange(periods * POINTS) + 0.5) / (POINTS * FREQUENCY)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise Failure(f"the window at {begin * 1e9:.1f} ns runs outside the record")
    samples = np.interp(grid, time, wave)
    phase = 2 * np.pi * FREQUENCY * grid
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


def gain_db(time, signal_in, signal_out, begin, periods=1):
    level_in = amplitude(time, signal_in, begin, periods)
    if level_in <= FLOOR:
        raise Failure(f"no input signal in the window at {begin * 1e9:.1f} ns")
    return 20 * np.log10(max(amplitude(time, signal_out, begin, periods), FLOOR) / level_in)


def settled(time, signal_in, signal_out, end, code):
    period = 1 / FREQUENCY
    begin = end - PERIODS * period
    first = gain_db(time, signal_in, signal_out, begin)
    second = gain_db(time, signal_in, signal_out, begin + period)
    if code and abs(first - second) > DRIFT_DB:
        raise Failure(f"the gain of code {code} moves {abs(first - second):.3f} dB between the periods "
                      "before the next step, so it is not settled")
    return gain_db(time, signal_in, signal_out, begin, PERIODS)


def measure(data):
    time = data["time"]
    signal_in = data["v(inp)"] - data["v(inn)"]
    signal_out = data["v(outp)"] - data["v(outn)"]
    period = 1 / FREQUENCY

    held = steps(data)
    ends = [moment - GUARD for _, moment in held[1:]] + [time[-1]]
    gains = [settled(time, signal_in, signal_out, end, code) for (code, _), end in zip(held, ends)]

    results = []
    for index in range(1, len(held)):
        before, after = held[index - 1][0], held[index][0]
        low, high = sorted((gains[index - 1], gains[index]))
        moment = held[index][1]
        starts = np.arange(moment - period, ends[index] - period, period / SLIDE)
        cycles = np.array([gain_db(time, signal_in, signal_out, begin) for begin in starts])
        beyond = np.maximum(cycles - high, low - cycles)
        worst = int(np.argmax(beyond))
        results.append({"before": before, "after": after, "low": low, "high": high,
                        "excursion": max(0.0, float(beyond[worst])), "at": starts[worst] - moment})
    return results


# FIGURES
def report(results):
    lines = [f"step {r['before']:2d} to {r['after']:2d}: settled {r['low']:7.3f} dB to {r['high']:7.3f} dB, "
             f"cycle gain at most {r['excursion']:6.3f} dB outside, cycle from {r['at'] * 1e9:6.1f} ns"
             for r in results]
    lines.append(f"excursion_db = {max(r['excursion'] for r in results):.4f}")
    return "\n".join(lines)


def run(folder):
    return report(measure(read_columns(folder / DATA_FILE, COLUMNS)))


if __name__ == "__main__":
    sys.exit(post("step_gain_post", sys.argv, run))
