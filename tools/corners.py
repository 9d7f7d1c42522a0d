"""Model headers for the corners of the locked limits, for decks run outside signoff."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "thovra.limits.toml"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise ValueError(f"{path}: no [[corner]] entries")
    return found


def header(corner, seed=None):
    """The models at a corner; with a seed, with mismatch switched on and that seed."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"{kit}: the kit's combined models are missing")
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        *([] if seed is None else [f".option seed={seed}"]),
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"
