import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "glitch_post.py"
CASES = ROOT / "tests" / "cases" / "glitch"

sys.path.insert(0, str(CASES))
import glitch_records as known  # noqa: E402

STEP_LINE = re.compile(r"(?m)^step +(\d+) to +(\d+): core cm +(\S+) mV, output cm +(\S+) mV, diff +(\S+) mV, "
                       r"common modes within 1 mV after +(\S+) ns$")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}
    steps = [(int(before), int(after), float(core), float(out), float(diff), float(settle))
             for before, after, core, out, diff, settle in STEP_LINE.findall(stdout)]
    return values, steps


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("glitch_records")
    known.write_all(folder)
    return folder


def rewrite(tmp_path, records, case, change):
    """Copy a record into tmp_path, passing its rows (lists of strings, header first) through change."""
    lines = (records / case / "glitch.dat").read_text().splitlines()
    rows = change([line.split() for line in lines])
    (tmp_path / "glitch.dat").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return tmp_path


def column(name):
    return known.COLUMNS.index(name)


# KNOWN ANSWERS
# record: step that holds the largest common-mode excursion, and the side it is on
WINNERS = {"core_early": ((2, 3), "core"), "core_late": ((0, 15), "core"),
           "output_early": ((0, 1), "output"), "output_late": ((15, 0), "output")}


@pytest.mark.parametrize("case", sorted(WINNERS))
def test_largest_excursion_wins_on_either_side_and_at_either_end(records, case):
    done = run(records / case)
    assert done.returncode == 0, done.stderr
    values, steps = figures(done.stdout)
    cm_mv, diff_mv = known.EXPECTED[case]
    assert values["cm_mv"] == pytest.approx(cm_mv, abs=0.01)
    assert values["diff_mv"] == pytest.approx(diff_mv, abs=0.005)

    assert [(before, after) for before, after, *_ in steps] == list(zip(known.SEQUENCE, known.SEQUENCE[1:]))
    (before, after), side = WINNERS[case]
    row = next(step for step in steps if step[:2] == (before, after))
    assert row[2 if side == "core" else 3] == pytest.approx(cm_mv, abs=0.01)


def test_excursion_is_read_from_the_level_before_the_step(records):
    done = run(records / "level_shift")
    assert done.returncode == 0, done.stderr
    values, _ = figures(done.stdout)
    assert values["cm_mv"] == pytest.approx(known.SHIFT_EXPECTED_MV, abs=0.01)


def test_settling_time_of_a_known_tail(records):
    done = run(records / "tail")
    assert done.returncode == 0, done.stderr
    values, steps = figures(done.stdout)
    assert values["cm_mv"] == pytest.approx(1e3 * known.TAIL[1], abs=0.01)
    settle = {(before, after): time for before, after, _, _, _, time in steps}
    assert settle[(3, 4)] == pytest.approx(known.TAIL_SETTLE_NS, abs=1.5)
    assert settle[(4, 5)] == 0.0


def test_doubled_difference_reads_twice(tmp_path, records):
    def double(rows):
        for row in rows[1:]:
            outp, outn = float(row[column("v(outp)")]), float(row[column("v(outn)")])
            middle, half = (outp + outn) / 2, (outp - outn) / 2
            row[column("v(outp)")], row[column("v(outn)")] = f"{middle + 2 * half:.8e}", f"{middle - 2 * half:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_early", double))
    assert done.returncode == 0, done.stderr
    values, _ = figures(done.stdout)
    assert values["diff_mv"] == pytest.approx(2 * known.EXPECTED["core_early"][1], abs=0.01)
    assert values["cm_mv"] == pytest.approx(known.EXPECTED["core_early"][0], abs=0.01)


# FAILURES
def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no SIGNOFF_DIR" in done.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / "glitch.dat").write_text("")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "empty" in done.stderr


def test_garbled_value_fails(tmp_path, records):
    def garble(rows):
        rows[len(rows) // 2][column("v(xdut.xp)")] = "1.0e+0x"
        return rows

    done = run(rewrite(tmp_path, records, "core_early", garble))
    assert done.returncode != 0
    assert "not numeric" in done.stderr
    assert "cm_mv" not in done.stdout


def test_value_that_is_not_finite_fails(tmp_path, records):
    def spoil(rows):
        rows[len(rows) // 3][column("v(outn)")] = "nan"
        return rows

    done = run(rewrite(tmp_path, records, "core_early", spoil))
    assert done.returncode != 0
    assert "not finite" in done.stderr


def test_wrong_columns_fail(tmp_path, records):
    def rename(rows):
        rows[0][column("v(xdut.xn)")] = "v(xdut.tap)"
        return rows

    done = run(rewrite(tmp_path, records, "core_early", rename))
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_cut_last_line_fails(tmp_path, records):
    done = run(rewrite(tmp_path, records, "core_early", lambda rows: rows[:-1] + [rows[-1][:4]]))
    assert done.returncode != 0
    assert "fields" in done.stderr


@pytest.mark.parametrize("keep, message", [(0.5, "never reached codes"), (0.98, "cut short")])
def test_truncated_run_fails(tmp_path, records, keep, message):
    done = run(rewrite(tmp_path, records, "core_early", lambda rows: rows[:int(len(rows) * keep)]))
    assert done.returncode != 0
    assert message in done.stderr
    assert "cm_mv" not in done.stdout


def test_swapped_pins_fail(tmp_path, records):
    def swap(rows):
        for row in rows[1:]:
            row[column("v(g0)")], row[column("v(g3)")] = row[column("v(g3)")], row[column("v(g0)")]
        return rows

    done = run(rewrite(tmp_path, records, "core_early", swap))
    assert done.returncode != 0
    assert "no step 7 to 8" in done.stderr


def test_unsettled_level_before_a_step_fails(tmp_path, records):
    # 2 mV of drift in the 40 ns before the step from 7 to 8
    step = known.START + 7 * known.DWELL

    def drift(rows):
        for row in rows[1:]:
            time = float(row[0]) * 1e9
            if step - 60 < time < step:
                for name in ("v(xdut.xp)", "v(xdut.xn)"):
                    row[column(name)] = f"{float(row[column(name)]) + 2e-3 * (time - step + 60) / 60:.8e}"
        return rows

    done = run(rewrite(tmp_path, records, "core_early", drift))
    assert done.returncode != 0
    assert "not settled" in done.stderr
    assert "from 7 to 8" in done.stderr
