import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "step_gain_post.py"
CASES = ROOT / "tests" / "cases" / "step_gain"

sys.path.insert(0, str(CASES))
import step_gain_records as known  # noqa: E402

STEP_LINE = re.compile(r"(?m)^step +(\d+) to +(\d+): settled +(\S+) dB to +(\S+) dB, "
                       r"cycle gain at most +(\S+) dB outside")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    steps = [(int(a), int(b), float(low), float(high), float(out))
             for a, b, low, high, out in STEP_LINE.findall(result.stdout)]
    return values, steps


def case(tmp_path, **options):
    known.write(tmp_path, **options)
    result = run(tmp_path)
    return result, *figures(result)


def test_clean_steps_read_the_settled_gains_and_no_excursion(tmp_path):
    result, values, steps = case(tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(steps) == 30
    assert values["excursion_db"] == pytest.approx(0.0, abs=0.005)
    before, after, low, high, _ = steps[6]
    assert (before, after) == (6, 7)
    assert low == pytest.approx(known.gain_db(6), abs=0.005)
    assert high == pytest.approx(known.gain_db(7), abs=0.005)


@pytest.mark.parametrize("planted, where", [({7: -1.0, 20: 0.6}, 7), ({7: -0.6, 20: 1.0}, 20)])
def test_largest_excursion_is_taken_in_either_order(tmp_path, planted, where):
    result, values, steps = case(tmp_path, planted=planted)
    assert result.returncode == 0, result.stderr
    assert values["excursion_db"] == pytest.approx(1.0, abs=0.01)
    assert steps[where - 1][4] == pytest.approx(1.0, abs=0.01)
    other = 27 - where
    assert steps[other - 1][4] == pytest.approx(0.6, abs=0.01)


def test_dip_below_the_lower_code_counts_as_much_as_overshoot(tmp_path):
    result, values, steps = case(tmp_path, planted={3: -0.8})
    assert result.returncode == 0, result.stderr
    assert steps[2][:2] == (2, 3)
    assert steps[2][4] == pytest.approx(0.8, abs=0.01)
    assert values["excursion_db"] == pytest.approx(0.8, abs=0.01)


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert "excursion_db" not in result.stdout


def test_garbled_record_fails(tmp_path):
    known.write(tmp_path)
    path = tmp_path / "step_gain.dat"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not numeric" in result.stderr


def test_skipped_code_fails(tmp_path):
    sequence = [code for code in known.SEQUENCE[:16] if code != 9] + known.SEQUENCE[16:]
    known.write(tmp_path, sequence=sequence)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not one code at a time" in result.stderr


def test_cut_run_fails(tmp_path):
    known.write(tmp_path, length=known.START + 29.5 * known.DWELL)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "cut short" in result.stderr
