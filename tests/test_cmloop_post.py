import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cmloop"
SCRIPT = ROOT / "benches" / "cmloop_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import cmloop_post  # noqa: E402

FREQUENCY = np.logspace(1, 10, 361)  # the deck's sweep, dec 40 from 10 Hz to 10 GHz
HEADER = ["frequency", "v(vgc)", "v(vgc)", "v(vgp)", "v(vgp)", "i(vprobe)", "i(vprobe)"]


# SYNTHETIC LOOPS

def two_pole(gain, pole1, pole2):
    return lambda s: gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def two_pole_answer(gain, pole1, pole2):
    """Unity-gain frequency (Hz) and phase margin (deg) of a two-pole loop, in closed form."""
    w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2
    a, b, c = 1 / (w1 * w1 * w2 * w2), 1 / (w1 * w1) + 1 / (w2 * w2), 1 - gain * gain
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / w1)) - math.degrees(math.atan(omega / w2))
    return omega / (2 * math.pi), margin


def probe_runs(loop):
    """What the two probe runs read on a break between a finite driver and a finite load.

    The CMFB side has 100 kohm and 0.1 pF, the vgp side 1 Mohm and 1 pF. The driver's
    transconductance from vgp is set so that its return ratio is exactly loop(s).
    """
    s = 2j * math.pi * FREQUENCY
    driver = 1 / 100e3 + s * 0.1e-12
    load = 1 / 1e6 + s * 1e-12
    forward = loop(s) * (driver + load)

    # voltage injection: vgp - vgc = 1, no net current into the node
    vgp = 1 / (1 + (forward + load) / driver)
    vgc = vgp - 1
    voltage = (vgc, vgp, -load * vgp)

    # current injection: 1 A into vgc, the probe shorted
    node = 1 / (driver + forward + load)
    current = (node, node, -load * node)
    return voltage, current


def write_file(path, vectors):
    lines = [" ".join(f"{name:<16}" for name in HEADER)]
    for index, frequency in enumerate(FREQUENCY):
        words = [frequency]
        for vector in vectors:
            words += [vector[index].real, vector[index].imag]
        lines.append(" ".join(f"{word: .10e}" for word in words))
    path.write_text("\n".join(lines) + "\n")


def write_codes(folder, loops):
    """One pair of probe files for each code; loops maps a code to its loop gain function."""
    folder.mkdir(parents=True, exist_ok=True)
    for code, loop in loops.items():
        voltage, current = probe_runs(loop)
        write_file(folder / f"cmloop_code{code}_voltage.dat", voltage)
        write_file(folder / f"cmloop_code{code}_current.dat", current)
    return folder


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=ROOT, capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


BASE = (1000.0, 10e3, 15e6)  # 8.66 MHz, 60.07 deg


# KNOWN ANSWERS

