import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import headroom  # noqa: E402
import spice  # noqa: E402
from noise import (FREQUENCY, Circuit, Gate, Keepers, Load, OutputStage,  # noqa: E402
                   Segment, segments_on)

BLOCKS = ROOT / "ip"
BENCHES = ROOT / "benches"
INPUT_CM = 0.9
TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

# The layout contacts every input finger at its top end only.
CONTACTED_ENDS = 1

# DEVICE GROUPS
LOAD_UNITS = ("xm8", "xm9", "xr1", "xr2", "xm10", "xm11", "xm12", "xm13")  # in the segment
TRIM_SOURCES = ("xm1", "xm2", "xr3", "xr4")  # in the load, with the Miller resistors


class ModelError(Exception):
    pass


# RESULT FILES
def read_values(path, names=()):
    """The name = value lines that ngspice's print writes, complex as re,im.

    Every line must parse and every value be finite, and each of names must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+?)(?:,(\S+))?\s*", line)
        if not match:
            raise ModelError(f"{path}, line {number}: not a value: {line.strip()[:60]}")
        name, real, imaginary = match.groups()
        try:
            value = float(real) if imaginary is None else complex(float(real), float(imaginary))
        except ValueError:
            raise ModelError(f"{path}, line {number}: not numeric: {line.strip()[:60]}") from None
        if not (math.isfinite(abs(value))):
            raise ModelError(f"{path}, line {number}: {name} is not finite")
        values[name.lower()] = value
    if not values:
        raise ModelError(f"{path}: empty")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


def device_noise(values):
    """Each device's noise in the deck's output, by hierarchical path: (total, flicker) in the
    output's units squared per hertz, summed over the elements inside the kit's device."""
    elements = {}
    for name, value in values.items():
        match = re.fullmatch(r"onoise[._]([mr])\.(.+)", name)
        if not match:
            continue
        parts = match.group(2).split(".")
        depth = 0
        while depth < len(parts) and parts[depth].startswith("x"):
            depth += 1
        inner = parts[depth:]
        if depth == 0 or not inner or len(inner) > 2:
            raise ModelError(f"unexpected noise source name {name}")
        if len(inner) == 2:
            element, part = inner
        elif match.group(1) == "r":
            element, _, part = inner[0].partition("_")
        else:
            element, part = inner[0], ""
        key = (".".join(parts[:depth]), element)
        total, flicker = elements.get(key, (None, 0.0))
        if not part:
            total = value ** 2
        elif part == "1overf":
            flicker = value ** 2
        elements[key] = (total, flicker)
    devices = {}
    for (path, element), (total, flicker) in elements.items():
        if total is None:
            raise ModelError(f"no total noise for {path} {element}")
        before = devices.get(path, (0.0, 0.0))
        devices[path] = (before[0] + total, before[1] + flicker)
    return devices


def pick(devices, paths):
    """Sum of total and of flicker noise over the named devices, each of which must be there."""
    missing = [path for path in paths if path not in devices]
    if missing:
        raise ModelError(f"no noise from {', '.join(missing)}")
    return sum(devices[p][0] for p in paths), sum(devices[p][1] for p in paths)


def under(devices, prefix, leaving=()):
    return [path for path in devices if path.startswith(prefix + ".") and path not in leaving]


# KIT AND GEOMETRY
def kit_resistances(pdk_root=None):
    """Poly sheet resistance and poly contact resistance from the kit's extraction rules, ohm."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    tech = root / TECH
    if not tech.is_file():
        raise ModelError(f"{tech}: the kit's extraction rules are missing")
    sheet = contact = None
    for line in tech.read_text(errors="replace").splitlines():
        words = line.split()
        if sheet is None and words[:2] == ["resist", "(allpolynonres)/active"]:
            sheet = float(words[2]) / 1000
        if contact is None and words[:2] == ["contact", "pc,xpc"]:
            contact = float(words[2]) / 1000
    if sheet is None or contact is None:
        raise ModelError(f"{tech}: no poly sheet or poly contact resistance")
    return sheet, contact


