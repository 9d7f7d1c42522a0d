import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spice import SpiceError, pin_code, post, read_columns  # noqa: E402

DATA_FILE = "glitch.dat"
COLUMNS = ["time", "v(vdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)",
           "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)"]
PINS = ["v(g0)", "v(g1)", "v(g2)", "v(g3)"]
REQUIRED = [(7, 8), (15, 0), (0, 15)]

MERGE = 20e-9          # code changes closer than this are one step
GUARD = 5e-9           # a step starts this long before its pins cross half of vdd
WINDOW = 40e-9         # the settled value is the mean over this window before each step
CUT = 10e-9            # a last dwell shorter than the others by more means a cut run
SETTLED_CM_MV = 1.0    # largest common-mode change within a settled window
SETTLED_DIFF_MV = 0.1  # largest differential change within a settled window
SETTLE_MV = 1.0        # common-mode band for the settling time


class Failure(SpiceError):
    pass


# CODE STEPS
def steps(data):
    """Return (before, after, moment) for every code step, read from the pins against half of vdd."""
    time = data["time"]
    code = pin_code(data, PINS)
    changes = np.flatnonzero(np.diff(code)) + 1

    moments = []
    for index in changes:
        if not moments or time[index] - moments[-1] >= MERGE:
            moments.append(time[index])

    found = []
    before = int(code[0])
    for moment in moments:
        after = int(code[min(np.searchsorted(time, moment + MERGE), len(code) - 1)])
        if after == before:
            raise Failure(f"the pins moved at {moment * 1e9:.1f} ns but settled on code {after} again")
        found.append((before, after, moment))
        before = after

    visited = {0} | {after for _, after, _ in found}
    if visited != set(range(16)):
        raise Failure(f"the pins never reached codes {sorted(set(range(16)) - visited)}")
    missing = [pair for pair in REQUIRED if pair not in [(before, after) for before, after, _ in found]]
    if missing:
        raise Failure("no step " + ", ".join(f"{before} to {after}" for before, after in missing))

    # Every dwell but the first is equally long, so a short last dwell means a cut run.
    dwells = np.diff([moment for _, _, moment in found] + [time[-1]])
    if len(dwells) > 1 and dwells[-1] < min(dwells[:-1]) - CUT:
        raise Failure(f"the last code held {dwells[-1] * 1e9:.1f} ns against {min(dwells[:-1]) * 1e9:.1f} ns "
                      "for the others, so the run is cut short")
    return found


# EXCURSIONS
def settled(time, wave, end, tolerance_mv, name, label):
    """Mean of wave over the window that ends at end; fails if the wave still moves there."""
    inside = (time >= end - WINDOW) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise Failure(f"too few points to read the settled {name} {label}")
    values = wave[inside]
    if 1e3 * np.ptp(values) > tolerance_mv:
        raise Failure(f"the {name} moves {1e3 * np.ptp(values):.2f} mV in the {WINDOW * 1e9:.0f} ns {label}, "
                      "so it is not settled")
    return float(np.mean(values))


def measure(data):
    time = data["time"]
    waves = {
        "core cm": ((data["v(xdut.xp)"] + data["v(xdut.xn)"]) / 2, SETTLED_CM_MV),
        "output cm": ((data["v(outp)"] + data["v(outn)"]) / 2, SETTLED_CM_MV),
        "diff": (data["v(outp)"] - data["v(outn)"], SETTLED_DIFF_MV),
    }

    found = steps(data)
    ends = [moment - GUARD for _, _, moment in found[1:]] + [time[-1] + time[-1] - time[-2]]
    previous = time[0]
    results = []
    for (before, after, moment), end in zip(found, ends):
        begin = moment - GUARD
        if begin - WINDOW < previous:
            raise Failure(f"code {before} holds too briefly to settle before the step to {after}")
        label = f"before the step from {before} to {after}"
        span = (time >= begin) & (time < end)
        excursion, final = {}, {}
        for name, (wave, tolerance) in waves.items():
            reference = settled(time, wave, begin, tolerance, name, label)
            excursion[name] = 1e3 * np.max(np.abs(wave[span] - reference))
            final[name] = np.mean(wave[(time >= end - WINDOW) & (time < end)])

        # the step settles at the last sample where either common mode is SETTLE_MV off its final value
        outside = np.zeros(np.count_nonzero(span), dtype=bool)
        for name in ("core cm", "output cm"):
            outside |= 1e3 * np.abs(waves[name][0][span] - final[name]) > SETTLE_MV
        settle = time[span][np.flatnonzero(outside)[-1]] - moment if outside.any() else 0.0
        results.append({"before": before, "after": after, "excursion": excursion, "settle": settle})
        previous = begin
    return results


# FIGURES
def report(results):
    lines = []
    for result in results:
        excursion = result["excursion"]
        lines.append(f"step {result['before']:2d} to {result['after']:2d}: core cm {excursion['core cm']:8.3f} mV, "
                     f"output cm {excursion['output cm']:8.3f} mV, diff {excursion['diff']:7.4f} mV, "
                     f"common modes within {SETTLE_MV:g} mV after {result['settle'] * 1e9:5.1f} ns")
    cm = max(max(result["excursion"]["core cm"], result["excursion"]["output cm"]) for result in results)
    diff = max(result["excursion"]["diff"] for result in results)
    lines.append(f"cm_mv = {cm:.4f}")
    lines.append(f"diff_mv = {diff:.4f}")
    return "\n".join(lines)


def run(folder):
    return report(measure(read_columns(folder / DATA_FILE, COLUMNS)))


if __name__ == "__main__":
    sys.exit(post("glitch_post", sys.argv, run))
