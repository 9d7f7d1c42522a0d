#!/usr/bin/env python3
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import corners  # noqa: E402
import noise  # noqa: E402

SEGMENTS = range(1, noise.SEGMENTS + 1)
SPREAD_FILE = "segments.csv"


# SHORT MISMATCH RUN
def spread_deck(header, blocks_folder):
    """Fifteen segments side by side, each with its own held drains, so that one mismatch sample
    gives fifteen draws of the segment transconductance."""
    lines = blocks.preamble("fifteen segments, each on its own senses", header, blocks_folder, ["segment.spice"])
    lines += ["vg g 0 {vdd}", "ehold hold 0 vcmref 0 1"]
    for segment in SEGMENTS:
        lines += [f"xs{segment} inp inn xp{segment} xn{segment} g vbn vcas vcr vgl vdd 0 segment",
                  f"vdp{segment} xpd{segment} hold dc 0", f"vdn{segment} xnd{segment} hold dc 0",
                  f"rsp{segment} xp{segment} xpd{segment} 1 noisy=0", f"rsn{segment} xn{segment} xnd{segment} 1 noisy=0"]
    lines += [".control", "set num_threads=1", f"ac {blocks.SPOT}"]
    lines += [f"let g{segment} = mag(v(xp{segment}) - v(xn{segment}))" for segment in SEGMENTS]
    lines += ["print " + " ".join(f"g{segment}" for segment in SEGMENTS) + " > spread_ac.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, header, blocks_folder):
    folder.mkdir(parents=True, exist_ok=True)
    blocks.write_start_up(folder)
    blocks.run(spread_deck(header, blocks_folder), "spread", folder)
    values = blocks.read_values(folder / "spread_ac.txt", [f"g{segment}" for segment in SEGMENTS])
    transconductances = [values[f"g{segment}"] for segment in SEGMENTS]
    with open(folder / SPREAD_FILE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["segment", "transconductance_ms"])
        for segment, value in zip(SEGMENTS, transconductances):
            writer.writerow([segment, f"{value * 1e3:.7f}"])
    return 100 * np.std(transconductances, ddof=1) / np.mean(transconductances)


def measure_samples(out, samples, jobs, blocks_folder, corner="typical"):
    """Runs the fifteen-segment deck once a seed, 1 to samples, with mismatch on."""
    settings = corners.corners()[corner]

    def sample(seed):
        folder = Path(out) / f"sample_{seed:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(corners.header(settings, seed=seed))
        return seed, measure(folder, folder / "header.spice", blocks_folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(sample, range(1, samples + 1)))


# MODEL DRAWS
def read_spread(path):
    """One sample's fifteen segment transconductances, S, by segment number."""
    path = Path(path)
    if not path.is_file():
        raise blocks.ModelError(f"{path}: missing")
    try:
        with open(path, newline="") as handle:
            found = {int(row["segment"]): float(row["transconductance_ms"]) * 1e-3 for row in csv.DictReader(handle)}
    except (KeyError, TypeError, ValueError):
        raise blocks.ModelError(f"{path}: not a segment table") from None
    if sorted(found) != list(SEGMENTS) or not all(value > 0 for value in found.values()):
        raise blocks.ModelError(f"{path}: needs a positive transconductance for each of the fifteen segments")
    return found


def relative_spread(samples):
    """Each segment's deviation from its own sample's mean, pooled over the samples."""
    deviations = []
    for sample in samples:
        mean = np.mean(list(sample.values()))
        deviations += [value / mean - 1 for value in sample.values()]
    return np.array(deviations)


def draws(circuit, sigma, count, seed):
    """Step error of each draw, with every segment's transconductance drawn around the nominal."""
    generator = np.random.default_rng(seed)
    nominal = circuit.segment.transconductance
    errors = []
    for _ in range(count):
        scale = 1 + sigma * generator.standard_normal(len(SEGMENTS))
        errors.append(noise.step_error_db(circuit, dict(zip(SEGMENTS, nominal * scale))))
    return np.array(errors)


def distribution(errors, limits=(0.25, 0.5)):
    lines = [f"draws {len(errors)}: median {np.median(errors):.4f} dB, 95th percentile {np.percentile(errors, 95):.4f} dB, "
             f"99th percentile {np.percentile(errors, 99):.4f} dB, largest {errors.max():.4f} dB"]
    lines += [f"over {limit} dB: {np.count_nonzero(errors > limit)} of {len(errors)}" for limit in limits]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="segment spread and the model's step-error distribution")
    parser.add_argument("--measure", type=int, metavar="SAMPLES", help="run the fifteen-segment deck at these many seeds")
    parser.add_argument("--out", help="folder for the measured samples")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--model", help="model.json that the model bench saved at the same corner")
    parser.add_argument("--spread", help="folder holding each mismatch sample's segments.csv")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--blocks", default=str(blocks.BLOCKS))
    args = parser.parse_args(argv)
    try:
        if args.measure:
            if not args.out:
                raise blocks.ModelError("--measure needs --out")
            for seed, spread in sorted(measure_samples(args.out, args.measure, args.jobs, args.blocks).items()):
                print(f"sample {seed}: spread of the fifteen segments {spread:.3f} %")
            return 0
        if not (args.model and args.spread):
            raise blocks.ModelError("give --measure and --out, or --model and --spread")
        circuit = blocks.load_circuit(args.model)
        files = sorted(Path(args.spread).glob(f"sample_*/{SPREAD_FILE}"))
        if len(files) < 2:
            raise blocks.ModelError(f"{args.spread}: fewer than two mismatch samples")
        samples = [read_spread(path) for path in files]
        spread = relative_spread(samples)
        sigma = float(np.std(spread, ddof=1))
        measured = np.array([noise.step_error_db(circuit, sample) for sample in samples])
        print(f"segment spread {100 * sigma:.3f} % (one sigma) from {len(spread)} segments in {len(samples)} samples")
        print(f"model with the measured samples' own segments: {len(measured)} samples, "
              f"median {np.median(measured):.4f} dB, largest {measured.max():.4f} dB")
        print(f"systematic step error {noise.step_error_db(circuit):.4f} dB")
        print(distribution(draws(circuit, sigma, args.draws, args.seed)))
    except (blocks.ModelError, ValueError) as failure:
        print(f"mismatch: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
