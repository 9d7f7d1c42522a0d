#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import noise  # noqa: E402

KELVIN = 273.15


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.ModelError("not set: " + " ".join(missing))
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"]) + KELVIN
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise blocks.ModelError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]), temperature, vdd


def report(circuit, transistor_density):
    full = noise.input_noise(circuit, 15)
    terms = noise.noise_terms(circuit, 15)
    deviations = noise.step_deviations(circuit)
    lines = [f"noise_error_db = {noise.noise_error_db(full, transistor_density):.4f}",
             f"full_nv = {full * 1e9:.4f}",
             f"transistor_nv = {transistor_density * 1e9:.4f}",
             f"drop_db = {noise.noise_drop_db(circuit):.4f}",
             f"step_error_db = {max(deviations.values()):.4f}",
             f"gate_nv = {math.sqrt(terms['gate resistance']) * 1e9:.4f}"]
    total = sum(terms.values())
    for name, value in sorted(terms.items(), key=lambda item: -item[1]):
        lines.append(f"full gain, {name}: {math.sqrt(value) * 1e9:.3f} nV/rtHz, {100 * value / total:.1f} %")
    segment = circuit.segment
    lines.append(f"segment: G {segment.transconductance * 1e3:.4f} mS, {segment.current * 1e6:.2f} uA a side "
                 f"beyond its load unit, input capacitance {segment.input_capacitance * 1e15:.1f} fF, "
                 f"output resistance {1 / segment.admittance.real / 1e3:.0f} kohm, "
                 f"off capacitance {segment.off_admittance.imag / (2 * math.pi * noise.FREQUENCY) * 1e15:.1f} fF")
    lines.append(f"keepers: {circuit.keepers.current * 1e6:.2f} uA a side")
    starved = blocks.starved_codes(blocks.load_currents(segment, circuit.keepers))
    if starved:
        lines.append(f"codes {', '.join(map(str, starved))}: the load units outrun the tails and keepers, "
                     "so the model takes the trim sources as off and the common mode as held")
    lines.append(f"gate resistance of one input device {circuit.gate.resistance():.3f} ohm "
                 f"({circuit.gate.fingers} fingers of {circuit.gate.width:g} um)")
    for code in range(1, 16):
        load = circuit.loads[code]
        lines.append(f"code {code}: gain {20 * math.log10(abs(noise.gain(circuit, code))):.3f} dB, "
                     f"deviation {deviations[code]:.4f} dB, noise {noise.input_noise(circuit, code) * 1e9:.3f} nV/rtHz, "
                     f"trim source {load.current * 1e6:.1f} uA, {1 / load.admittance.real / 1e3:.2f} kohm, "
                     f"R_L half {load.half_resistance:.2f} ohm")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise and gain-error model against the whole circuit")
    parser.add_argument("--blocks", default=str(blocks.BLOCKS), help="folder of the block schematics")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, temperature, vdd = environment()
        circuit = blocks.characterise(header, folder, temperature, vdd, blocks=args.blocks)
        blocks.save_circuit(circuit, folder / "model.json")
        transistor = blocks.circuit_noise(header, netlist, folder, blocks=args.blocks)
        print(report(circuit, transistor))
    except (blocks.ModelError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
