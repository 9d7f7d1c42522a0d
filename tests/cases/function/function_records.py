import math
from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(vdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)", "v(inp)", "v(inn)",
           "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)"]

VDD = 1.8
START = 300e-9
DWELL = 320e-9
EDGE = 1e-9
STEP = 5e-9
FREQUENCY = 10e6
AMPLITUDE = 2e-3                  # per side, as in the deck
PHASE = math.radians(-5.0)        # output lag at codes 1 to 15

# KNOWN ANSWERS
# 20*log10(N) - 3.5 dB, but code 10 sits only 0.25 dB above code 9
GAIN_DB = {code: 20 * math.log10(code) - 3.5 for code in range(1, 16)}
GAIN_DB[10] = GAIN_DB[9] + 0.25
MUTE_GAIN = -1e-4                 # leakage in antiphase, which the sign check must skip
MIN_STEP_DB = 0.25

CORE_CM = {code: 1.0 - 0.2e-3 * code for code in range(16)}
CORE_CM[0] = 1.0015               # mute holds the extreme
OUT_CM = {code: 1.62 + 0.1e-3 * code for code in range(16)}


def pin(time, bit):
    """Binary count from mute: code k starts at START + k*DWELL, with EDGE-long ramps."""
    level = np.zeros_like(time)
    for code in range(1, 16):
        begin = START + code * DWELL
        before, after = (code - 1) >> bit & 1, code >> bit & 1
        if before != after:
            ramp = np.clip((time - begin) / EDGE, 0, 1)
            inside = time >= begin
            level = np.where(inside, before + (after - before) * ramp, level)
    return VDD * level


def code_at(time):
    return np.clip(np.floor((time - START) / DWELL), 0, 15).astype(int)


def write(folder, core_cm, out_cm, invert=False):
    """A whole-circuit record with known gains and common modes, written as ngspice's wrdata would."""
    time = np.arange(0, START + 16 * DWELL + STEP / 2, STEP)
    code = code_at(time)
    vdd = VDD * np.clip(time / 200e-9, 0, 1)
    phase = 2 * math.pi * FREQUENCY * time
    source = AMPLITUDE * np.sin(phase)

    gain = np.array([MUTE_GAIN] + [10 ** (GAIN_DB[n] / 20) for n in range(1, 16)])
    lag = np.where(code == 0, 0.0, PHASE)
    output = 2 * AMPLITUDE * gain[code] * np.sin(phase + lag)
    if invert:
        output = -output

    # settling tail after each step and a 20 MHz ripple, which the windows must reject
    since = np.where(time >= START + DWELL, (time - START) % DWELL, 1.0)
    tail = 5e-3 * np.exp(-since / 20e-9)
    ripple = 0.5e-3 * np.sin(2 * phase)
    core = np.array([core_cm[n] for n in code]) + tail + ripple
    out = np.array([out_cm[n] for n in code]) - tail + ripple

    columns = [time, vdd, pin(time, 0), pin(time, 1), pin(time, 2), pin(time, 3),
               0.9 + source, 0.9 - source, out + output / 2, out - output / 2,
               core - output / 4, core + output / 4]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "function.dat", "w") as handle:
        handle.write(" ".join(f"{name:<17s}" for name in COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def expected_shift_mv(core_cm, out_cm):
    return 1e3 * max(max(core_cm.values()) - min(core_cm.values()), max(out_cm.values()) - min(out_cm.values()))


OUT_LARGER = {code: 1.62 - 0.3e-3 * code for code in range(16)}
CORE_SMALLER = {code: 1.0 + 0.1e-3 * code for code in range(16)}


def write_all(folder):
    """The three records that the tests read, written under folder."""
    write(Path(folder) / "core_moves", CORE_CM, OUT_CM)
    write(Path(folder) / "output_moves", CORE_SMALLER, OUT_LARGER)
    write(Path(folder) / "inverted", CORE_CM, OUT_CM, invert=True)
