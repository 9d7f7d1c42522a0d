from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(vdd)", "v(g0)", "v(g1)", "v(g2)", "v(g3)",
           "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)"]

VDD = 1.8
START = 300          # ns, on the record's 1 ns grid
DWELL = 320
EDGE = 1
SEQUENCE = list(range(16)) + [0, 15]
STEPS = len(SEQUENCE) - 1
CORE = 1.0
OUT = 1.62


def pins(time):
    """Gain pins through SEQUENCE: step k (from 0) starts at START + k*DWELL ns, with EDGE-long ramps."""
    levels = np.zeros((4, len(time)))
    for step in range(STEPS):
        begin = START + step * DWELL
        ramp = np.clip((time - begin) / EDGE, 0, 1)
        for bit in range(4):
            before, after = SEQUENCE[step] >> bit & 1, SEQUENCE[step + 1] >> bit & 1
            levels[bit] = np.where(time >= begin, before + (after - before) * ramp, levels[bit])
    return VDD * levels


def bump(time, begin, peak):
    """Triangle that starts at begin, reaches peak 10 ns later and is gone 40 ns after begin."""
    since = time - begin
    shape = np.where(since < 10, since / 10, (40 - since) / 30)
    return peak * np.clip(np.where(since < 0, 0, shape), 0, 1)


def wave(time, level, bumps, tail=None):
    """A settled level for each code (level[code]) plus a bump of bumps[k] volts after step k.

    tail = (step, amplitude, tau) adds an exponential tail after that step instead of its bump.
    """
    value = np.full_like(time, level[SEQUENCE[0]])
    for step in range(STEPS):
        begin = START + step * DWELL
        value = np.where(time >= begin, level[SEQUENCE[step + 1]], value)
        value = value + bump(time, begin, bumps[step])
        if tail and tail[0] == step:
            since = np.clip(time - begin, 0, None)
            value = value + np.where(time >= begin, tail[1] * np.exp(-since / tail[2]), 0)
    return value


def write(folder, core_bumps, out_bumps, diff_bumps, core_level=None, out_level=None, tail=None):
    """A record of the glitch deck's columns, written as ngspice's wrdata would."""
    time = np.arange(0, START + STEPS * DWELL + 1, dtype=float)
    core_level = core_level or {code: CORE for code in range(16)}
    out_level = out_level or {code: OUT for code in range(16)}
    core = wave(time, core_level, core_bumps, tail)
    out = wave(time, out_level, out_bumps)
    diff = wave(time, {code: 0.0 for code in range(16)}, diff_bumps)
    vdd = VDD * np.clip(time / 200, 0, 1)

    columns = [1e-9 * time, vdd, *pins(time), out + diff / 2, out - diff / 2, core, core]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "glitch.dat", "w") as handle:
        handle.write(" ".join(f"{name:<17s}" for name in COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def bumps(base, **peaks):
    """base volts after every step, except the steps named step3=..., in volts."""
    values = [base] * STEPS
    for name, peak in peaks.items():
        values[int(name.removeprefix("step"))] = peak
    return values


# KNOWN ANSWERS, in mV
# Each record holds one largest common-mode excursion and one largest differential one,
# placed so that the side and the step that win differ from record to record.
RECORDS = {
    "core_early": dict(core_bumps=bumps(1e-3, step2=-20e-3), out_bumps=bumps(0.5e-3, step15=12e-3),
                       diff_bumps=bumps(0.1e-3, step1=2.5e-3, step14=-1.5e-3)),
    "core_late": dict(core_bumps=bumps(1e-3, step1=9e-3, step16=20e-3), out_bumps=bumps(0.5e-3, step3=12e-3),
                      diff_bumps=bumps(0.1e-3, step1=1.5e-3, step16=-2.5e-3)),
    "output_early": dict(core_bumps=bumps(1e-3, step15=-12e-3), out_bumps=bumps(0.5e-3, step0=20e-3, step16=9e-3),
                         diff_bumps=bumps(-0.1e-3, step0=2.5e-3)),
    "output_late": dict(core_bumps=bumps(1e-3, step0=12e-3), out_bumps=bumps(0.5e-3, step7=9e-3, step15=-20e-3),
                        diff_bumps=bumps(0.1e-3, step15=-2.5e-3)),
}
EXPECTED = {"core_early": (20.0, 2.5), "core_late": (20.0, 2.5), "output_early": (20.0, 2.5), "output_late": (20.0, 2.5)}

# A level that moves 3 mV at the step from 7 to 8, under a 5 mV bump, reads 8 mV from the
# level before the step and only 5 mV from the level after it.
SHIFT_LEVEL = {code: CORE + (3e-3 if code >= 8 else 0.0) for code in range(16)}
SHIFT_BUMPS = bumps(1e-3, step7=5e-3)
SHIFT_EXPECTED_MV = 8.0

# A 10 mV tail with a 20 ns time constant after the step from 3 to 4 falls within 1 mV
# 20 ns * ln(10) = 46 ns after the pin edge begins.
TAIL = (3, 10e-3, 20)
TAIL_SETTLE_NS = 20 * np.log(10)


def write_all(root):
    for name, record in RECORDS.items():
        write(Path(root) / name, **record)
    write(Path(root) / "level_shift", core_bumps=SHIFT_BUMPS, out_bumps=bumps(0.5e-3), diff_bumps=bumps(0.1e-3),
          core_level=SHIFT_LEVEL)
    write(Path(root) / "tail", core_bumps=bumps(0.0, step3=0.0), out_bumps=bumps(0.0), diff_bumps=bumps(0.0), tail=TAIL)
