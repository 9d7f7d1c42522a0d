from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(vdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)",
           "v(inp)", "v(inn)", "v(outp)", "v(outn)"]

VDD = 1.8
START = 400e-9
DWELL = 400e-9
EDGE = 1e-9
STEP = 1e-9
SEQUENCE = list(range(16)) + list(range(14, -1, -1))
AMPLITUDE = 2e-3          # per side
FREQUENCY = 10e6
HOLD = 180e-9             # length of a planted gain error after its step


def gain_db(code):
    """Settled gain of each code: -80 dB in mute, then 20 log10(code) - 3 dB."""
    return -80.0 if code == 0 else 20 * np.log10(code) - 3.0


def pins(time, sequence):
    levels = np.zeros((4, len(time)))
    for index in range(1, len(sequence)):
        begin = START + (index - 1) * DWELL
        ramp = np.clip((time - begin) / EDGE, 0, 1)
        for bit in range(4):
            before, after = sequence[index - 1] >> bit & 1, sequence[index] >> bit & 1
            levels[bit] = np.where(time >= begin, before + (after - before) * ramp, levels[bit])
    return VDD * levels


def gain(time, sequence, planted):
    """Linear gain at each time; planted maps a step index (1 for the first step) to dB added
    to the higher of its two codes' gains (positive) or taken off the lower (negative) for HOLD."""
    value = np.full_like(time, gain_db(sequence[0]))
    for index in range(1, len(sequence)):
        begin = START + (index - 1) * DWELL
        value = np.where(time >= begin, gain_db(sequence[index]), value)
        if index in planted:
            codes = (gain_db(sequence[index - 1]), gain_db(sequence[index]))
            error = planted[index]
            level = max(codes) + error if error > 0 else min(codes) + error
            value = np.where((time >= begin) & (time < begin + HOLD), level, value)
    return 10 ** (value / 20)


def write(folder, planted=None, sequence=SEQUENCE, length=None):
    """A record of the step_gain deck's columns, written as ngspice's wrdata would."""
    length = length or START + (len(sequence) - 1) * DWELL
    time = np.arange(0, length + STEP / 2, STEP)
    signal = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    out = gain(time, sequence, planted or {}) * 2 * signal
    columns = [time, np.full_like(time, VDD), *pins(time, sequence),
               0.9 + signal, 0.9 - signal, 1.6 + out / 2, 1.6 - out / 2]
    table = np.column_stack(columns)
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    Path(folder, "step_gain.dat").write_text("\n".join(lines) + "\n")
