import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SpiceError, check_log, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = range(1, 16)
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
STEP_LIMIT_DB = 0.5
MARGIN_LIMIT_DEG = 55.0
SWEEP_HEADER = ["n", "rs_ohm", "source_noise", "transistor_nv", "model_nv"]
SOURCE_OHM = 50.0
SIZE = (6, 4)
DPI = 100

# Printed figures carry six significant digits, so a deviation rebuilt from the printed gains
# differs from the printed one by about 1e-4 dB. Anything beyond this is a garbled log.
AGREEMENT_DB = 1e-3
AGREEMENT_DEG = 0.01

STEP_LINE = re.compile(r"code (\d+): gain (\S+) dB, deviation (\S+) dB")
MARGIN_LINE = re.compile(r"code +(\d+): unity gain at +(\S+) MHz, phase margin +(\S+) deg, DC loop gain +(\S+) dB")
FIGURE_LINE = re.compile(r"(pm_min_deg|pm_mute_deg) = (\S+)")
FIGURE = re.compile(r"\w+ = \S+")  # a printed figure such as error_db, which check_log would take for an error


class PlotError(Exception):
    pass


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{where}: not a number: {word}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not finite: {word}")
    return value


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text(errors="replace")


# GAIN CURVES
def read_gain(folder):
    """{code: (frequency in Hz, gain in dB)} from the gain_codeN.dat files of one gain run."""
    curves = {}
    for code in CODES:
        try:
            table = read_wrdata(Path(folder) / f"gain_code{code}.dat", ["frequency", "gain"], min_rows=10)
        except SpiceError as failure:
            raise PlotError(str(failure)) from None
        curves[code] = table[:, 0], table[:, 1]
    return curves


def gain_at(curve, frequency):
    frequencies, gains = curve
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise PlotError(f"{frequency:g} Hz is outside the sweep")
    return float(np.interp(math.log10(frequency), np.log10(frequencies), gains))


def plot_gain(curves, path):
    figure, axis = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.95, len(curves)))
    for (code, (frequency, gain)), colour in zip(sorted(curves.items()), colours):
        axis.semilogx(frequency, gain, color=colour, linewidth=1, label=str(code))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title("Gain against frequency at every code, typical corner", fontsize=10)
    axis.set_ylim(-40, 25)
    axis.grid(True, alpha=0.3)
    axis.legend(title="code (segments on)", fontsize=7, title_fontsize=7, ncol=5, loc="lower left")
    save(figure, path)
    low, high = gain_at(curves[1], 10e6), gain_at(curves[15], 10e6)
    return f"{path}: gain at 10 MHz from {low:.2f} dB (code 1) to {high:.2f} dB (code 15)"


# STEP LAW
def read_step_log(path):
    """{code: signed deviation in dB} from the lines that benches/steps.sp echoes into its log.

    The sign comes from the printed gains, against the law anchored at code 15, and the
    printed magnitude must agree with it.
    """
    text = text_of(path)
    try:
        check_log("\n".join(line for line in text.splitlines() if not FIGURE.fullmatch(line.strip())), path)
    except SpiceError as failure:
        raise PlotError(str(failure)) from None

    gains, printed = {}, {}
    for index, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("code "):
            continue
        where = f"{path}, line {index}"
        match = STEP_LINE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{where}: not a step line: {line.strip()[:60]}")
        code = int(match[1])
        if code not in CODES or code in gains:
            raise PlotError(f"{where}: code {code} is out of range or repeated")
        gains[code] = number(match[2], where)
        printed[code] = number(match[3], where)

    missing = [str(code) for code in CODES if code not in gains]
    if missing:
        raise PlotError(f"{path}: no line for code {', '.join(missing)}")

    deviations = {}
    for code in CODES:
        deviations[code] = gains[code] - gains[15] - 20 * math.log10(code / 15)
        if abs(abs(deviations[code]) - printed[code]) > AGREEMENT_DB:
            raise PlotError(f"{path}: code {code} prints a deviation of {printed[code]} dB, "
                            f"but its gains give {deviations[code]:.4f} dB")
    return deviations


def read_steps(folder, samples):
    """{sample: {code: signed deviation}} from the run folders typical_sample_1 to typical_sample_N."""
    found = {sample: read_step_log(Path(folder) / f"typical_sample_{sample}" / "run.log") for sample in range(1, samples + 1)}
    if samples > 1 and all(found[sample] == found[1] for sample in found):
        raise PlotError(f"{folder}: every sample gives the same deviations, so no mismatch was drawn")
    return found


