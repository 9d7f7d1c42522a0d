import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "function_post.py"
CASES = ROOT / "tests" / "cases" / "function"

sys.path.insert(0, str(CASES))
import function_records as known  # noqa: E402


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))
    codes = {int(code): (float(gain), float(core), float(out)) for code, gain, core, out in re.findall(
        r"(?m)^code +(\d+): gain +(\S+) dB, phase +\S+ deg, core cm +(\S+) mV, output cm +(\S+) mV$", stdout)}
    return {name: float(value) for name, value in values.items()}, codes


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("function_records")
    known.write_all(folder)
    return folder


def rewrite(tmp_path, records, case, change):
    """Copy a record into tmp_path, passing its rows (lists of strings, header first) through change."""
    lines = (records / case / "function.dat").read_text().splitlines()
    rows = change([line.split() for line in lines])
    (tmp_path / "function.dat").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return tmp_path


def column(name):
    return known.COLUMNS.index(name)


# KNOWN ANSWERS
def test_known_gains_and_core_shift(records):
    done = run(records / "core_moves")
    assert done.returncode == 0, done.stderr
    values, codes = figures(done.stdout)
    assert sorted(codes) == list(range(16))
    for code in range(1, 16):
        assert codes[code][0] == pytest.approx(known.GAIN_DB[code], abs=0.005), code
    # mute leakage is 0.4 uV against the file's 10 nV resolution
    assert codes[0][0] == pytest.approx(20 * math.log10(abs(known.MUTE_GAIN)), abs=0.05)
    for code in range(16):
        assert codes[code][1] == pytest.approx(1e3 * known.CORE_CM[code], abs=0.01)
        assert codes[code][2] == pytest.approx(1e3 * known.OUT_CM[code], abs=0.01)
    assert values["min_step_db"] == pytest.approx(known.MIN_STEP_DB, abs=0.002)
    assert values["cm_shift_mv"] == pytest.approx(known.expected_shift_mv(known.CORE_CM, known.OUT_CM), abs=0.01)


def test_output_common_mode_wins_when_it_moves_more(records):
    done = run(records / "output_moves")
    assert done.returncode == 0, done.stderr
    values, codes = figures(done.stdout)
    core = [codes[code][1] for code in range(16)]
    assert max(core) - min(core) == pytest.approx(1.5, abs=0.01)
    assert values["cm_shift_mv"] == pytest.approx(known.expected_shift_mv(known.CORE_SMALLER, known.OUT_LARGER), abs=0.01)
    assert values["cm_shift_mv"] == pytest.approx(4.5, abs=0.01)


def test_doubled_output_reads_six_db_more(tmp_path, records):
    def double(rows):
        for row in rows[1:]:
            outp, outn = float(row[column("v(outp)")]), float(row[column("v(outn)")])
            middle, half = (outp + outn) / 2, (outp - outn) / 2
            row[column("v(outp)")], row[column("v(outn)")] = f"{middle + 2 * half:.8e}", f"{middle - 2 * half:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", double))
    assert done.returncode == 0, done.stderr
    _, codes = figures(done.stdout)
    for code in range(1, 16):
        assert codes[code][0] == pytest.approx(known.GAIN_DB[code] + 20 * math.log10(2), abs=0.005)


def test_swapped_pins_change_the_figure(tmp_path, records):
    def swap(rows):
        for row in rows[1:]:
            row[column("v(g0)")], row[column("v(g3)")] = row[column("v(g3)")], row[column("v(g0)")]
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", swap))
    assert done.returncode == 0, done.stderr
    values, codes = figures(done.stdout)
    assert codes[8][0] == pytest.approx(known.GAIN_DB[1], abs=0.005)
    assert values["min_step_db"] < 0


# FAILURES
def test_inverted_output_fails(records):
    done = run(records / "inverted")
    assert done.returncode != 0
    assert "does not follow" in done.stderr
    assert "min_step_db" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "function.dat: missing" in done.stderr


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no SIGNOFF_DIR" in done.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / "function.dat").write_text("")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "function.dat: empty" in done.stderr


@pytest.mark.parametrize("keep", [0.5, 0.98])
def test_truncated_file_fails(tmp_path, keep, records):
    done = run(rewrite(tmp_path, records, "core_moves", lambda rows: rows[:int(len(rows) * keep)]))
    assert done.returncode != 0
    assert "min_step_db" not in done.stdout
    assert ("not each of the sixteen" if keep < 0.9 else "cut short") in done.stderr


def test_cut_last_line_fails(tmp_path, records):
    done = run(rewrite(tmp_path, records, "core_moves", lambda rows: rows[:-1] + [rows[-1][:5]]))
    assert done.returncode != 0
    assert "fields" in done.stderr


