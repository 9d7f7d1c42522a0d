import math
import shutil
import subprocess
import sys

import pytest

from benchdeck import ROOT, bench_deck
from spice import simulate

sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402
from test_cmloop_post import BASE, two_pole, two_pole_answer, write_codes  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
GAIN_FILES = [f"gain_code{code}.dat" for code in range(1, 16)]


# WRITERS
def step_log(gains):
    """A log with the lines that benches/steps.sp echoes, for gains given per code 1 to 15."""
    lines = ["Note: Compatibility modes selected: hs a", ""]
    for code in range(1, 16):
        deviation = abs(gains[code] - gains[15] - 20 * math.log10(code / 15))
        lines.append(f"code {code}: gain {gains[code]:g} dB, deviation {deviation:g} dB")
    return "\n".join(lines) + "\n"


def law(offsets=None, anchor=20.0):
    """Gains on the 20 log10(N) law, with {code: dB} offsets."""
    offsets = offsets or {}
    return {code: anchor + 20 * math.log10(code / 15) + offsets.get(code, 0.0) for code in range(1, 16)}


def write_samples(folder, samples):
    """typical_sample_N/run.log for each {sample: gains}."""
    for sample, gains in samples.items():
        (folder / f"typical_sample_{sample}").mkdir(parents=True, exist_ok=True)
        (folder / f"typical_sample_{sample}" / "run.log").write_text(step_log(gains))
    return folder


def margin_log(margins):
    """What benches/cmloop_post.py prints, for {code: margin} over codes 0 to 15."""
    lines = [f"code {code:2d}: unity gain at {17.0:8.3f} MHz, phase margin {margins[code]:6.2f} deg, DC loop gain {80.0:5.1f} dB"
             for code in range(16)]
    lowest = min(range(1, 16), key=lambda code: margins[code])
    lines += [f"lowest margin over codes 1 to 15 at code {lowest}", f"pm_min_deg = {margins[lowest]:.3f}",
              f"pm_mute_deg = {margins[0]:.3f}"]
    return "\n".join(lines) + "\n"


def write_corners(folder, corners):
    for corner, margins in corners.items():
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "post.log").write_text(margin_log(margins))
    return folder


def write_gain(folder, codes=range(1, 16)):
    """One-pole curves, gain 0.5 N and a pole at 100 MHz times N, in the deck's wrdata form."""
    folder.mkdir(parents=True, exist_ok=True)
    for code in codes:
        lines = [" frequency       gain           "]
        for step in range(149):
            frequency = 1e6 * 10 ** (step / 40)
            gain = 20 * math.log10(0.5 * code) - 10 * math.log10(1 + (frequency / (100e6 * code)) ** 2)
            lines.append(f" {frequency:.8e} {gain: .8e} ")
        (folder / f"gain_code{code}.dat").write_text("\n".join(lines) + "\n")
    return folder


def flat(offset):
    return {code: 70.0 + code + offset for code in range(16)}


# GAIN CURVES
def test_gain_deck_writes_known_curves(tmp_path):
    result, files = simulate(bench_deck("gain", ROOT / "tests" / "cases" / "gain" / "rising_bandwidth.spice"), outputs=GAIN_FILES)
    assert result.returncode == 0, result.stdout[-2000:]
    for name, text in files.items():
        (tmp_path / name).write_text(text)

    curves = plots.read_gain(tmp_path)
    for code in (1, 2, 7, 15):
        assert plots.gain_at(curves[code], 1e6) == pytest.approx(20 * math.log10(0.5 * code), abs=0.01)
        assert plots.gain_at(curves[code], 100e6 * code) == pytest.approx(20 * math.log10(0.5 * code) - 3.01, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "header", "word", "nan"])
def test_damaged_gain_file_fails(tmp_path, damage):
    path = write_gain(tmp_path) / "gain_code9.dat"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "header":
            lines[0] = " frequency       v(outp)"
        elif damage == "word":
            lines[20] = lines[20].replace("e+06", "x+06")
        else:
            lines[20] = lines[20].split()[0] + " nan"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="gain_code9.dat"):
        plots.read_gain(tmp_path)


# STEP LAW
def test_step_log_of_known_amplifier():
    # the steps deck's own log on the case amplifier with +0.30 dB at code 3 and -0.60 dB at code 12
    deviations = plots.read_step_log(CASES / "steps_run.log")
    assert deviations[3] == pytest.approx(0.30, abs=2e-4)
    assert deviations[12] == pytest.approx(-0.60, abs=2e-4)
    assert all(abs(deviations[code]) < 2e-4 for code in range(1, 16) if code not in (3, 12))


