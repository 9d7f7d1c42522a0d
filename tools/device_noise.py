#!/usr/bin/env python3
"""One-device .noise of the input and output devices at 10 MHz: channel-noise factor and flicker share."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import corners, header  # noqa: E402
from spice import simulate  # noqa: E402

BOLTZMANN = 1.380649e-23
DEVICES = {
    "input": {"model": "nfet_01v8_lvt", "w": 64, "l": 0.5, "nf": 32, "current": 125e-6, "vds": 0.35},
    "output": {"model": "nfet_01v8_lvt", "w": 32, "l": 0.3, "nf": 8, "current": 500e-6, "vds": 1.1},
}
LINE = re.compile(r"^(\w+) = (\S+)$")


def deck(device, corner):
    model = f"sky130_fd_pr__{device['model']}"
    size = f"w={device['w']} l={device['l']} nf={device['nf']}"
    probe = f"@m.xdut.m{model}"
    return f"""* one-device noise
{header(corner)}
* gate bias from a diode replica, decoupled so that only the device under test is seen
iref vdd gr {device['current']}
vdd vdd 0 1.8
xref gr gr 0 0 {model} {size}
rgate gr g 1meg noisy=0
cgate g 0 1u
vin gin 0 dc 0 ac 1
cin gin g 1p
vdrain d1 0 {device['vds']}
rsense dd d1 1 noisy=0
xdut dd g 0 0 {model} {size}
.control
set num_threads=1
op
let id_a = {probe}[id]
let gm_s = {probe}[gm]
echo "id = $&id_a"
echo "gm = $&gm_s"
noise v(dd, d1) vin lin 1 10meg 10meg
let density = onoise_spectrum
echo "density_10meg = $&density"
setplot op1
noise v(dd, d1) vin lin 1 1g 1g
let density = onoise_spectrum
echo "density_1g = $&density"
.endc
.end
"""


def parse(text):
    values = {}
    for line in text.splitlines():
        if match := LINE.match(line.strip()):
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"ngspice printed {match[1]} = {match[2]}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"ngspice printed {match[1]} = {match[2]}")
            values[match[1]] = value
    missing = {"id", "gm", "density_10meg", "density_1g"} - set(values)
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(sorted(missing))}")
    return values


def figures(values, temp_c):
    """Channel-noise factor at 1 GHz, where flicker is gone, and flicker's share of the 10 MHz drain noise."""
    if values["gm"] <= 0 or values["density_10meg"] <= 0:
        raise ValueError("the device does not conduct")
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * values["gm"]
    total = values["density_10meg"] ** 2
    return {
        "gamma": values["density_1g"] ** 2 / thermal,
        "flicker_share": max(0.0, 1 - values["density_1g"] ** 2 / total),
        "vn_nv": values["density_10meg"] / values["gm"] * 1e9,
        "gm_id": values["gm"] / values["id"],
    }


def run(name, corner):
    result, _ = simulate(deck(DEVICES[name], corner), timeout=300)
    if result.returncode:
        raise RuntimeError(f"{name} at {corner['name']}: ngspice failed\n{result.stdout[-2000:]}")
    return figures(parse(result.stdout), corner["temp"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corners to run (default: every corner of the limits)")
    args = parser.parse_args()
    table = corners()
    for name in args.corner or table:
        for device in DEVICES:
            result = run(device, table[name])
            print(f"{name:10s} {device:7s} gm/ID {result['gm_id']:5.1f}  gamma {result['gamma']:.2f}  "
                  f"flicker {100 * result['flicker_share']:4.1f} %  vn {result['vn_nv']:.2f} nV/rtHz")


if __name__ == "__main__":
    main()
