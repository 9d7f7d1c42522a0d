#!/usr/bin/env python3
"""gm/ID, current density, fT, VGS and VDSAT tables from ngspice sweeps, one table a device and corner."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import ROOT, corners, header  # noqa: E402
from spice import simulate  # noqa: E402

DEVICES = {
    "nfet_01v8_lvt": +1,
    "nfet_01v8": +1,
    "pfet_01v8": -1,
}
LENGTHS = [0.15, 0.3, 0.5, 1.0, 2.0]
WIDTH = 4.0
VDS = 0.6
COLUMNS = ["l_um", "vgs", "id_a", "id_per_w", "gm_id", "ft_hz", "gm_gds", "vth", "vdsat"]


def deck(device, length, corner):
    sign = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.x1.m{model}"
    bulk = "0" if sign > 0 else "b"
    return f"""* {device} L={length} at {corner['name']}
{header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
vb b 0 {0 if sign > 0 else 0}
x1 d g 0 {bulk} {model} w={WIDTH} l={length} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}
.save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth] {probe}[vdsat]
.control
set num_threads=1
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata sweep.txt abs({probe}[id]) {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth] {probe}[vdsat]
quit
.endc
.end
"""


def parse(text, length):
    rows = []
    for line in text.strip().splitlines():
        values = [float(word) for word in line.split()]
        if len(values) != 12:
            raise ValueError(f"unexpected sweep line: {line!r}")
        vgs, current, gm, gds, cgg, vth, vdsat = values[0], *values[1::2]
        if current <= 0 or cgg <= 0:
            continue
        rows.append([length, abs(vgs), current, current / WIDTH, gm / current,
                     gm / (2 * math.pi * cgg), gm / gds if gds > 0 else float("inf"), abs(vth), abs(vdsat)])
    if not rows:
        raise ValueError("no conducting point in the sweep")
    return rows


def sweep(device, length, corner):
    result, files = simulate(deck(device, length, corner), ["sweep.txt"])
    if result.returncode or "sweep.txt" not in files:
        raise RuntimeError(f"{device} L={length} at {corner['name']}: ngspice failed\n{result.stdout[-2000:]}")
    return parse(files["sweep.txt"], length)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in corners().values()]

    def table(job):
        device, corner = job
        rows = [row for length in LENGTHS for row in sweep(device, length, corner)]
        path = out / f"{device}.{corner['name']}.csv"
        with open(path, "w") as handle:
            handle.write(",".join(COLUMNS) + "\n")
            for row in rows:
                handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
        return path

    with ThreadPoolExecutor(args.jobs) as pool:
        for path in pool.map(table, jobs):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
