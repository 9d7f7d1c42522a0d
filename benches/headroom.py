#!/usr/bin/env python3
import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice  # noqa: E402

BLOCKS = ROOT / "ip"
STAND_IN = ROOT / "benches" / "limiting_amp.spice"
TOP = "thovra"
DUT = "xdut"
PINS = ("g0", "g1", "g2", "g3")
CODES = tuple(range(16))
INPUT_CM = 0.9
IREF = 50e-6
GROUND = "0"

# LOCKED FIGURE: TAILS AND STEERING DEVICES
ROLES = {("segment", "xm3"): "tail", ("output_stage", "xm3"): "tail", ("cmfb", "xm3"): "tail",
         ("segment", "xm4"): "on", ("segment", "xm5"): "on",
         ("segment", "xm6"): "off", ("segment", "xm7"): "off",
         ("transconductor", "xm2"): "keeper", ("transconductor", "xm4"): "keeper",
         ("cmfb", "xm9"): "cmfb"}
LOCKED_ROLES = ("tail", "on", "off", "keeper")
ROLE_COUNTS = {"tail": 17, "on": 30, "off": 30, "keeper": 2, "cmfb": 1}

# DEVICES THAT NEED NOT BE SATURATED
# Every other transistor counts in the signal-path figure.
EXEMPT = {("bias", "xm11"): "start-up clamp, off in operation",
          ("steer_driver", "xm1"): "pin inverter, a switch",
          ("steer_driver", "xm2"): "pin inverter, a switch",
          ("steer_driver", "xm3"): "pull-down pair, a switch",
          ("steer_driver", "xm4"): "pull-down pair, a switch",
          ("steer_driver", "xm6"): "pull-up switch",
          ("steer_driver", "xm7"): "pull-up switch",
          ("steer_driver", "xm8"): "limiter, in triode at zero current once the on gate reaches vcas",
          ("steer_driver", "xm9"): "limiter, in triode at zero current once the on gate reaches vcas",
          ("steer_driver", "xm12"): "off-level clamp, at zero volts on the on side",
          ("steer_driver", "xm13"): "off-level clamp, at zero volts on the on side"}

# TAIL CURRENT TARGETS AT THE NOMINAL IREF, AMPERES
TARGETS = {("segment", "xm3"): 250e-6, ("cmfb", "xm3"): 12.5e-6, ("output_stage", "xm3"): 1e-3,
           ("transconductor", "xm2"): 150e-6, ("transconductor", "xm4"): 150e-6}

# BENCH NETS ON THE THOVRA PINS
DUT_CONNECTIONS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
                   "g0": "g0", "g1": "g1", "g2": "g2", "g3": "g3",
                   "iref": "iref", "vdd": "vdd", "vss": GROUND}


class HeadroomError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    target: str
    params: dict


@dataclass
class Cell:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str          # hierarchical instance name, xdut.xcore.xgm.xs1.xm3
    role: str          # tail, keeper, on, off, cmfb, or signal for any other judged device
    model: str
    params: dict
    terminals: dict    # d g s b to bench-level net names
    enable: str = ""   # bench-level net of the segment's enable pin
    target: float = 0.0  # tail current target in amperes, zero where none


@dataclass
class Point:
    device: Device
    code: int
    vds: float
    vgs: float
    vbs: float
    vdsat: float = 0.0
    current: float = 0.0
    probed: float = 0.0

    @property
    def sign(self):
        return -1.0 if "pfet" in self.device.model else 1.0

    @property
    def margin(self):
        return self.sign * self.vds - abs(self.vdsat)

    @property
    def error_pct(self):
        return 100 * (abs(self.current) / self.device.target - 1)


