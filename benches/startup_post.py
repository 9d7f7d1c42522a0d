import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spice import SpiceError, post, read_columns  # noqa: E402

CASES = {"startup_ramp_10n.dat": "10 ns ramp", "startup_ramp_1u.dat": "1 us ramp",
         "startup_ramp_100u.dat": "100 us ramp", "startup_forced.dat": "forced zero-current state",
         "startup_late_cm.dat": "late input common mode"}
LATE = "startup_late_cm.dat"
OUTPUTS = ["v(xdut.vbn)", "v(xdut.vbk)", "v(xdut.vbo)", "v(xdut.vcas)", "v(xdut.vcmref)"]
COLUMNS = ["time", "v(vdd)", "v(hold)", "v(cm)", "i(vdd)"] + OUTPUTS

BAND = 0.01            # settled within this fraction of the final value
SUPPLY_BAND = 1e-6     # the ramp ends where vdd first reaches its final value within this fraction
RUN_ON = 1.5e-6        # least run time after the start
QUIET = 0.5e-6         # the last stretch of a run, in which every line must hold still
QUIET_BAND = 1e-3      # largest spread of a line over that stretch, as a fraction of its value
AGREE = 0.01           # every case must end at the same values within this fraction
DEAD = 0.1             # a line that ends below this many volts did not come up
HELD = 0.01            # a forced line, or the late case's common mode, must sit below this many volts


class Failure(SpiceError):
    pass


def name(column):
    return column[len("v(xdut."):-1]


def arrival(time, wave):
    """First time at which a rising source reaches its final value."""
    return time[np.flatnonzero(wave >= wave[-1] * (1 - SUPPLY_BAND))[0]]


# START OF EACH CASE
def start_time(data, label, late=False):
    """The end of the supply ramp, the release of the hold or the arrival of the input common
    mode, whichever comes last."""
    time, supply, hold, common = data["time"], data["v(vdd)"], data["v(hold)"], data["v(cm)"]
    if supply[-1] <= 0:
        raise Failure(f"{label}: vdd ends at {supply[-1]:.3f} V")
    if common[-1] <= 0:
        raise Failure(f"{label}: the input common mode ends at {common[-1]:.3f} V")
    start = arrival(time, supply)
    if late:
        missing = common[np.flatnonzero(time <= start)[-1]]
        if missing > HELD:
            raise Failure(f"{label}: the input common mode is at {missing:.3f} V when the supply is up, "
                          f"so it did not arrive late")
    start = max(start, arrival(time, common))
    if hold[0] > 0.5:
        released = np.flatnonzero(hold < 0.5)
        if not len(released):
            raise Failure(f"{label}: the hold is never released")
        start = max(start, time[released[0]])
        held = np.flatnonzero(time < time[released[0]])[-1]
        for column in OUTPUTS[:-1]:
            if data[column][held] > HELD:
                raise Failure(f"{label}: {name(column)} is at {data[column][held]:.3f} V when the hold lets go, "
                              f"so the bias was not forced to zero")
    if time[-1] - start < RUN_ON:
        raise Failure(f"{label}: the run ends {(time[-1] - start) * 1e6:.3f} us after the start, "
                      f"too soon to see the lines settle")
    return start


# SETTLING
def settling(time, wave, start):
    """Time from start until the wave stays within BAND of its final value."""
    final = wave[-1]
    outside = np.flatnonzero((np.abs(wave - final) > BAND * abs(final)) & (time >= start))
    if not len(outside):
        return 0.0
    last = outside[-1]
    # The crossing back into the band lies between the last sample outside and the next one.
    limit = final + np.sign(wave[last] - final) * BAND * abs(final)
    before, after = wave[last], wave[last + 1]
    fraction = (before - limit) / (before - after) if before != after else 1.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return crossing - start


# SUPPLY CURRENT
def peak_current(data, label):
    """Largest current drawn from vdd, which the source reports as negative."""
    drawn = -data["i(vdd)"]
    if drawn[-1] <= 0:
        raise Failure(f"{label}: the supply current ends at {drawn[-1] * 1e3:.3f} mA drawn, "
                      f"so the record has the wrong sign or the amplifier is dead")
    return drawn.max()


def measure(folder):
    results = {}
    finals = {}
    peaks = {}
    for file, label in CASES.items():
        data = read_columns(Path(folder) / file, COLUMNS)
        start = start_time(data, label, late=file == LATE)
        peaks[label] = peak_current(data, label)
        time = data["time"]
        quiet = time >= time[-1] - QUIET
        times = {}
        for column in OUTPUTS:
            wave = data[column]
            final = wave[-1]
            if final < DEAD:
                raise Failure(f"{label}: {name(column)} ends at {final:.3f} V, so the bias did not come up")
            if np.ptp(wave[quiet]) > QUIET_BAND * final:
                raise Failure(f"{label}: {name(column)} still moves in the last {QUIET * 1e6:.1f} us, "
                              f"so the run is too short to judge")
            times[column] = settling(time, wave, start)
        results[label] = times
        finals[label] = {column: data[column][-1] for column in OUTPUTS}

    reference = finals[CASES["startup_ramp_100u.dat"]]
    for label, values in finals.items():
        for column in OUTPUTS:
            if abs(values[column] - reference[column]) > AGREE * reference[column]:
                raise Failure(f"{label}: {name(column)} ends at {values[column]:.4f} V against "
                              f"{reference[column]:.4f} V after the slow ramp, so the bias has a second state")
    return results, peaks


def report(results, peaks):
    lines = []
    worst = (-1.0, "", "")
    for label, times in results.items():
        column = max(times, key=times.get)
        lines.append(f"{label}: settled {times[column] * 1e6:.3f} us after the start, last {name(column)}, "
                     f"peak supply current {peaks[label] * 1e3:.3f} mA")
        if times[column] > worst[0]:
            worst = (times[column], label, name(column))
    highest = max(peaks, key=peaks.get)
    lines.append(f"slowest: {worst[1]}, {worst[2]}")
    lines.append(f"highest current: {highest}")
    lines.append(f"settle_us = {worst[0] * 1e6:.4f}")
    lines.append(f"peak_ma = {peaks[highest] * 1e3:.4f}")
    return "\n".join(lines)


def run(folder):
    return report(*measure(folder))


if __name__ == "__main__":
    sys.exit(post("startup_post", sys.argv, run))
