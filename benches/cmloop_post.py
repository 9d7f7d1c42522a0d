#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spice import SpiceError, read_wrdata  # noqa: E402

CODES = range(16)
COLUMNS = ["frequency", "v(vgc)", "v(vgc)", "v(vgp)", "v(vgp)", "i(vprobe)", "i(vprobe)"]


class DataError(Exception):
    pass


def read_probe(path):
    """Frequency and the complex v(vgc), v(vgp) and i(vprobe) of one wrdata file."""
    try:
        table = read_wrdata(path, COLUMNS, min_rows=10)
    except SpiceError as failure:
        raise DataError(str(failure)) from None
    frequency = table[:, 0]
    if frequency[0] <= 0:
        raise DataError(f"{path}: frequencies are not positive")
    vgc = table[:, 1] + 1j * table[:, 2]
    vgp = table[:, 3] + 1j * table[:, 4]
    current = table[:, 5] + 1j * table[:, 6]
    return frequency, vgc, vgp, current


def loop_gain(voltage_run, current_run):
    """Loop gain from the two injection runs, positive at DC for negative feedback.

    vprobe (plus side at vgp) carries the voltage injection, and iprobe pushes current into
    vgc on the CMFB side. The double-injection combination of the voltage ratio and the
    current ratio is exact for any impedance on either side of the break.
    """
    frequency, vgc_v, vgp_v, _ = voltage_run
    frequency_i, _, _, probe_i = current_run
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i, rtol=1e-9):
        raise DataError("the two injection runs have different frequencies")
    if np.any(vgp_v == 0):
        raise DataError("v(vgp) is zero in the voltage run")

    # Current that reaches the vgp side, and the rest of the unit injection
    into_load = -probe_i
    into_cmfb = 1.0 - into_load
    if np.any(into_load == 0):
        raise DataError("no injected current reaches vgp")

    voltage_ratio = -vgc_v / vgp_v
    current_ratio = into_cmfb / into_load
    denominator = voltage_ratio + current_ratio + 2.0
    if np.any(denominator == 0):
        raise DataError("the injection ratios give no loop gain")
    return frequency, (voltage_ratio * current_ratio - 1.0) / denominator


def margin(frequency, gain):
    """(unity-gain frequency in Hz, phase margin in degrees, DC gain in dB) of one loop.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop sits
    near 0 deg. Where the gain crosses unity more than once, the smallest margin is kept.
    """
    if gain[0].real <= 0:
        raise DataError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}: positive feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise DataError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, below unity")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-300))
    octave = np.log10(frequency)
    above = decibels > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise DataError(f"loop gain never crosses unity up to {frequency[-1]:g} Hz")

    found = []
    for index in crossings:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        unity = 10 ** (octave[index] + share * (octave[index + 1] - octave[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180.0 + angle, unity))
    worst, unity = min(found)
    return unity, worst, decibels[0]


def code_margin(folder, code):
    voltage_run = read_probe(Path(folder) / f"cmloop_code{code}_voltage.dat")
    current_run = read_probe(Path(folder) / f"cmloop_code{code}_current.dat")
    try:
        return margin(*loop_gain(voltage_run, current_run))
    except DataError as error:
        raise DataError(f"code {code}: {error}") from None


def figures(folder):
    """Per-code results and the two figures, pm_min_deg over codes 1 to 15 and pm_mute_deg."""
    results = {code: code_margin(folder, code) for code in CODES}
    lowest = min(range(1, 16), key=lambda code: results[code][1])
    return results, {"pm_min_deg": results[lowest][1], "pm_mute_deg": results[0][1]}, lowest


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmloop_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results, values, lowest = figures(folder)
    except DataError as error:
        print(f"cmloop_post: {error}", file=sys.stderr)
        return 1

    for code, (unity, phase_margin, dc) in results.items():
        print(f"code {code:2d}: unity gain at {unity / 1e6:8.3f} MHz, phase margin {phase_margin:6.2f} deg, DC loop gain {dc:5.1f} dB")
    print(f"lowest margin over codes 1 to 15 at code {lowest}")
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"cmloop_post: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