def input_gate(blocks=BLOCKS, pdk_root=None):
    cells = headroom.parse_cells(headroom.expand_includes(Path(blocks) / "segment.spice"))
    if "segment" not in cells:
        raise ModelError(f"{blocks}: no subckt segment")
    devices = {instance.name: instance for instance in cells["segment"].instances}
    if "xm1" not in devices:
        raise ModelError("segment: no input device xm1")
    params = devices["xm1"].params
    try:
        width, length, fingers = float(params["w"]), float(params["l"]), int(params.get("nf", 1))
    except (KeyError, ValueError):
        raise ModelError(f"segment xm1: no usable w, l and nf in {params}") from None
    sheet, contact = kit_resistances(pdk_root)
    return Gate(sheet, contact, width / fingers, length, fingers, CONTACTED_ENDS)


# DECKS
def preamble(title, header, blocks, includes):
    lines = [f"* model: {title}", f".include {Path(header).resolve()}"]
    lines += [f".include {(Path(blocks) / name).resolve()}" for name in ("bias.spice",) + tuple(includes)]
    lines += [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        f"vcm cm 0 {INPUT_CM}",
        "vin vin 0 dc 0 ac 1",
        "eip inp cm vin 0 0.5",
        "ein inn cm vin 0 -0.5",
        "xbias iref inp inn vbn vbk vbo vcas vcmref vcr vgl vdd 0 bias",
    ]
    return lines


# xp and xn held at vcmref, where the common-mode loop puts them, through 1 ohm senses, so
# that the noise voltage across the senses reads the output current in A/rtHz.
HELD = [
    "ehold hold 0 vcmref 0 1",
    "vdp xpd hold dc 0 ac 0",
    "vdn xnd hold dc 0 ac 0",
    "rsp xp xpd 1 noisy=0",
    "rsn xn xnd 1 noisy=0",
]

DIFFERENTIAL_DRIVE = [
    "alter vin ac = 0",
    "alter @vdp[acmag] = 0.5",
    "alter @vdn[acmag] = 0.5",
    "alter @vdn[acphase] = 180",
]

COMMON_DRIVE = ["alter @vdn[acphase] = 0"]

SPOT = f"lin 1 {FREQUENCY:g} {FREQUENCY:g}"