def worst_step(deviations):
    """(magnitude in dB, sample, code) of the largest deviation over every sample and code."""
    return max((abs(value), sample, code) for sample, row in deviations.items() for code, value in row.items())


def plot_steps(deviations, path):
    worst, worst_sample, worst_code = worst_step(deviations)
    figure, axis = plt.subplots(figsize=SIZE)
    codes = list(CODES)
    label = f"{len(deviations)} mismatch samples"
    for sample, row in sorted(deviations.items()):
        if sample != worst_sample:
            axis.plot(codes, [row[code] for code in codes], color="0.55", linewidth=0.7, alpha=0.7, label=label)
            label = None
    row = deviations[worst_sample]
    axis.plot(codes, [row[code] for code in codes], color="tab:blue", linewidth=1.5, marker="o", markersize=3,
              label=f"sample {worst_sample}, worst: {worst:.3f} dB at code {worst_code}")
    for level in (STEP_LIMIT_DB, -STEP_LIMIT_DB):
        axis.axhline(level, color="black", linestyle="--", linewidth=1,
                     label=f"limit, \u00b1{STEP_LIMIT_DB} dB" if level > 0 else None)
    axis.set_xlabel("code (segments on)")
    axis.set_ylabel("deviation from 20 log10(N) (dB)")
    axis.set_title("Step law at 10 MHz, anchored at code 15, typical corner", fontsize=10)
    axis.set_xticks(codes)
    axis.set_ylim(-1.25 * STEP_LIMIT_DB, 1.25 * STEP_LIMIT_DB)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right", bbox_to_anchor=(1, 0.12))
    save(figure, path)
    return f"{path}: worst deviation {worst:.3f} dB in sample {worst_sample} at code {worst_code}, over {len(deviations)} samples"


# COMMON-MODE LOOP
def read_margins(path):
    """{code: phase margin in degrees} for codes 0 to 15 from what benches/cmloop_post.py printed.

    Its two figures must agree with the per-code lines.
    """
    margins, figures = {}, {}
    for index, line in enumerate(text_of(path).splitlines(), start=1):
        where = f"{path}, line {index}"
        if line.startswith("code"):
            match = MARGIN_LINE.fullmatch(line.strip())
            if not match:
                raise PlotError(f"{where}: not a margin line: {line.strip()[:60]}")
            code = int(match[1])
            if not 0 <= code <= 15 or code in margins:
                raise PlotError(f"{where}: code {code} is out of range or repeated")
            margins[code] = number(match[3], where)
        elif match := FIGURE_LINE.fullmatch(line.strip()):
            figures[match[1]] = number(match[2], where)

    missing = [str(code) for code in range(16) if code not in margins]
    if missing:
        raise PlotError(f"{path}: no line for code {', '.join(missing)}")
    expected = {"pm_min_deg": min(margins[code] for code in CODES), "pm_mute_deg": margins[0]}
    for name, value in expected.items():
        if name not in figures:
            raise PlotError(f"{path}: {name} is not printed")
        if abs(figures[name] - value) > AGREEMENT_DEG:
            raise PlotError(f"{path}: {name} = {figures[name]}, but the per-code lines give {value}")
    return margins


def read_cmloop(folder, corners=CORNERS):
    """{corner: {code: margin}} from post.log in each corner's run folder."""
    return {corner: read_margins(Path(folder) / corner / "post.log") for corner in corners}


def lowest_margin(margins, codes):
    """(margin in degrees, corner, code) of the lowest margin over every corner and the given codes."""
    return min((row[code], corner, code) for corner, row in margins.items() for code in codes)


def plot_margins(margins, path):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = list(range(16))
    for corner, row in margins.items():
        axis.plot(codes, [row[code] for code in codes], marker="o", markersize=3, linewidth=1, label=corner.replace("_", " "))
    axis.axhline(MARGIN_LIMIT_DEG, color="black", linestyle="--", linewidth=1, label=f"limit, {MARGIN_LIMIT_DEG:g} deg")
    axis.set_xlabel("code (segments on)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Common-mode loop phase margin", fontsize=10)
    axis.set_xticks(codes)
    axis.set_xticklabels(["mute", *map(str, codes[1:])])
    top = max(max(row.values()) for row in margins.values())
    axis.set_ylim(MARGIN_LIMIT_DEG - 5, max(top + 5, MARGIN_LIMIT_DEG + 20))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, path)
    coded = lowest_margin(margins, CODES)
    mute = lowest_margin(margins, [0])
    return (f"{path}: lowest margin over codes 1 to 15 is {coded[0]:.2f} deg at code {coded[2]}, {coded[1]}; "
            f"in mute {mute[0]:.2f} deg, {mute[1]}")