def test_two_pole_margin_recovered(tmp_path):
    write_codes(tmp_path, {code: two_pole(*BASE) for code in range(16)})
    unity, margin = two_pole_answer(*BASE)
    assert 50 < margin < 70

    found_unity, found_margin, dc = cmloop_post.code_margin(tmp_path, 7)
    assert found_unity == pytest.approx(unity, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert dc == pytest.approx(60.0, abs=0.05)

    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["pm_min_deg"] == pytest.approx(margin, abs=0.2)
    assert printed(done.stdout)["pm_mute_deg"] == pytest.approx(margin, abs=0.2)


def test_factor_of_two_in_gain_moves_margin(tmp_path):
    doubled = (2 * BASE[0], *BASE[1:])
    write_codes(tmp_path / "base", {7: two_pole(*BASE)})
    write_codes(tmp_path / "doubled", {7: two_pole(*doubled)})
    base = cmloop_post.code_margin(tmp_path / "base", 7)
    double = cmloop_post.code_margin(tmp_path / "doubled", 7)

    assert double[1] == pytest.approx(two_pole_answer(*doubled)[1], abs=0.2)
    assert base[1] - double[1] > 5
    assert double[0] / base[0] == pytest.approx(two_pole_answer(*doubled)[0] / two_pole_answer(*BASE)[0], rel=1e-3)


@pytest.mark.parametrize("peak_first", [True, False])
def test_smallest_margin_of_several_crossings(tmp_path, peak_first):
    # A resonance at 40 MHz lifts the loop back over unity after a first crossing near 10 MHz,
    # so it crosses three times. The answer is found on a grid 100 times finer than the deck's.
    w0 = 2 * math.pi * 40e6
    resonance = lambda s, q: 1 + s / (q * w0) + (s / w0) ** 2  # noqa: E731
    loop = lambda s: 1e3 / (1 + s / (2 * math.pi * 10e3)) * resonance(s, 0.5) / resonance(s, 12)  # noqa: E731
    fine = np.logspace(1, 10, 36001)
    values = loop(2j * math.pi * fine)
    phase = np.degrees(np.unwrap(np.angle(values)))
    above = np.abs(values) > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    assert len(crossings) == 3
    expected = min(180 + phase[index] for index in crossings)

    # the same loop at mute and code 1 both ways round, so the order of codes does not pick it
    plain = two_pole(*BASE)
    loops = {code: plain for code in range(16)}
    loops[1 if peak_first else 15] = loop
    write_codes(tmp_path, loops)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["pm_min_deg"] == pytest.approx(expected, abs=0.5)
    assert expected < two_pole_answer(*BASE)[1] - 10


def test_voltage_ratio_alone_is_not_the_loop_gain(tmp_path):
    write_codes(tmp_path, {7: two_pole(*BASE)})
    voltage = cmloop_post.read_probe(tmp_path / "cmloop_code7_voltage.dat")
    current = cmloop_post.read_probe(tmp_path / "cmloop_code7_current.dat")
    frequency, gain = cmloop_post.loop_gain(voltage, current)
    naive = -voltage[1] / voltage[2]

    exact = two_pole(*BASE)(2j * math.pi * frequency)
    assert np.max(np.abs(gain / exact - 1)) < 1e-4
    unity = np.argmin(np.abs(np.abs(exact) - 1))
    assert abs(naive[unity]) > 2


def test_known_loop_in_ngspice(tmp_path):
    shutil.copy(CASES / "known_loop.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]

    # 0.1 mS into 100 kohm || 1 Mohm and 1.1 pF, then gain 10 with a pole at 300 MHz
    resistance = 1 / (1 / 100e3 + 1 / 1e6)
    first = 1 / (2 * math.pi * resistance * 1.1e-12)
    second = 1 / (2 * math.pi * 1e3 * 0.5305164770e-12)
    unity, margin = two_pole_answer(0.1e-3 * 10 * resistance, first, second)

    found_unity, found_margin, _ = cmloop_post.code_margin(tmp_path, 0)
    assert found_unity == pytest.approx(unity, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.2)


# WORST CODE

@pytest.mark.parametrize("worst", [3, 12])
@pytest.mark.parametrize("rising", [True, False])
def test_lowest_margin_over_codes(tmp_path, worst, rising):
    loops = {}
    for code in range(16):
        pole2 = BASE[2] * (1 + 0.05 * (code if rising else 15 - code))
        loops[code] = two_pole(BASE[0], BASE[1], pole2)
    loops[worst] = two_pole(BASE[0], BASE[1], 10e6)
    write_codes(tmp_path, loops)

    results, values, lowest = cmloop_post.figures(tmp_path)
    assert lowest == worst
    assert values["pm_min_deg"] == pytest.approx(two_pole_answer(BASE[0], BASE[1], 10e6)[1], abs=0.2)
    margins = [results[code][1] for code in range(1, 16) if code != worst]
    assert min(margins) - values["pm_min_deg"] > 5


@pytest.mark.parametrize("mute_pole", [5e6, 100e6])
def test_mute_kept_apart(tmp_path, mute_pole):
    loops = {code: two_pole(*BASE) for code in range(1, 16)}
    loops[0] = two_pole(BASE[0], BASE[1], mute_pole)
    write_codes(tmp_path, loops)

    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["pm_mute_deg"] == pytest.approx(two_pole_answer(BASE[0], BASE[1], mute_pole)[1], abs=0.2)
    assert values["pm_min_deg"] == pytest.approx(two_pole_answer(*BASE)[1], abs=0.2)


def test_signoff_dir_is_read(tmp_path):
    write_codes(tmp_path, {code: two_pole(*BASE) for code in range(16)})
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["pm_min_deg"] == pytest.approx(two_pole_answer(*BASE)[1], abs=0.2)


# FAILURES

def full_set(folder):
    return write_codes(folder, {code: two_pole(*BASE) for code in range(16)})


@pytest.mark.parametrize("name", ["cmloop_code9_voltage.dat", "cmloop_code0_current.dat"])
def test_missing_code_fails(tmp_path, name):
    (full_set(tmp_path) / name).unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "pm_min_deg" not in done.stdout


@pytest.mark.parametrize("code", [0, 5])
def test_no_crossing_fails(tmp_path, code):
    full_set(tmp_path)
    write_codes(tmp_path, {code: two_pole(0.5, *BASE[1:])})
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert f"code {code}" in done.stderr


def test_crossing_beyond_sweep_fails(tmp_path):
    full_set(tmp_path)
    write_codes(tmp_path, {4: two_pole(1e9, 1e6, 1e12)})
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "never crosses unity" in done.stderr


@pytest.mark.parametrize("code", [0, 15])
def test_positive_feedback_fails(tmp_path, code):
    full_set(tmp_path)
    write_codes(tmp_path, {code: two_pole(-BASE[0], *BASE[1:])})
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "positive feedback" in done.stderr


def test_cut_line_fails(tmp_path):
    # the last line stops after three of its seven fields, as in a run killed while writing
    path = full_set(tmp_path) / "cmloop_code2_voltage.dat"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert f"code2_voltage.dat, line {len(lines)}: 3 fields, expected 7" in done.stderr


@pytest.mark.parametrize("damage", ["header", "word", "nan", "empty", "frequencies"])
def test_garbled_file_fails(tmp_path, damage):
    path = full_set(tmp_path) / "cmloop_code11_current.dat"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(vgp)", "v(xp)")
    elif damage == "word":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif damage == "nan":
        words = lines[40].split()
        lines[40] = " ".join(words[:3] + ["nan"] + words[4:])
    elif damage == "empty":
        lines = []
    else:
        lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "code11_current" in done.stderr


def test_no_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    done = run_script(tmp_path / "absent")
    assert done.returncode != 0
