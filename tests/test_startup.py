import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_post.py"
CASES = ROOT / "tests" / "cases" / "startup"

sys.path.insert(0, str(CASES))
import startup_records as known  # noqa: E402

FORCED = "startup_forced.dat"
FAST = "startup_ramp_10n.dat"
SLOW = "startup_ramp_100u.dat"
LATE = "startup_late_cm.dat"


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))
    assert list(values) == ["settle_us", "peak_ma"], stdout
    return {key: float(value) for key, value in values.items()}


def figure(stdout):
    return figures(stdout)["settle_us"]


def slowest(stdout):
    return re.search(r"(?m)^slowest: (.+)$", stdout)[1]


def highest(stdout):
    return re.search(r"(?m)^highest current: (.+)$", stdout)[1]


# KNOWN ANSWERS
def test_settling_of_known_exponentials(tmp_path):
    taus = {FORCED: {"v(xdut.vcas)": 100e-9, "v(xdut.vbn)": 40e-9}, FAST: {"v(xdut.vbk)": 60e-9}}
    done = run(known.write_set(tmp_path, taus))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(known.settle_time(100e-9) * 1e6, rel=0.01)
    assert slowest(done.stdout) == "forced zero-current state, vcas"
    assert re.search(r"10 ns ramp: settled 0\.23\d us after the start, last vbk", done.stdout)


@pytest.mark.parametrize("first, second, label", [(FAST, FORCED, "forced zero-current state"),
                                                  (FORCED, FAST, "10 ns ramp")])
def test_slowest_case_wins_in_either_order(tmp_path, first, second, label):
    taus = {first: {"v(xdut.vbo)": 50e-9}, second: {"v(xdut.vbo)": 150e-9}}
    done = run(known.write_set(tmp_path, taus))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(known.settle_time(150e-9) * 1e6, rel=0.01)
    assert slowest(done.stdout) == f"{label}, vbo"


def test_forced_case_counts_from_the_release(tmp_path):
    # The supply is up at 10 ns and the hold lets go at 1 us, so a figure taken from the ramp would read 1 us more.
    done = run(known.write_set(tmp_path, {FORCED: {"v(xdut.vbn)": 80e-9}}))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(known.settle_time(80e-9) * 1e6, rel=0.01)


def test_slow_ramp_counts_from_its_end(tmp_path):
    done = run(known.write_set(tmp_path, {SLOW: {"v(xdut.vcas)": 120e-9}}))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(known.settle_time(120e-9) * 1e6, rel=0.01)
    assert slowest(done.stdout) == "100 us ramp, vcas"


def test_late_case_counts_from_the_arrival_of_the_common_mode(tmp_path):
    # The supply is up at 10 ns and the common mode arrives at 1.01 us, so a figure taken from the ramp
    # would read 1 us more.
    done = run(known.write_set(tmp_path, {LATE: {"v(xdut.vcas)": 90e-9}}))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(known.settle_time(90e-9) * 1e6, rel=0.01)
    assert slowest(done.stdout) == "late input common mode, vcas"


def test_late_case_whose_common_mode_is_present_fails(tmp_path):
    done = run(known.write_set(tmp_path, **{LATE: {"common": 0.45}}))
    assert done.returncode != 0
    assert "late input common mode: the input common mode is at 0.450 V when the supply is up" in done.stderr


# PEAK SUPPLY CURRENT
def test_peak_current_of_a_known_bump(tmp_path):
    done = run(known.write_set(tmp_path, **{LATE: {"peak": 9.4e-3}}))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["peak_ma"] == pytest.approx(9.4, rel=1e-3)
    assert highest(done.stdout) == "late input common mode"
    assert "late input common mode: settled" in done.stdout and "peak supply current 9.400 mA" in done.stdout


