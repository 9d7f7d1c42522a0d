#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import blocks  # noqa: E402
import noise  # noqa: E402

RESISTANCES = (0, 50, 100, 200, 500)  # ohm a side
CODES = range(1, 16)
COLUMNS = ["n", "rs_ohm", "source_noise", "transistor_nv", "model_nv"]

# ngspice takes no zero resistor, so the zero-ohm source is 1 mohm.
SHORT = 1e-3


def cases():
    """Source resistance and whether its noise counts: every resistance with its noise, and
    the 50 ohm source without, as the noise row reads it."""
    return [(resistance, True) for resistance in RESISTANCES] + [(50, False)]


def file_name(resistance, source_noise, code):
    return f"sweep_rs{resistance}_{'noisy' if source_noise else 'quiet'}_code{code:02d}.txt"


def sweep_deck(header, netlist, blocks_folder, vdd, resistance, source_noise):
    lines = blocks.circuit_preamble("whole circuit against N and source resistance", header, netlist,
                                    blocks_folder, source_noise)
    lines += [f"alter @rsp[resistance] = {resistance or SHORT:g}", f"alter @rsn[resistance] = {resistance or SHORT:g}"]
    for code in CODES:
        lines += [f"alter vg{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"noise v(outp, outn) vin {blocks.SPOT}",
                  f"print inoise_spectrum > {file_name(resistance, source_noise, code)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_noise(folder, resistance, source_noise):
    return {code: blocks.read_values(Path(folder) / file_name(resistance, source_noise, code),
                                     ["inoise_spectrum"])["inoise_spectrum"] for code in CODES}


def rows(circuit, measured):
    table = []
    for (resistance, source_noise), densities in measured.items():
        for code in CODES:
            model = noise.input_noise(circuit, code, resistance, source_noise)
            table.append({"n": code, "rs_ohm": resistance, "source_noise": int(source_noise),
                          "transistor_nv": densities[code] * 1e9, "model_nv": model * 1e9})
    return table


def summary(table):
    errors = [abs(20 * math.log10(row["model_nv"] / row["transistor_nv"])) for row in table]
    worst = table[errors.index(max(errors))]
    lines = [f"sweep_error_db = {max(errors):.4f}",
             f"largest difference at N = {worst['n']}, {worst['rs_ohm']} ohm a side, "
             f"source noise {'counted' if worst['source_noise'] else 'left out'}"]
    for resistance, source_noise in cases():
        chosen = {row["n"]: row for row in table if row["rs_ohm"] == resistance and row["source_noise"] == int(source_noise)}
        gains = []
        for low, high in ((1, 2), (2, 4), (4, 8)):
            transistor = 20 * math.log10(chosen[low]["transistor_nv"] / chosen[high]["transistor_nv"])
            model = 20 * math.log10(chosen[low]["model_nv"] / chosen[high]["model_nv"])
            gains.append(f"{low} to {high}: {transistor:.2f} dB ({model:.2f} model)")
        label = f"{resistance} ohm a side, source noise {'counted' if source_noise else 'left out'}"
        lines.append(f"{label}: N = 1 {chosen[1]['transistor_nv']:.3f} nV/rtHz, N = 15 "
                     f"{chosen[15]['transistor_nv']:.3f} nV/rtHz; doubling " + ", ".join(gains))
    return "\n".join(lines)


def write_csv(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in table:
            writer.writerow({key: (f"{value:.5f}" if isinstance(value, float) else value) for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against the transistors over N and source resistance")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--blocks", default=str(blocks.BLOCKS))
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, temperature, vdd = bench.environment()
        circuit = blocks.characterise(header, folder, temperature, vdd, blocks=args.blocks)
        blocks.save_circuit(circuit, folder / "model.json")

        def simulate(case):
            resistance, source_noise = case
            name = f"sweep_rs{resistance}_{'noisy' if source_noise else 'quiet'}"
            blocks.run(sweep_deck(header, netlist, args.blocks, vdd, resistance, source_noise), name, folder)
            return case, transistor_noise(folder, resistance, source_noise)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            measured = dict(pool.map(simulate, cases()))
        table = rows(circuit, measured)
        write_csv(table, folder / "sweep.csv")
        print(summary(table))
    except (blocks.ModelError, ValueError) as failure:
        print(f"sweep: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