def test_step_case_matches_the_deck(tmp_path):
    result, _ = simulate(bench_deck("steps", ROOT / "tests" / "cases" / "steps" / "small_then_large.spice"))
    assert result.returncode == 0
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    assert plots.read_step_log(tmp_path / "run.log") == pytest.approx(plots.read_step_log(CASES / "steps_run.log"), abs=1e-6)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_step_over_samples(tmp_path, order):
    first, second = order
    samples = {first: law({12: -0.6, 3: 0.2}), second: law({5: 0.8}), 3: law({9: -0.3})}
    deviations = plots.read_steps(write_samples(tmp_path, samples), 3)
    worst, sample, code = plots.worst_step(deviations)
    assert (sample, code) == (second, 5)
    assert worst == pytest.approx(0.8, abs=2e-4)
    assert deviations[first][12] == pytest.approx(-0.6, abs=2e-4)


def test_negative_worst_counts_by_magnitude(tmp_path):
    samples = {1: law({4: 0.4}), 2: law({11: -0.45})}
    worst, sample, code = plots.worst_step(plots.read_steps(write_samples(tmp_path, samples), 2))
    assert (sample, code) == (2, 11)
    assert worst == pytest.approx(0.45, abs=2e-4)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, {1: law({3: 0.1}), 2: law(), 4: law()})
    with pytest.raises(PlotError, match="typical_sample_3.*missing"):
        plots.read_steps(tmp_path, 4)


def test_samples_without_mismatch_fail(tmp_path):
    write_samples(tmp_path, {sample: law({3: 0.1}) for sample in (1, 2, 3)})
    with pytest.raises(PlotError, match="no mismatch"):
        plots.read_steps(tmp_path, 3)


@pytest.mark.parametrize("damage, message", [
    ("drop", "no line for code 8"),
    ("repeat", "code 4 is out of range or repeated"),
    ("word", "not a number"),
    ("cut", "not a step line"),
    ("gain", "code 3 prints a deviation"),
    ("error", "Error"),
])
def test_damaged_step_log_fails(tmp_path, damage, message):
    path = tmp_path / "run.log"
    lines = (CASES / "steps_run.log").read_text().splitlines()
    at = {int(line.split()[1].rstrip(":")): index for index, line in enumerate(lines) if line.startswith("code ")}
    if damage == "drop":
        del lines[at[8]]
    elif damage == "repeat":
        lines.insert(at[5], lines[at[4]])
    elif damage == "word":
        lines[at[6]] = lines[at[6]].replace("9.54243", "9.54z43")
    elif damage == "cut":
        lines[at[6]] = lines[at[6]].split(",")[0]
    elif damage == "gain":
        lines[at[3]] = lines[at[3]].replace("3.82182", "3.72182")
    else:
        lines.insert(at[1], "Error: no such vector outp")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match=message):
        plots.read_step_log(path)


def test_missing_step_log_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_step_log(tmp_path / "run.log")


# COMMON-MODE LOOP
def test_margins_of_recorded_run():
    margins = plots.read_margins(CASES / "cmloop_post.log")
    assert margins[0] == pytest.approx(67.52)
    assert margins[1] == pytest.approx(73.82)
    assert margins[15] == pytest.approx(82.43)


def test_margins_from_post_script(tmp_path):
    loops = {code: two_pole(*BASE) for code in range(16)}
    loops[6] = two_pole(2 * BASE[0], *BASE[1:])
    write_codes(tmp_path, loops)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cmloop_post.py"), str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (tmp_path / "post.log").write_text(done.stdout)

    margins = plots.read_margins(tmp_path / "post.log")
    assert margins[0] == pytest.approx(two_pole_answer(*BASE)[1], abs=0.2)
    assert margins[6] == pytest.approx(two_pole_answer(2 * BASE[0], *BASE[1:])[1], abs=0.2)
    assert margins[0] - margins[6] > 5