def test_garbled_value_fails(tmp_path, records):
    def garble(rows):
        rows[len(rows) // 2][column("v(outp)")] = "1.6e+0x"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", garble))
    assert done.returncode != 0
    assert "not numeric" in done.stderr


def test_wrong_columns_fail(tmp_path, records):
    def rename(rows):
        rows[0][column("v(xdut.xp)")] = "v(xdut.tap)"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", rename))
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_unsettled_common_mode_fails(tmp_path, records):
    def drift(rows):
        for row in rows[1:]:
            time = float(row[0])
            if 3.0e-6 < time < 3.4e-6:
                for name in ("v(outp)", "v(outn)"):
                    row[column(name)] = f"{float(row[column(name)]) + 0.02 * (time - 3.0e-6) / 0.4e-6:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", drift))
    assert done.returncode != 0
    assert "not settled" in done.stderr


def test_drifting_gain_fails(tmp_path, records):
    # the output amplitude grows 1 % over the last code's two periods
    def grow(rows):
        for row in rows[1:]:
            time = float(row[0])
            if time > known.START + 15 * known.DWELL + 100e-9:
                outp, outn = float(row[column("v(outp)")]), float(row[column("v(outn)")])
                middle, half = (outp + outn) / 2, (outp - outn) / 2
                scale = 1 + 0.01 * (time - known.START - 15 * known.DWELL - 100e-9) / 200e-9
                row[column("v(outp)")], row[column("v(outn)")] = f"{middle + scale * half:.8e}", f"{middle - scale * half:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", grow))
    assert done.returncode != 0
    assert "gain still moves at code 15" in done.stderr


def test_short_dwell_fails(tmp_path, records):
    # code 5 is cut to 220 ns by moving the g0 edge that ends it, so no window fits after settling
    def shorten(rows):
        end = known.START + 6 * known.DWELL
        for row in rows[1:]:
            time = float(row[0])
            if end - 100e-9 <= time < end:
                row[column("v(g0)")] = f"{0.0:.8e}"
                row[column("v(g1)")] = f"{known.VDD:.8e}"
                row[column("v(g2)")] = f"{known.VDD:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", shorten))
    assert done.returncode != 0
    assert "too short to settle" in done.stderr


@pytest.mark.parametrize("skew", [5e-9, 15e-9])
def test_pins_that_change_together_are_one_step(tmp_path, records, skew):
    # g0 falls later than g1 rises at 1 to 2; within the merge time the code in between is no dwell
    def delay(rows):
        begin = known.START + 2 * known.DWELL
        for row in rows[1:]:
            time = float(row[0])
            if begin <= time < begin + skew + known.EDGE:
                row[column("v(g0)")] = f"{known.VDD:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", delay))
    assert done.returncode == 0, done.stderr
    values, codes = figures(done.stdout)
    assert sorted(codes) == list(range(16))
    assert values["min_step_db"] == pytest.approx(known.MIN_STEP_DB, abs=0.002)


def test_pins_further_apart_than_the_merge_time_are_two_steps(tmp_path, records):
    def delay(rows):
        begin = known.START + 2 * known.DWELL
        for row in rows[1:]:
            time = float(row[0])
            if begin <= time < begin + 40e-9:
                row[column("v(g0)")] = f"{known.VDD:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_moves", delay))
    assert done.returncode != 0
    assert "not each of the sixteen once" in done.stderr


# STEP RANGE ENDS
def load_post():
    sys.path.insert(0, str(ROOT / "benches"))
    import function_post
    return function_post


@pytest.mark.parametrize("narrow", [1, 14])
def test_smallest_step_found_at_either_end_of_the_range(narrow):
    post = load_post()
    gains = {code: 10 ** ((20 * math.log10(code) - 3.5) / 20) if code else 1e-5 for code in range(16)}
    gains[narrow + 1] = gains[narrow] * 10 ** (0.05 / 20)
    results = {code: {"gain": complex(gain, 0), "core_cm": 1.0, "out_cm": 1.62} for code, gain in gains.items()}
    _, min_step, shift = post.figures(results)
    assert min_step == pytest.approx(0.05, abs=1e-9)
    assert shift == 0.0


def test_mute_is_not_a_step():
    post = load_post()
    gains = {code: 10 ** ((20 * math.log10(code) - 3.5) / 20) if code else 10.0 for code in range(16)}
    results = {code: {"gain": complex(gain, 0), "core_cm": 1.0, "out_cm": 1.62} for code, gain in gains.items()}
    _, min_step, _ = post.figures(results)
    assert min_step == pytest.approx(20 * math.log10(15 / 14), abs=1e-9)