def test_steady_current_when_nothing_surges(tmp_path):
    done = run(known.write_set(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["peak_ma"] == pytest.approx(known.CURRENT * 1e3, rel=1e-3)


@pytest.mark.parametrize("first, second, label", [(LATE, FAST, "10 ns ramp"), (FAST, LATE, "late input common mode")])
def test_highest_peak_wins_in_either_order(tmp_path, first, second, label):
    done = run(known.write_set(tmp_path, **{first: {"peak": 7.0e-3}, second: {"peak": 12.5e-3}}))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["peak_ma"] == pytest.approx(12.5, rel=1e-3)
    assert highest(done.stdout) == label


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    done = run(known.write_set(tmp_path, **{FORCED: {"sign": 1.0}}))
    assert done.returncode != 0
    assert "forced zero-current state: the supply current ends at -5.400 mA drawn" in done.stderr
    assert "peak_ma" not in done.stdout


def test_ringing_counts_its_last_exit_from_the_band(tmp_path):
    # A 5 % overshoot ringing at 10 MHz leaves the 1 % band several times, and only the last exit counts.
    tau, ring = 150e-9, 2 * 3.141592653589793 * 10e6
    changes = {FORCED: {"rings": {"v(xdut.vcas)": ring}, "errors": {"v(xdut.vcas)": 0.05}}}
    done = run(known.write_set(tmp_path, {FORCED: {"v(xdut.vcas)": tau}}, **changes))
    assert done.returncode == 0, done.stderr
    settle = figure(done.stdout)
    assert known.settle_time(tau, 0.05) * 1e6 - 0.05 < settle <= known.settle_time(tau, 0.05) * 1e6
    assert settle > 0.15


# RUNS THAT CANNOT BE JUDGED
@pytest.mark.parametrize("file", [FORCED, LATE])
def test_missing_case_fails(tmp_path, file):
    known.write_set(tmp_path)
    (tmp_path / file).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert f"{file}: missing" in done.stderr
    assert "settle_us" not in done.stdout and "peak_ma" not in done.stdout


def test_garbled_current_fails(tmp_path):
    known.write_set(tmp_path)
    lines = (tmp_path / LATE).read_text().splitlines()
    words = lines[60].split()
    words[4] = "nan"
    lines[60] = " ".join(words)
    (tmp_path / LATE).write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "line 61: holds a value that is not finite" in done.stderr
    assert "peak_ma" not in done.stdout


def test_garbled_line_fails(tmp_path):
    known.write_set(tmp_path)
    lines = (tmp_path / FAST).read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / FAST).write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "line 41: not numeric" in done.stderr


def test_wrong_columns_fail(tmp_path):
    known.write_set(tmp_path)
    text = (tmp_path / SLOW).read_text().replace("v(xdut.vbo)", "v(xdut.vbx)", 1)
    (tmp_path / SLOW).write_text(text)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "columns are" in done.stderr


def test_short_run_fails(tmp_path):
    done = run(known.write_set(tmp_path, **{FAST: {"after": 1e-6}}))
    assert done.returncode != 0
    assert "10 ns ramp: the run ends 1.000 us after the start" in done.stderr


def test_line_still_moving_at_the_end_fails(tmp_path):
    done = run(known.write_set(tmp_path, {FORCED: {"v(xdut.vbk)": 2e-6}}))
    assert done.returncode != 0
    assert "forced zero-current state: vbk still moves" in done.stderr


def test_dead_bias_fails(tmp_path):
    done = run(known.write_set(tmp_path, **{FAST: {"finals": {"v(xdut.vbn)": 0.002}}}))
    assert done.returncode != 0
    assert "10 ns ramp: vbn ends at 0.002 V, so the bias did not come up" in done.stderr


def test_hold_that_does_not_force_zero_fails(tmp_path):
    done = run(known.write_set(tmp_path, **{FORCED: {"before": {"v(xdut.vcas)": 0.3}}}))
    assert done.returncode != 0
    assert "forced zero-current state: vcas is at 0.300 V when the hold lets go" in done.stderr


def test_second_operating_point_fails(tmp_path):
    done = run(known.write_set(tmp_path, **{FORCED: {"finals": {"v(xdut.vcas)": 1.25}}}))
    assert done.returncode != 0
    assert "forced zero-current state: vcas ends at 1.2500 V against 1.3200 V" in done.stderr


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no SIGNOFF_DIR" in done.stderr