@pytest.mark.parametrize("order", [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")])
def test_lowest_margin_over_corners(tmp_path, order):
    low, other = order
    corners = {"typical": flat(0), "slow_hot": flat(1), low: flat(-2), other: flat(-1)}
    corners[low][4] = 60.0
    corners[other][9] = 61.0
    corners[other][0] = 58.0
    margins = plots.read_cmloop(write_corners(tmp_path, corners))
    assert plots.lowest_margin(margins, range(1, 16)) == (60.0, low, 4)
    assert plots.lowest_margin(margins, [0]) == (58.0, other, 0)


@pytest.mark.parametrize("damage, message", [
    ("drop", "no line for code 0"),
    ("word", "not a number"),
    ("figure", "pm_min_deg = 99.0, but"),
    ("unprinted", "pm_mute_deg is not printed"),
])
def test_damaged_margin_log_fails(tmp_path, damage, message):
    path = tmp_path / "post.log"
    lines = (CASES / "cmloop_post.log").read_text().splitlines()
    if damage == "drop":
        del lines[0]
    elif damage == "word":
        lines[3] = lines[3].replace("77.98", "7x.98")
    elif damage == "figure":
        lines = [line if not line.startswith("pm_min_deg") else "pm_min_deg = 99.000" for line in lines]
    else:
        lines = [line for line in lines if not line.startswith("pm_mute_deg")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match=message):
        plots.read_margins(path)


def test_missing_corner_fails(tmp_path):
    write_corners(tmp_path, {corner: flat(0) for corner in ("typical", "slow_cold", "fast_hot")})
    with pytest.raises(PlotError, match="slow_hot/post.log: missing"):
        plots.read_cmloop(tmp_path)


# NOISE AGAINST N
def test_sweep_rows_at_50_ohm_without_source_noise():
    counts, transistor, model = plots.noise_curve(plots.read_sweep(CASES / "sweep.csv"))
    assert list(counts) == list(range(1, 16))
    assert transistor == pytest.approx([3.0 / math.sqrt(n) for n in counts], abs=1e-4)
    assert model == pytest.approx([3.1 / math.sqrt(n) for n in counts], abs=1e-4)


@pytest.mark.parametrize("damage, message", [
    ("header", "header"),
    ("short", "4 fields"),
    ("word", "not a number"),
    ("nan", "not finite"),
    ("count", "not a segment count"),
    ("fraction", "not a segment count"),
    ("flag", "neither 0 nor 1"),
    ("volts", "not a noise in nV/rtHz"),
    ("twice", "N = 7 twice"),
    ("gap", "for N = 7"),
    ("empty", "header"),
])
def test_damaged_sweep_fails(tmp_path, damage, message):
    lines = (CASES / "sweep.csv").read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("7,50,0,"))
    if damage == "header":
        lines[0] = "n,rs_ohm,source_noise,model_nv,transistor_nv"
    elif damage == "short":
        lines[row] = lines[row].rsplit(",", 1)[0]
    elif damage == "word":
        lines[5] = lines[5].replace(".", "x", 1)
    elif damage == "nan":
        lines[row] = "7,50,0,nan,1.0"
    elif damage == "count":
        lines[row] = "16,50,0,1.0,1.0"
    elif damage == "fraction":
        lines[row] = "7.5,50,0,1.0,1.0"
    elif damage == "flag":
        lines[row] = "7,50,2,1.0,1.0"
    elif damage == "volts":
        lines[row] = "7,50,0,1.13e-9,1.17e-9"
    elif damage == "twice":
        lines.append(lines[row])
    elif damage == "gap":
        del lines[row]
    else:
        lines = []
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match=message):
        plots.noise_curve(plots.read_sweep(path))


# WHOLE SCRIPT
def whole_set(folder):
    write_gain(folder / "gain" / "spec" / "gain" / "typical")
    write_samples(folder / "steps" / "spec" / "steps", {sample: law({sample % 15 + 1: 0.01 * sample}) for sample in range(1, 31)})
    write_corners(folder / "cmloop" / "spec" / "cmloop", {corner: flat(index) for index, corner in enumerate(plots.CORNERS)})
    shutil.copy(CASES / "sweep.csv", folder / "sweep.csv")
    (folder / "doc").mkdir()
    return ["--runs", str(folder), "--sweep", str(folder / "sweep.csv"), "--out", str(folder / "doc")]


def test_every_plot_written(tmp_path, capsys):
    assert plots.main(whole_set(tmp_path)) == 0
    for name in ("gain_frequency.png", "step_error.png", "cm_margin.png", "noise_n.png"):
        size = (tmp_path / "doc" / name).stat().st_size
        assert 10_000 < size < 80_000, name
    printed = capsys.readouterr().out
    assert "worst deviation 0.300 dB in sample 30 at code 1" in printed
    assert "lowest margin over codes 1 to 15 is 71.00 deg at code 1, typical; in mute 70.00 deg, typical" in printed


@pytest.mark.parametrize("loss, plot, message", [
    ("steps/spec/steps/typical_sample_17", "step_error.png", "typical_sample_17/run.log: missing"),
    ("sweep.csv", "noise_n.png", "sweep.csv: missing"),
    ("cmloop/spec/cmloop/fast_hot", "cm_margin.png", "fast_hot/post.log: missing"),
    ("gain/spec/gain/typical/gain_code15.dat", "gain_frequency.png", "gain_code15.dat: missing"),
])
def test_lost_input_fails_the_script(tmp_path, capsys, loss, plot, message):
    arguments = whole_set(tmp_path)
    target = tmp_path / loss
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    assert plots.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc" / plot).exists()
    assert len(list((tmp_path / "doc").glob("*.png"))) == 3