# NOISE AGAINST SEGMENT COUNT
def read_sweep(path):
    """Rows of the model sweep CSV as tuples of its five columns, every field checked."""
    lines = [line for line in text_of(path).splitlines() if line.strip()]
    if not lines or [word.strip() for word in lines[0].split(",")] != SWEEP_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(SWEEP_HEADER)}")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path}, line {index}"
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(SWEEP_HEADER):
            raise PlotError(f"{where}: {len(words)} fields, expected {len(SWEEP_HEADER)}")
        n, rs_ohm, source_noise, transistor, model = (number(word, where) for word in words)
        if n != round(n) or n not in CODES:
            raise PlotError(f"{where}: n = {words[0]} is not a segment count from 1 to 15")
        if source_noise not in (0, 1):
            raise PlotError(f"{where}: source_noise = {words[2]} is neither 0 nor 1")
        # a figure in V/rtHz, or a zero from a failed run, falls outside this
        for name, value in (("transistor_nv", transistor), ("model_nv", model)):
            if not 0.01 <= value <= 1000:
                raise PlotError(f"{where}: {name} = {value:g} is not a noise in nV/rtHz")
        rows.append((int(n), rs_ohm, int(source_noise), transistor, model))
    return rows


def noise_curve(rows, rs_ohm=SOURCE_OHM, source_noise=0):
    """(N, transistor noise, model noise) for N = 1 to 15 at one source resistance, each N exactly once."""
    chosen = {}
    for n, resistance, noisy, transistor, model in rows:
        if resistance == rs_ohm and noisy == source_noise:
            if n in chosen:
                raise PlotError(f"the sweep has N = {n} twice at {rs_ohm:g} ohm, source_noise {source_noise}")
            chosen[n] = transistor, model
    missing = [str(n) for n in CODES if n not in chosen]
    if missing:
        raise PlotError(f"the sweep has no row at {rs_ohm:g} ohm, source_noise {source_noise}, for N = {', '.join(missing)}")
    counts = np.array(list(CODES))
    return counts, np.array([chosen[n][0] for n in counts]), np.array([chosen[n][1] for n in counts])


def plot_noise(curve, path):
    counts, transistor, model = curve
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(counts, transistor[0] / np.sqrt(counts), color="0.5", linestyle="--", linewidth=1,
                label="-3 dB per doubling of N, from N = 1")
    axis.loglog(counts, model, color="tab:orange", linewidth=1.5, label="model")
    axis.loglog(counts, transistor, color="tab:blue", linestyle="none", marker="o", markersize=4, label="transistors, extracted core")
    axis.set_xticks([1, 2, 4, 8, 15])
    axis.set_xticks([], minor=True)
    axis.get_xaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.get_yaxis().set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.tick_params(axis="y", which="both", labelsize=8)
    axis.set_xlabel("segments on, N")
    axis.set_ylabel("input-referred noise at 10 MHz (nV/rtHz)")
    axis.set_title(f"Amplifier noise against N, {SOURCE_OHM:g} ohm source a side, source noise excluded", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, path)
    return (f"{path}: transistors {transistor[0]:.3f} nV/rtHz at N = 1 and {transistor[-1]:.3f} at N = 15, "
            f"model {model[0]:.3f} and {model[-1]:.3f}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ENTRY POINT
def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's curves from sign-off runs.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots", help="folder of the signoff sim runs")
    parser.add_argument("--sweep", type=Path, default=ROOT / "build" / "records" / "model_sweep" / "sweep.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args(argv)
    runs, out = arguments.runs, arguments.out

    work = {
        "gain_frequency.png": lambda path: plot_gain(read_gain(runs / "gain" / "spec" / "gain" / "typical"), path),
        "step_error.png": lambda path: plot_steps(read_steps(runs / "steps" / "spec" / "steps", arguments.samples), path),
        "cm_margin.png": lambda path: plot_margins(read_cmloop(runs / "cmloop" / "spec" / "cmloop"), path),
        "noise_n.png": lambda path: plot_noise(noise_curve(read_sweep(arguments.sweep)), path),
    }
    failed = 0
    for name, make in work.items():
        try:
            print(make(out / name).replace(f"{ROOT}/", ""))
        except PlotError as failure:
            print(f"plots: {name} not written: {failure}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