def segment_deck(header, blocks):
    lines = preamble("one segment, on and off", header, blocks, ["segment.spice"])
    lines += ["vg g 0 {vdd}", "xseg inp inn xp xn g vbn vcas vcr vgl vdd 0 segment"] + HELD
    lines += [".control", "set num_threads=1", "op", "print i(vdp) i(vdn) > segment_op.txt",
              f"ac {SPOT}", "let transconductance = v(xp) - v(xn)",
              "print transconductance i(eip) i(ein) > segment_ac.txt"]
    lines += DIFFERENTIAL_DRIVE + [f"ac {SPOT}", "print i(vdp) i(vdn) > segment_admittance.txt"]
    lines += ["alter vin ac = 1", "alter @vdp[acmag] = 0", "alter @vdn[acmag] = 0",
              f"noise v(xp, xn) vin {SPOT} 1", "print all > segment_noise.txt"]

    # same segment, off
    lines += ["destroy all", "alter vg dc = 0"] + DIFFERENTIAL_DRIVE
    lines += ["op", f"ac {SPOT}", "print i(vdp) i(vdn) > segment_off_admittance.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def keepers_deck(header, blocks):
    lines = preamble("transconductor in mute, the keepers", header, blocks, ["transconductor.spice"])
    lines += ["xgm inp inn xp xn 0 0 0 0 vbn vbk vcas vcr vgl vdd 0 transconductor"] + HELD
    lines += [".control", "set num_threads=1", "op", "print i(vdp) i(vdn) > keepers_op.txt"]
    lines += DIFFERENTIAL_DRIVE + [f"ac {SPOT}", "print i(vdp) i(vdn) > keepers_admittance.txt"]
    lines += ["alter @vdn[acmag] = 0", f"noise v(xp, xn) vdp {SPOT} 1", "print all > keepers_noise.txt",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_sweep_deck(header, blocks, vdd):
    lines = preamble("load, current against vgp", header, blocks, ["load.spice"])
    lines += ["vgp vgp 0 dc 0", "xload xp xn tap vgp vdd 0 load"] + HELD
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vgp 0 {vdd:.4f} 0.005", "wrdata load_sweep.txt i(vdp)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(header, blocks, gate_volts):
    lines = preamble("load at each code's current", header, blocks, ["load.spice"])
    lines += ["vgp vgp 0 dc 0", "xload xp xn tap vgp vdd 0 load"] + HELD
    lines += [".control", "set num_threads=1"]
    for code, volts in sorted(gate_volts.items()):
        lines += [f"alter vgp dc = {volts:.6f}", "alter vin ac = 1", "alter @vdp[acmag] = 0",
                  "alter @vdn[acmag] = 0", "alter @vdn[acphase] = 0",
                  "op", f"print i(vdp) i(vdn) > load_op_{code:02d}.txt"]
        lines += DIFFERENTIAL_DRIVE + [f"ac {SPOT}", f"print i(vdp) i(vdn) > load_differential_{code:02d}.txt"]
        lines += COMMON_DRIVE + [f"ac {SPOT}", f"print i(vdp) i(vdn) > load_common_{code:02d}.txt"]
        lines += ["alter @vdn[acmag] = 0", f"noise v(xp, xn) vdp {SPOT} 1",
                  f"print all > load_noise_{code:02d}.txt", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_deck(header, blocks):
    lines = preamble("output stage into the limiting-amplifier stand-in", header, blocks, ["output_stage.spice"])
    lines += [
        f".include {(BENCHES / 'limiting_amp.spice').resolve()}",
        "ehold hold 0 vcmref 0 1",
        "exp xp hold vin 0 0.5",
        "exn xn hold vin 0 -0.5",
        "xout xp xn outp outn vbo vdd 0 output_stage",
        "vla vla 0 {vdd}",
        "xla outp outn vla 0 limiting_amp",
        ".control", "set num_threads=1", f"ac {SPOT}",
        "let output_gain = v(outp) - v(outn)",
        "print output_gain i(exp) i(exn) > output_ac.txt",
        f"noise v(outp, outn) vin {SPOT} 1", "print all > output_noise.txt",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def circuit_preamble(title, header, netlist, blocks, source_noise=False):
    """The whole circuit, set up as the noise bench sets it up, up to its control block."""
    return [f"* model: {title}", f".include {Path(header).resolve()}",
            headroom.circuit_text(blocks, netlist), f".include {(BENCHES / 'limiting_amp.spice').resolve()}",
            f".param vcm={INPUT_CM}", f".param source_noise={int(source_noise)}",
            f".include {(BENCHES / 'ac_setup.spice').resolve()}", ".control", "set num_threads=1"]


def circuit_deck(header, netlist, blocks):
    lines = circuit_preamble("whole circuit, full-gain noise", header, netlist, blocks) + ["let supply = @vdd[dc]"]
    lines += [f"alter vg{bit} dc = supply" for bit in range(4)]
    lines += [f"noise v(outp, outn) vin {SPOT}", "print inoise_spectrum > circuit_noise.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def run(deck, name, folder):
    path = (Path(folder) / f"{name}.sp").resolve()
    # Results of an earlier run in the same folder must not stand in for this one's.
    for result in re.findall(r"(?:>|wrdata)\s+(\S+)", deck):
        (path.parent / result).unlink(missing_ok=True)
    path.write_text(deck)
    try:
        spice.run(path, Path(folder) / f"{name}.log")
    except spice.SpiceError as failure:
        raise ModelError(str(failure)) from None


def write_start_up(folder):
    (Path(folder) / ".spiceinit").write_text(spice.START_UP)


# FITTING
def admittance(values, drive=0.5):
    """One side's admittance from the currents that the held sources deliver."""
    return -values["i(vdp)"] / drive


def fit_segment(folder):
    folder = Path(folder)
    operating = read_values(folder / "segment_op.txt", ["i(vdp)", "i(vdn)"])
    small = read_values(folder / "segment_ac.txt", ["transconductance", "i(eip)"])
    output = read_values(folder / "segment_admittance.txt", ["i(vdp)"])
    off = read_values(folder / "segment_off_admittance.txt", ["i(vdp)"])
    devices = device_noise(read_values(folder / "segment_noise.txt"))
    pair = ["xseg.xm1", "xseg.xm2"]
    total, flicker = pick(devices, pair)
    units, _ = pick(devices, [f"xseg.{name}" for name in LOAD_UNITS])
    rest, _ = pick(devices, under(devices, "xseg", leaving=pair + [f"xseg.{name}" for name in LOAD_UNITS]))
    omega = 2 * math.pi * FREQUENCY
    return Segment(transconductance=abs(small["transconductance"]), thermal=total - flicker, flicker=flicker,
                   rest=rest, units=units, admittance=complex(admittance(output)),
                   off_admittance=complex(admittance(off)),
                   input_capacitance=-complex(small["i(eip)"]).imag / (omega * 0.5),
                   current=-operating["i(vdp)"])


def fit_keepers(folder):
    folder = Path(folder)
    operating = read_values(folder / "keepers_op.txt", ["i(vdp)"])
    output = read_values(folder / "keepers_admittance.txt", ["i(vdp)"])
    devices = device_noise(read_values(folder / "keepers_noise.txt"))
    noise, _ = pick(devices, ["xgm.xm1", "xgm.xm2", "xgm.xm3", "xgm.xm4"])
    return Keepers(admittance=complex(admittance(output)), noise=noise, current=abs(operating["i(vdp)"]))


LEAKAGE_FLOOR = 1e-9  # A


def gate_volts_for(sweep_path, currents):
    """vgp that sets each code's source current, from the swept current of one source."""
    try:
        table = spice.read_wrdata(sweep_path, ["v-sweep", "i(vdp)"], min_rows=20)
    except spice.SpiceError as failure:
        raise ModelError(str(failure)) from None
    gate, current = table[:, 0], np.abs(table[:, 1])
    # Once the source is off, its leakage wobbles by a few femtoamperes from point to point.
    live = np.maximum(current[:-1], current[1:]) > LEAKAGE_FLOOR
    if np.any((np.diff(current) > 0) & live):
        raise ModelError(f"{sweep_path}: the source current does not fall as vgp rises")
    volts = {}
    for code, target in currents.items():
        if not current[-1] <= target <= current[0]:
            raise ModelError(f"{sweep_path}: {target * 1e6:.1f} uA for code {code} is out of the swept range")
        volts[code] = float(np.interp(target, current[::-1], gate[::-1]))
    return volts


def fit_loads(folder, codes):
    folder = Path(folder)
    loads = {}
    for code in codes:
        operating = read_values(folder / f"load_op_{code:02d}.txt", ["i(vdp)"])
        differential = admittance(read_values(folder / f"load_differential_{code:02d}.txt", ["i(vdp)"]))
        common = admittance(read_values(folder / f"load_common_{code:02d}.txt", ["i(vdp)"]))
        devices = device_noise(read_values(folder / f"load_noise_{code:02d}.txt"))
        sources, _ = pick(devices, [f"xload.{name}" for name in TRIM_SOURCES])
        conductance = (differential - common).real
        if conductance <= 0:
            raise ModelError(f"code {code}: R_L reads no conductance")
        loads[code] = Load(current=abs(operating["i(vdp)"]), admittance=complex(common),
                           half_resistance=1 / conductance, sources=sources)
    return loads


def fit_output(folder):
    folder = Path(folder)
    small = read_values(folder / "output_ac.txt", ["output_gain", "i(exp)"])
    noise = read_values(folder / "output_noise.txt", ["inoise_spectrum"])
    return OutputStage(gain=complex(small["output_gain"]), noise=noise["inoise_spectrum"] ** 2,
                       admittance=-complex(small["i(exp)"]) / 0.5)


def load_currents(segment, keepers):
    """Each code's current in one trim source: the keeper, and what each segment that is on
    sinks beyond its own load unit."""
    return {code: len(segments_on(code)) * segment.current + keepers.current for code in range(16)}


def starved_codes(currents):
    """Codes at which the load units outrun the tails and keepers, so no trim current holds
    the common mode at vcmref."""
    return sorted(code for code, current in currents.items() if current <= 0)


def characterise(header, folder, temperature, vdd, blocks=BLOCKS, pdk_root=None):
    """Runs the block decks in folder and gives the model's circuit."""
    folder = Path(folder)
    write_start_up(folder)
    run(segment_deck(header, blocks), "segment", folder)
    run(keepers_deck(header, blocks), "keepers", folder)
    run(output_deck(header, blocks), "output", folder)
    segment = fit_segment(folder)
    keepers = fit_keepers(folder)
    output = fit_output(folder)
    run(load_sweep_deck(header, blocks, vdd), "load_sweep", folder)
    currents = load_currents(segment, keepers)
    starved = starved_codes(currents)

    # A starved code is fitted with its trim source off (vgp at vdd), which is the nearest the
    # load can come. The model then still gives a figure, and model_agreement judges it.
    volts = gate_volts_for(folder / "load_sweep.txt", {code: current for code, current in currents.items()
                                                      if code not in starved})
    volts.update({code: vdd for code in starved})
    run(load_deck(header, blocks, volts), "load", folder)
    loads = fit_loads(folder, volts)
    for code, load in loads.items():
        if code not in starved and abs(load.current / currents[code] - 1) > 0.01:
            raise ModelError(f"code {code}: the trim source carries {load.current * 1e6:.1f} uA, not the code's current")
    return Circuit(temperature=temperature, segment=segment, loads=loads, keepers=keepers, output=output,
                   gate=input_gate(blocks, pdk_root))


def circuit_noise(header, netlist, folder, blocks=BLOCKS):
    """The whole circuit's full-gain input noise, V/rtHz."""
    run(circuit_deck(header, netlist, blocks), "circuit", folder)
    return read_values(Path(folder) / "circuit_noise.txt", ["inoise_spectrum"])["inoise_spectrum"]



# SAVED PARAMETERS
def _plain(value):
    if isinstance(value, complex):
        return {"re": value.real, "im": value.imag}
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if hasattr(value, "__dataclass_fields__"):
        return {name: _plain(getattr(value, name)) for name in value.__dataclass_fields__}
    return value


def save_circuit(circuit, path):
    Path(path).write_text(json.dumps(_plain(circuit), indent=1) + "\n")


def load_circuit(path):
    """The fitted circuit that the model bench saved, so that records can reuse one corner's fit."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        table = json.loads(path.read_text())

        def number(value):
            return complex(value["re"], value["im"]) if isinstance(value, dict) else float(value)

        def build(kind, fields):
            return kind(**{name: (int(value) if name in ("fingers", "contacted_ends") else number(value))
                           for name, value in fields.items()})

        loads = {int(code): build(Load, fields) for code, fields in table["loads"].items()}
        if sorted(loads) != list(range(16)):
            raise ModelError(f"{path}: loads for codes {sorted(loads)}")
        return Circuit(temperature=float(table["temperature"]), segment=build(Segment, table["segment"]), loads=loads,
                       keepers=build(Keepers, table["keepers"]), output=build(OutputStage, table["output"]),
                       gate=build(Gate, table["gate"]))
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as failure:
        raise ModelError(f"{path}: not a saved circuit ({failure})") from None