# NETLIST PARSING
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def expand_includes(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    if not path.is_file():
        raise HeadroomError(f"{path}: netlist not found")
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            out.append(expand_includes(path.parent / match.group(1), seen))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def parse_cells(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Cell(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w])
            cells[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [w.lower() for w in words if "=" not in w]
            params = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            current.instances.append(Instance(plain[0], plain[1:-1], plain[-1], params))
    return cells


def load_schematic(blocks=BLOCKS, overrides=()):
    cells = parse_cells(expand_includes(Path(blocks) / f"{TOP}.spice"))
    for path in overrides:
        cells.update(parse_cells(expand_includes(path)))
    if TOP not in cells:
        raise HeadroomError(f"{blocks}: no subckt {TOP}")
    return cells


# DEVICE SET
def walk(cells, cell_name, path, nets):
    """Yield (path, cell, instance, bench-level nets of the instance's nodes) below one cell."""
    cell = cells[cell_name]
    for inst in cell.instances:
        mapped = [nets.get(node, f"{path}.{node}") for node in inst.nodes]
        yield path, cell, inst, mapped
        if inst.target in cells:
            child = cells[inst.target]
            if len(child.ports) != len(mapped):
                raise HeadroomError(f"{path}.{inst.name}: {len(mapped)} nodes for the "
                                    f"{len(child.ports)} ports of {inst.target}")
            yield from walk(cells, inst.target, f"{path}.{inst.name}",
                            dict(zip(child.ports, mapped)))


def select_devices(cells):
    top = cells[TOP]
    nets = {port: DUT_CONNECTIONS[port] for port in top.ports}
    devices = []
    enables = {}
    seen = set()
    for path, cell, inst, mapped in walk(cells, TOP, DUT, nets):
        if inst.target == "segment":
            ports = dict(zip(cells["segment"].ports, mapped))
            enables[f"{path}.{inst.name}"] = ports["g"]
        if inst.target in cells or "fet" not in inst.target:
            continue
        if len(mapped) != 4:
            raise HeadroomError(f"{path}.{inst.name}: a transistor needs four nodes")
        key = (cell.name, inst.name)
        seen.add(key)
        if key in EXEMPT:
            continue
        devices.append(Device(f"{path}.{inst.name}", ROLES.get(key, "signal"), inst.target, dict(inst.params),
                              dict(zip("dgsb", mapped)), enables.get(path, ""), TARGETS.get(key, 0.0)))
    counts = {role: sum(d.role == role for d in devices) for role in ROLE_COUNTS}
    if counts != ROLE_COUNTS:
        raise HeadroomError(f"unexpected device set in the schematic: {counts}")
    missing = sorted(set(EXEMPT) - seen) + sorted(set(TARGETS) - seen)
    if missing:
        raise HeadroomError("no such devices in the schematic: " + ", ".join(f"{c} {i}" for c, i in missing))
    return devices


def conducting(device, volts, vdd):
    if device.role in ("on", "off"):
        enabled = lookup(volts, device.enable) > vdd / 2
        return enabled == (device.role == "on")
    return True


# NODE NAMES
def candidates(net):
    """Hierarchical name first, then every way of flattening a level into its parent."""
    parts = net.split(".")
    names = []
    for mask in range(2 ** (len(parts) - 1)):
        name = parts[0]
        for index, part in enumerate(parts[1:]):
            name += ("_" if mask >> index & 1 else ".") + part
        names.append(name)
    return names


def lookup(volts, net):
    if net == GROUND:
        return 0.0
    for name in candidates(net):
        if name in volts:
            return volts[name]
    raise HeadroomError(f"net {net} not found in the operating point")


# SIMULATOR
def run_ngspice(deck_path, log_path):
    try:
        return spice.run(deck_path, log_path)
    except spice.SpiceError as failure:
        raise HeadroomError(str(failure)) from None


def read_raw(path):
    """Names and values of the one-point ascii raw file that ngspice writes after op."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path}: simulator output missing")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Plotname") != "Operating Point":
        raise HeadroomError(f"{path}: not an operating point ({header.get('Plotname', 'no plot name')})")
    try:
        count = int(header["No. Variables"])
        names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
        if lines[index + 1 + count] != "Values:":
            raise ValueError("no Values section")
        words = " ".join(lines[index + 2 + count:]).split()
        values = [float(word) for word in words[1:]]
    except (KeyError, IndexError, ValueError) as failure:
        raise HeadroomError(f"{path}: unreadable raw file ({failure})") from None
    if words[:1] != ["0"] or len(values) != count:
        raise HeadroomError(f"{path}: {len(values)} values for {count} variables")
    table = {}
    for name, value in zip(names, values):
        # ngspice files device currents as i(@m...[id]), and a node voltage as v(node)
        if (name.startswith("v(") or name.startswith("i(@")) and name.endswith(")"):
            name = name[2:-1]
        table[name] = value
    return table


def header_vdd(header_path):
    text = Path(header_path).read_text()
    match = re.search(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", text, re.I | re.M)
    if match:
        return float(match.group(1))
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    raise HeadroomError(f"{header_path}: no supply value")


# WHOLE CIRCUIT
def circuit_text(blocks, netlist):
    """The top level with every cell that the netlist defines taken from the netlist."""
    swapped = set(parse_cells(Path(netlist).read_text()))
    out = []
    dropping = False
    for line in expand_includes(Path(blocks) / f"{TOP}.spice").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in swapped:
            dropping = True
        if not dropping:
            out.append(line)
        if words and words[0].lower() == ".ends" and dropping:
            dropping = False
    return "\n".join(out) + f"\n.include {Path(netlist).resolve()}\n"


def circuit_deck(header, netlist, blocks, codes, vdd, probes=(), input_cm=INPUT_CM, iref=IREF):
    lines = [
        "* headroom: whole circuit at each pin code",
        f".include {Path(header).resolve()}",
        circuit_text(blocks, netlist),
        f".include {STAND_IN}",
        ".options klu",
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {iref:.6e}",
        f"vinp sinp 0 dc {input_cm}",
        f"vinn sinn 0 dc {input_cm}",
        "rinp sinp inp 50",
        "rinn sinn inn 50",
    ]
    lines += [f"v{pin} {pin} 0 dc 0" for pin in PINS]
    lines += [
        f"{DUT} inp inn outp outn g0 g1 g2 g3 iref vdd 0 {TOP}",
        "vla vla 0 {vdd}",
        "xla outp outn vla 0 limiting_amp",
    ]
    if probes:
        lines.append(".save all " + " ".join(probes))
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for code in codes:
        lines += [f"alter v{pin} dc={vdd if code >> bit & 1 else 0}" for bit, pin in enumerate(PINS)]
        # A failed op leaves the constants plot current, which read_raw rejects.
        lines += ["destroy all", "op", f"write code{code:02d}.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(header, netlist, blocks, codes, workdir, probes=(), input_cm=INPUT_CM, iref=IREF):
    vdd = header_vdd(header)
    deck = workdir / "circuit.sp"
    deck.write_text(circuit_deck(header, netlist, blocks, codes, vdd, probes, input_cm, iref))
    for code in codes:
        (workdir / f"code{code:02d}.raw").unlink(missing_ok=True)
    run_ngspice(deck, workdir / "circuit.log")
    return vdd, {code: read_raw(workdir / f"code{code:02d}.raw") for code in codes}


# ONE-DEVICE DECKS
def probe_name(instance, model, quantity="vdsat"):
    return f"@m.{instance}.m{model}[{quantity}]"


def device_deck(header, points):
    lines = ["* headroom: vdsat of single devices at the circuit's bias", f".include {Path(header).resolve()}"]
    saves = []
    for index, point in enumerate(points, 1):
        params = " ".join(f"{k}={v}" for k, v in point.device.params.items())
        lines += [
            f"vd{index} d{index} 0 dc {point.vds:.9e}",
            f"vg{index} g{index} 0 dc {point.vgs:.9e}",
            f"vb{index} b{index} 0 dc {point.vbs:.9e}",
            f"x{index} d{index} g{index} 0 b{index} {point.device.model} {params}",
        ]
        saves += [probe_name(f"x{index}", point.device.model, quantity) for quantity in ("vdsat", "id")]
    for start in range(0, len(saves), 20):
        lines.append(".save " + " ".join(saves[start:start + 20]))
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              "op", "write devices.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate_vdsat(header, points, workdir):
    deck = workdir / "devices.sp"
    deck.write_text(device_deck(header, points))
    (workdir / "devices.raw").unlink(missing_ok=True)
    run_ngspice(deck, workdir / "devices.log")
    table = read_raw(workdir / "devices.raw")
    for index, point in enumerate(points, 1):
        values = []
        for quantity in ("vdsat", "id"):
            name = probe_name(f"x{index}", point.device.model, quantity).lower()
            if name not in table:
                raise HeadroomError(f"devices.raw: {name} missing")
            values.append(table[name])
        point.vdsat, point.current = values
    return points


# MARGINS
def bias_points(devices, volts_by_code, vdd):
    points = []
    for code, volts in volts_by_code.items():
        for device in devices:
            if not conducting(device, volts, vdd):
                continue
            v = {t: lookup(volts, net) for t, net in device.terminals.items()}
            points.append(Point(device, code, v["d"] - v["s"], v["g"] - v["s"], v["b"] - v["s"]))
    return points


def worst(points):
    if not points:
        raise HeadroomError("no device points to judge")
    return min(points, key=lambda p: (p.margin, p.code, p.device.path))


def describe(point):
    return (f"{point.device.path} at code {point.code}: vds {point.vds * 1e3:.1f} mV, "
            f"vdsat {abs(point.vdsat) * 1e3:.1f} mV, vgs {point.vgs * 1e3:.1f} mV")


def measure(header, netlist, workdir, blocks=BLOCKS, schematic=(), codes=CODES, probe=False, input_cm=INPUT_CM,
            iref=IREF):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise HeadroomError(f"{path}: file not found")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    devices = select_devices(load_schematic(blocks, schematic))
    # Every tail is a mirror of iref, so its target follows the reference.
    for device in devices:
        device.target *= iref / IREF
    probes = [probe_name(d.path, d.model) for d in devices] if probe else ()
    vdd, volts = operating_points(header, netlist, blocks, codes, workdir, probes, input_cm, iref)
    points = evaluate_vdsat(header, bias_points(devices, volts, vdd), workdir)
    if probe:
        for point in points:
            name = probe_name(point.device.path, point.device.model).lower()
            if name not in volts[point.code]:
                raise HeadroomError(f"{name} missing from the whole-circuit run")
            point.probed = volts[point.code][name]
    return points


def largest_error(points):
    sources = [p for p in points if p.device.target]
    if not sources:
        raise HeadroomError("no tail current to judge")
    return max(sources, key=lambda p: (abs(p.error_pct), p.code, p.device.path))


def report(points, probe=False):
    judged = [p for p in points if p.device.role in LOCKED_ROLES]
    sink = [p for p in points if p.device.role == "cmfb"]
    low = worst(judged)
    low_sink = worst(sink)
    low_signal = worst(points)
    off_target = largest_error(points)
    lines = [f"margin_min_mv = {low.margin * 1e3:.2f}",
             f"worst device {describe(low)}",
             f"cmfb_margin_mv = {low_sink.margin * 1e3:.2f}",
             f"cmfb sink {describe(low_sink)}",
             f"signal_margin_min_mv = {low_signal.margin * 1e3:.2f}",
             f"worst of every judged device {describe(low_signal)}",
             f"tail_error_pct = {abs(off_target.error_pct):.3f}",
             f"furthest tail {off_target.device.path} at code {off_target.code}: "
             f"{abs(off_target.current) * 1e6:.2f} uA against {off_target.device.target * 1e6:.2f} uA"]
    for role in ("tail", "keeper", "on", "off", "signal"):
        group = [p for p in points if p.device.role == role]
        if group:
            lines.append(f"least in {role} devices {describe(worst(group))}")
    if probe:
        margin = min(p.sign * p.vds - abs(p.probed) for p in judged)
        spread = max(abs(abs(p.probed) - abs(p.vdsat)) for p in points)
        lines += [f"probe_margin_min_mv = {margin * 1e3:.2f}",
                  f"probe_cmfb_margin_mv = {min(p.sign * p.vds - abs(p.probed) for p in sink) * 1e3:.2f}",
                  f"probe_vdsat_spread_mv = {spread * 1e3:.3f}"]
    return "\n".join(lines)


def parameter(name, default):
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        return float(text)
    except ValueError:
        raise HeadroomError(f"{name} is not a number: {text}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="saturation margins and tail currents at every pin code")
    parser.add_argument("--blocks", default=str(BLOCKS), help="folder of the block schematics")
    parser.add_argument("--probe", action="store_true",
                        help="also read @m[vdsat] in the whole-circuit run (schematic netlists only)")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise HeadroomError("not set: " + " ".join(missing))
        input_cm = parameter("SIGNOFF_VCM", INPUT_CM)
        iref = parameter("SIGNOFF_IREF", IREF)
        if not 0 < iref < 1e-3:
            raise HeadroomError(f"SIGNOFF_IREF of {iref} A is outside the pin's range")
        points = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         os.environ["SIGNOFF_DIR"], blocks=args.blocks, probe=args.probe, input_cm=input_cm,
                         iref=iref)
        print(report(points, args.probe))
    except HeadroomError as failure:
        print(f"headroom: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
