import math
import os
import pathlib
import subprocess

import gdstk

import budget

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# DEVICES
# Sizes as in ip/segment.spice, ip/steer_driver.spice, ip/transconductor.spice and ip/load.spice.
# Widths are per finger, so w here is the netlist's w over nf.
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_5p73"
RES_UNIT = "sky130_fd_pr__res_high_po_1p41"
RES_MILLER = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
ONE_SIDE = dict(topc=1, botc=0, viagb=100)  # gates contacted on top, ring on metal along its bottom
DEVICES = {
    "pair": (NFET_LVT, dict(w=2, l=0.35, nf=96, **ONE_SIDE)),  # both input devices, 48 fingers each
    "tail": (NFET_LVT, dict(w=12, l=0.5, nf=20, **ONE_SIDE)),
    "cascode": (NFET_LVT, dict(w=8, l=0.25, nf=2, viagb=100)),  # on and off cascode of one side
    "inverter_p": (PFET, dict(w=0.42, l=0.15, nf=1, **ONE_SIDE)),
    "inverter_n": (NFET, dict(w=0.42, l=0.15, nf=1, **ONE_SIDE)),
    "pull": (NFET_LVT, dict(w=0.42, l=0.15, nf=1, **ONE_SIDE)),
    "sink": (NFET_LVT, dict(w=1.5, l=1, nf=1, **ONE_SIDE)),
    "drive_sink": (NFET_LVT, dict(w=3, l=1, nf=1, **ONE_SIDE)),  # pfet gates' ramp sink
    "bias_sink": (NFET_LVT, dict(w=0.5, l=1, nf=1, **ONE_SIDE)),  # pfet gates' limiter bias
    "switch": (PFET, dict(w=2, l=0.15, nf=1, **ONE_SIDE)),
    "limiter": (PFET_LVT, dict(w=4, l=0.5, nf=3, **ONE_SIDE)),
    "limiter_bias": (PFET_LVT, dict(w=4, l=0.5, nf=1, **ONE_SIDE)),
    "clamp": (NFET_LVT, dict(w=2, l=0.15, nf=1, **ONE_SIDE)),
    "ramp": (MIM, dict(w=12, l=12)),
    "ramp_pfet": (MIM, dict(w=10.5, l=10.5)),
    "unit": (PFET, dict(w=12, l=1, nf=4, **ONE_SIDE)),
    "unit_degeneration": (RES_UNIT, dict(l=2, viagb=100)),
    "steering": (PFET_LVT, dict(w=8, l=0.35, nf=8, **ONE_SIDE)),
    "keeper_cascode": (NFET_LVT, dict(w=2, l=0.15, nf=1, **ONE_SIDE)),
    "keeper_sink": (NFET_LVT, dict(w=2, l=2, nf=2, **ONE_SIDE)),
    "trim": (PFET, dict(w=6, l=0.5, nf=4, **ONE_SIDE)),
    "resistor": (RES, dict(l=1.2, viagb=100)),  # one 141 ohm half of R_L
    "miller": (MIM, dict(w=22, l=22)),
    "miller_resistor": (RES_MILLER, dict(l=3.7, viagb=100)),
    # The generator stops at 30 um unless told otherwise, and LVS compares one 45 um device.
    "tap_cap": (MIM, dict(w=45, l=45, wmax=45, lmax=45)),
}

# FLOOR PLAN
# Two rows of segments about the load, the top row mirrored. Every gain group is point-symmetric
# about the centre of the core, so its centroid is the core's in both directions. g0 cannot share
# that point, so it sits next to the centre opposite an inner dummy.
PITCH = 70.0  # segment pitch
SPINE = 32.0  # gap at the centre of each row, for the vss and input risers and the trunk bridges
ROWS = {
    "bottom": [None, "g3", "g2", "g3", "g1", "g0", "g3", "g2", "g3", None],
    "top": [None, "g3", "g2", "g3", "dummy", "g1", "g3", "g2", "g3", None],
}
COLUMNS = len(ROWS["bottom"])
END = COLUMNS * PITCH + SPINE
CENTRE = END / 2
PAIR_GROUPS = "ABBA"  # input fingers: A is inp (drain dp), B is inn (drain dn)


def column_x(index):
    return index * PITCH + (SPINE if index >= COLUMNS // 2 else 0.0)


# LAYERS
LAYER = {
    "nwell": (64, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "diff": (65, 20),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

STRAP = 0.28  # m2 strap height
STUB = 0.4  # m3 stub width
TRACK = 0.5  # m4 track width
VIA4_PITCH = 1.6


def snap(value):
    return round(value / 0.005) * 0.005


# KIT CELLS
def make_cells():
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "cells.txt", "w") as listing:
        for name, (generator, parameters) in DEVICES.items():
            words = " ".join(f"{key} {value}" for key, value in parameters.items())
            listing.write(f"{name} {generator} {words}\n")
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/cells.tcl"],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if run.returncode != 0 or "cells: 0 problems" not in run.stdout:
        raise SystemExit(run.stdout + run.stderr)
    library = gdstk.read_gds(str(OUT / "cells.gds"))
    return {cell.name: cell for cell in library.cells}


def boxes(cell, layer):
    return [tuple(snap(v) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in cell.polygons if (p.layer, p.datatype) == layer]


class Device:
    """Terminal geometry of one generated cell, in the cell's own coordinates."""

    def __init__(self, name, cell):
        self.name = name
        self.cell = cell
        flat = cell.copy(name + "_flat").flatten()
        (self.x0, self.y0), (self.x1, self.y1) = flat.bounding_box()
        metal = boxes(flat, LAYER["m1"])
        diff = boxes(flat, LAYER["diff"])
        self.ring = [b for b in metal if b[1] < -0.1 and b[3] < 0.2]
        if diff:
            _, self.dy0, _, self.dy1 = diff[0]
            self.strips = sorted((b for b in metal if b[1] >= self.dy0 - 0.01 and b[3] <= self.dy1 + 0.01
                                  and b[3] - b[1] > 0.5 * (self.dy1 - self.dy0)), key=lambda b: b[0])
            centres = [(s[0] + s[2]) / 2 for s in self.strips]
            gates = [(a + b) / 2 for a, b in zip(centres, centres[1:])]
            self.pads = []
            for b in metal:
                if b in self.ring or b in self.strips:
                    continue
                middle = (b[0] + b[2]) / 2
                index = min(range(len(gates)), key=lambda i: abs(gates[i] - middle))
                self.pads.append((index, "top" if b[1] > self.dy1 else "bottom", b))
        else:
            self.terminals = sorted((b for b in metal if b not in self.ring), key=lambda b: b[1])
            self.plates = boxes(flat, LAYER["m4"])


# DRAWING
class Drawing:
    def __init__(self, devices, name="core"):
        self.cell = gdstk.Cell(name)
        self.devices = devices

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y, vertical=True):
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("m1", x, y, *((0.26, 0.32) if vertical else (0.32, 0.26)))
        self.centred("m2", x, y, 0.32, 0.26)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.2, 0.2)
        self.centred("m2", x, y, 0.37, 0.28)
        self.centred("m3", x, y, STUB, STUB)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.2, 0.2)
        self.centred("m3", x, y, STUB, 0.38)
        self.centred("m4", x, y, 0.33, 0.33)

    def stack(self, x, y):
        """m2 up to m4 at one point."""
        self.via2(x, y)
        self.centred("m3", x, y, 0.5, 0.5)
        self.via3(x, y)

    def via4(self, x, y):
        self.centred("via4", x, y, 0.8, 0.8)
        self.centred("m4", x, y, 1.18, 1.18)
        self.centred("m5", x, y, 1.42, 1.42)

    def via4_row(self, x0, x1, y, pitch=VIA4_PITCH):
        """via4 cuts along a line, as many as fit between x0 and x1."""
        count = max(1, int((x1 - x0 - 1.42) / pitch) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            self.via4(start + index * pitch, y)
        return count

    def stub(self, x, y0, y1, top="m4", bottom="m2"):
        """Vertical m3 from a strap or track at y0 to one at y1."""
        reach = max(0.2, 0.35 - abs(y1 - y0) / 2)  # a stub between two nearly level lines still needs the m3 area
        self.rect("m3", x - STUB / 2, min(y0, y1) - reach, x + STUB / 2, max(y0, y1) + reach)
        for y, layer in ((y0, bottom), (y1, top)):
            (self.via2 if layer == "m2" else self.via3)(x, y)

    def strap(self, x0, x1, y):
        self.rect("m2", x0, y - STRAP / 2, x1, y + STRAP / 2)

    def track(self, x0, x1, y, width=TRACK):
        self.rect("m4", x0, y - width / 2, x1, y + width / 2)

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        self.centred(layer, x, y, 0.3, 0.3)
        self.cell.add(gdstk.rectangle((snap(x - 0.15), snap(y - 0.15)), (snap(x + 0.15), snap(y + 0.15)),
                                      layer=PIN[layer][0], datatype=PIN[layer][1]))

    def name(self, text, layer, x, y):
        """A text label with no pin shape, so that the extracted net keeps its schematic name."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def place(self, key, x, y, mirror=False):
        """Puts a device with its bounding box's left edge at x and its ring's centre line at y."""
        device = self.devices[key]
        if mirror:
            origin = (snap(x + device.x1), snap(y))
            self.cell.add(gdstk.Reference(device.cell, origin, rotation=math.pi, x_reflection=True))
        else:
            origin = (snap(x - device.x0), snap(y))
            self.cell.add(gdstk.Reference(device.cell, origin))
        return Placed(self, device, origin, mirror)


class Placed:
    """A placed device: its terminals in core coordinates and its straps."""

    def __init__(self, drawing, device, origin, mirror):
        self.drawing = drawing
        self.device = device
        self.origin = origin
        self.mirror = mirror

    def x(self, x):
        return self.origin[0] - x if self.mirror else self.origin[0] + x

    def y(self, y):
        return self.origin[1] + y

    def box(self, b):
        x0, x1 = sorted((self.x(b[0]), self.x(b[2])))
        return x0, self.y(b[1]), x1, self.y(b[3])

    def strip_x(self, index):
        s = self.device.strips[index]
        return self.x((s[0] + s[2]) / 2)

    def straps(self, nets, rows, extend=None):
        """One m2 strap per net across the strips, at the heights in rows (net: y), with a via on each strip."""
        extend = extend or {}
        spans = {}
        for index, net in enumerate(nets):
            if net is None:
                continue
            x = self.strip_x(index)
            self.drawing.via1(x, rows[net])
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            xs = xs + list(extend.get(net, []))
            self.drawing.strap(min(xs) - 0.3, max(xs) + 0.3, rows[net])
        return spans

    def gates(self, nets, levels, extend=None):
        """Gate pads to m2 straps, each net's strap on the pads or the given distance further out."""
        extend = extend or {}
        spans = {}
        for index, side, b in self.device.pads:
            net = nets[index]
            if net is None:
                continue
            x0, y0, x1, y1 = self.box(b)
            x = (x0 + x1) / 2
            outward = 1 if side == "top" else -1
            inner = y0 if side == "top" else y1
            y = inner + outward * (0.16 + levels[net])
            self.drawing.rect("m1", x - 0.13, inner, x + 0.13, y + outward * 0.16)
            self.drawing.via1(x, y)
            spans.setdefault((net, side), (y, []))[1].append(x)
        for (net, side), (y, xs) in spans.items():
            xs = xs + list(extend.get(net, []))
            self.drawing.strap(min(xs) - 0.3, max(xs) + 0.3, y)
        return {key: y for key, (y, xs) in spans.items()}

    def ring_vias(self, xs):
        """Vias from the ring's bottom side up to a track along its centre line."""
        y = self.y(0)
        for x in xs:
            self.drawing.via1(x, y, vertical=False)
            self.drawing.stack(x, y)
        return y

    def left(self):
        return self.x(self.device.x1) if self.mirror else self.x(self.device.x0)

    def right(self):
        return self.x(self.device.x0) if self.mirror else self.x(self.device.x1)


# SEGMENT FLOOR PLAN
# Heights in a segment, from its bottom edge: ring centre lines of the three device rows,
# strap rows over the diffusions, and the m4 tracks that run the length of the row.
TAIL_RING, PAIR_RING, CASCODE_RING = 1.0, 15.1, 19.6
TAIL_ROWS = {"vss": 2.5, "tail": 12.0}
PAIR_ROWS = {"tail": 15.85, "dp": 16.575, "dn": 17.3}
CASCODE_ROWS = {"dp": 21.0, "vdd": 24.4, "xp": 27.8, "xn": 27.8, "dn": 21.0}
VBN = 13.795  # the tail's gate strap
RAMP_Y = 3.3  # bottom of the ramp capacitors, beside the tail
RAMP_EXITS = (17.5, 18.5)  # m4 from the top and bottom plates, 1.34 um clear of the capacitor for m3
TRACKS = {
    "vdd": 24.4, "goff": 29.6, "gon": 30.4, "gb": 31.2, "sn": 32.0, "pon": 32.8, "poff": 33.6, "pb": 34.4,
    "vcas": 35.2, "g0": 25.2, "g1": 26.0, "g2": 26.8, "g3": 27.6,
    "hoff": 37.4, "hon": 38.2, "sh": 39.0, "qf": 39.8, "qn": 40.6, "pc": 41.4, "gc": 42.2, "gbc": 43.0,
    "vbnc": 43.8, "vcr": 44.6, "vddz": 45.4, "xp": 62.0, "xn": 69.0, "vddu": 74.9, "vgl": 87.74,
}
INPUT_SPACING = 1.2  # between the two input straps, whose coupling counts twice
VSS_TRACKS = [(0.5, 2.8), (19.35, 19.85), (36.15, 36.65), (76.4, 77.6)]
LOCAL = {"goff", "gon", "gb", "sn", "pon", "poff", "pb",
         "hoff", "hon", "sh", "qf", "qn", "pc", "gc", "gbc", "vbnc"}  # tracks that stay within their segment
GLOBAL = ["vdd", "vcas", "g0", "g1", "g2", "g3", "vcr", "vddz", "vgl", "vddu"]  # joined between the rows at both ends
NET = {"vddz": "vdd", "vddu": "vdd"}  # tracks that are copies of another net
WIDTH = {"vddu": 1.6}  # tracks wider than TRACK
OUTPUT_WIDTH = 0.6  # xp and xn tracks, narrow and 7 um apart, because their capacitance sets the bandwidth
ROW_TOP = 89.1  # top of the load units' gate line
VSS_STRAP = (-4.0, 5.2)  # m5 over the tails and beyond the row's edge
TRUNKS = {"inn": (6.8, 10.6), "inp": (12.2, 16.0)}  # m5 input trunks over the tails
FEED = {"inn": (-0.5, (-0.4, 0.0, 0.4)), "inp": (0.85, (-0.8, -0.4, 0.0))}  # drop beside the centre, via2s along the strap
DROP_VIAS = (15.2, 15.8, 16.4, 17.0)  # via3s down each drop, under the pair's drain straps
DROP_WIDTH = 0.6  # met4 from the via3s to the trunk
BRIDGE_VIAS = (-0.8, 0.8)  # via4s at each end of a trunk's met4 bridge
RISER = 3.4  # m5 risers of xp and xn
OUTPUT_RISERS = {"xp": CENTRE - 28.25, "xn": CENTRE + 28.25}  # over the gain resistor's outer ends
VDD_RISERS = (CENTRE - 20.0, CENTRE + 20.0)  # m5 from the band's vdd track to both rows' unit vdd tracks
INPUT_WIDTH = 3.2  # m5 input risers
INPUT_RISERS = {"inp": CENTRE - 11.5, "inn": CENTRE + 11.5}
VSS_RISER = 16.0  # m5 from the bottom row's vss strap to the top row's, on the centre line
BAR = 5.0  # m4 and m5 vss bars at the core's ends
INNER_VBN = 12.0  # vbn's height through the inner dummy, whose own tail gate is on vss

# CASCODE GATE DRIVER
# Devices left to right in the zones beside the cascodes: cell, strip nets, gate net.
# The p-channel devices of a zone share one n-well, whose tie takes the place marked None.
DRIVER = {
    -1: [("inverter_p", ["vdd", "gb"], "g"), ("switch", ["pon", "vcas"], "gb"),
         ("limiter", ["pon", "gon", "pon", "gon"], "pb"), None,
         ("inverter_n", ["vss", "gb"], "g"), ("sink", ["sn", "vss"], "vbn"), ("pull", ["gon", "sn"], "gb"),
         ("clamp", ["vcas", "gon"], "vcas")],
    1: [("clamp", ["vcas", "goff"], "vcas"), ("pull", ["goff", "sn"], "g"), ("sink", ["pb", "vss"], "vbn"), None,
        ("switch", ["poff", "vcas"], "g"), ("limiter", ["poff", "goff", "poff", "goff"], "pb"),
        ("limiter_bias", ["vcas", "pb"], "pb")],
}
RAMP = {-1: "gon", 1: "goff"}  # top plates; the bottom plates go to vcas
GAP = 0.7  # between driver devices

# PFET GATE DRIVER
# The same ramp circuit on the vcr line, in a zone above vcas. hoff takes the place of gon, hon that
# of goff, and the sinks are sized apart.
PFET_DRIVER = {
    -1: [("switch", ["qf", "vcr"], "gb"), ("limiter", ["qf", "hoff", "qf", "hoff"], "pc"), None,
         ("drive_sink", ["sh", "vss"], "vbn"), ("pull", ["hoff", "sh"], "gb"), ("clamp", ["vcr", "hoff"], "vcr")],
    1: [("clamp", ["vcr", "hon"], "vcr"), ("pull", ["hon", "sh"], "g"), ("bias_sink", ["pc", "vss"], "vbn"), None,
        ("switch", ["qn", "vcr"], "g"), ("limiter", ["qn", "hon", "qn", "hon"], "pc"),
        ("limiter_bias", ["vcr", "pc"], "pc")],
}
RAMP_PFET = {-1: "hoff", 1: "hon"}  # top plates; the bottom plates go to vcr
ZONE_RING = 36.4  # ring line of the pfet gates' driver, on a vss track
RAMP_PFET_Y = 49.4  # capacitors above the zone's tracks
RAMP_PFET_EXITS = (47.6, 46.6)  # m4 from the top and bottom plates, below the capacitor
COPIES = {"g": "gc", "gb": "gbc", "vbn": "vbnc"}  # the zone's own tracks for the row's driver inputs

# LOAD UNITS
UNIT_RING = 74.9  # on the unit vdd track, which ties the n-well; 4.8 um from xn, whose coupling to it costs bandwidth
UNIT_ROWS = {"up": 75.9, "drain": 77.0, "source": 78.3, "supply": 81.5}  # drain row on the unit vss track
UNIT_CENTRE_GAP = 1.8  # each side of the centre, for the gate drops
DRAIN_STUBS = (3, 5)  # on cascode drain strips with a stub to the output track
UNIT_RESISTOR_GAP = 2.0  # n-well to the degeneration's ring


def pair_nets(vss=False):
    """Strip and gate nets of the interdigitated pair, fingers grouped as in PAIR_GROUPS."""
    fingers = DEVICES["pair"][1]["nf"]
    group = fingers // len(PAIR_GROUPS)
    owner = [PAIR_GROUPS[i // group] for i in range(fingers)]
    if vss:
        return ["vss"] * (fingers + 1), ["vss"] * fingers
    strips = ["tail" if i % 2 == 0 else ("dp" if owner[i - 1] == "A" else "dn") for i in range(fingers + 1)]
    gates = ["inp" if side == "A" else "inn" for side in owner]
    return strips, gates


def target(net, gain):
    """Track height and via layer that a driver stub ends on."""
    if net == "vss":
        return CASCODE_RING, "m4"
    if net == "vbn":
        return VBN, "m2"
    return TRACKS[gain if net == "g" else net], "m4"


def pfet_target(net, gain):
    """The same for the pfet gates' driver, whose row-wide inputs have copies in its own zone."""
    if net == "vss":
        return ZONE_RING, "m4"
    return TRACKS[COPIES.get(net, net)], "m4"


def driver_device(d, key, x, strips, gate, gain, ring=CASCODE_RING, targets=target):
    """One driver device with its left edge at x, and its stubs: first net, gate, second net."""
    device = d.place(key, x, ring)
    first, second = strips[0], strips[1]
    left, right = device.left(), device.right()
    columns = {first: left + 0.1, "gate": (left + right) / 2, second: right - 0.1}
    low, high = device.device.dy0, device.device.dy1
    if high - low < 1.0:
        # Too short for two strap rows: each strip escapes sideways on m1 to its via.
        y = device.y((low + high) / 2)
        for index, step in ((0, -0.55), (1, 0.55)):
            xs = device.strip_x(index)
            d.rect("m1", xs, y - 0.13, xs + step, y + 0.13)
            d.via1(xs + step, y)
            d.strap(*sorted((xs + step, columns[strips[index]])), y)
        rows = {first: y, second: y}
    else:
        rows = {first: device.y(low + 0.3), second: device.y(high - 0.3)}
        device.straps(strips, rows, extend={first: [columns[first]], second: [columns[second]]})
    net = gain if gate == "g" else gate
    gate_y = device.gates([net] * (len(strips) - 1), {net: 0}, extend={net: [columns["gate"]]})[net, "top"]
    for name, y in ((first, rows[first]), ("gate", gate_y), (second, rows[second])):
        end, layer = targets(gate if name == "gate" else name, gain)
        d.stub(columns[name], y, end, top=layer)
    if DEVICES[key][0] not in (PFET, PFET_LVT):
        ring = columns["vss"] if "vss" in strips else columns["gate"]
        device.ring_vias([ring])
    return device


def driver(d, x0, side, gain, zone=None):
    """One zone of a driver, from the segment's edge to the cascodes, and its ramp capacitor.
    zone is None for the nfet gates' driver beside the cascodes, or "pfet" for the pfet gates' driver
    above the nfet gates' tracks, whose capacitors sit above its devices."""
    pfet = zone == "pfet"
    ramp_key, plates, ring = ("ramp_pfet", RAMP_PFET, ZONE_RING) if pfet else ("ramp", RAMP, CASCODE_RING)
    supply, bottom_plate = ("vddz", "vcr") if pfet else ("vdd", "vcas")
    targets = pfet_target if pfet else target

    # RAMP CAPACITOR
    # Both plates leave on m4 beside the capacitor and reach their tracks on m3 at the zone's outer end,
    # clear of its halo.
    width = d.devices[ramp_key].x1 - d.devices[ramp_key].x0
    edge = x0 + 3.5 if side < 0 else x0 + PITCH - 3.5
    ramp = d.place(ramp_key, edge if side < 0 else edge - width, RAMP_PFET_Y if pfet else RAMP_Y, side > 0)
    plate, contact = (ramp.box(b) for b in ramp.device.plates)
    columns = [edge - side * 0.5, edge - side * 1.3]
    for box, column, y in zip((plate, contact), columns, RAMP_PFET_EXITS if pfet else RAMP_EXITS):
        middle = (box[0] + box[2]) / 2
        if pfet:
            d.rect("m4", middle - 0.25, y - 0.25, middle + 0.25, box[1] + 0.5)
        else:
            d.rect("m4", middle - 0.25, box[3] - 0.5, middle + 0.25, y + 0.25)
        d.rect("m4", min(middle, column) - 0.25, y - 0.25, max(middle, column) + 0.25, y + 0.25)
    exits = RAMP_PFET_EXITS if pfet else RAMP_EXITS
    d.stub(columns[0], exits[0], TRACKS[plates[side]], bottom="m4")
    d.stub(columns[1], exits[1], TRACKS[bottom_plate], bottom="m4")

    # DEVICES
    entries = (PFET_DRIVER if pfet else DRIVER)[side]
    widths = [d.devices[entry[0]].x1 - d.devices[entry[0]].x0 if entry else 1.5 for entry in entries]
    total = sum(widths) + GAP * (len(entries) - 1)
    x = x0 + 5.6 if side < 0 else x0 + PITCH - 5.6 - total
    wells = []
    for entry, width in zip(entries, widths):
        if entry is None:
            column = x + width / 2  # for the n-well, between the p-channel group and the rest
        else:
            key, strips, gate = entry
            placed = driver_device(d, key, x, strips, gate, gain, ring, targets)
            if DEVICES[key][0] in (PFET, PFET_LVT):
                wells.append(placed)
        x += width + GAP

    # N-WELL
    nearest = min(wells, key=lambda p: min(abs(p.right() - column), abs(p.left() - column)))
    via = nearest.right() - 0.3 if nearest.right() < column else nearest.left() + 0.3
    d.via1(via, ring, vertical=False)
    d.strap(min(via, column), max(via, column), ring)
    d.stub(column, ring, TRACKS[supply])
    left, right = min(p.left() for p in wells), max(p.right() for p in wells)
    d.rect("nwell", left, ring - 0.265, right, max(p.y(p.device.y1) for p in wells))


def free_column(d, start, y0, y1, low=1.8, high=PITCH - 0.7, space=0.6):
    """The x nearest start, between low and high, where an m3 stub from y0 to y1 clears every m3 shape."""
    y0, y1 = sorted((y0, y1))
    shapes = [p.bounding_box() for p in d.cell.polygons if (p.layer, p.datatype) == LAYER["m3"]]
    shapes = [(b[0][0], b[1][0]) for b in shapes if b[0][1] < y1 + 0.6 and b[1][1] > y0 - 0.6]
    for step in range(int((high - low) / 0.05) + 1):
        for x in (start + step * 0.05, start - step * 0.05):
            if low <= x <= high and all(x + space <= x0 or x - space >= x1 for x0, x1 in shapes):
                return snap(x)
    raise SystemExit(f"no free m3 column near {start:.2f} from {y0:.2f} to {y1:.2f}")


def units(d, gain, instance):
    """The load units, their degeneration and the pfet steering cascodes above the output tracks.
    The on cascodes sit either side of the centre, where their gate lines meet and drop to the driver."""
    centre = PITCH / 2
    prefix = f"xgm/{instance}/"
    width = {key: d.devices[key].x1 - d.devices[key].x0 for key in ("steering", "unit", "unit_degeneration")}
    wells = []
    gate_rows = {}
    for side in (-1, 1):
        mirror = side > 0
        out, drain, source = ("xp", "up", "sp") if side < 0 else ("xn", "un", "sn")

        def at(offset, key):
            return centre - offset - width[key] if side < 0 else centre + offset

        offset = UNIT_CENTRE_GAP
        on = d.place("steering", at(offset, "steering"), UNIT_RING, mirror)
        offset += width["steering"] + GAP
        off = d.place("steering", at(offset, "steering"), UNIT_RING, mirror)
        offset += width["steering"] + GAP
        unit = d.place("unit", at(offset, "unit"), UNIT_RING, mirror)
        offset += width["unit"] + UNIT_RESISTOR_GAP
        resistor = d.place("unit_degeneration", at(offset, "unit_degeneration"), UNIT_RING + 1.0, mirror)
        wells += [on, off, unit]

        # DRAINS AND SOURCES
        count = len(on.device.strips)
        spans = on.straps([drain if i % 2 == 0 else out for i in range(count)], {drain: UNIT_ROWS["up"], out: UNIT_ROWS["drain"]})
        ups = spans[drain]
        ups += off.straps([drain if i % 2 == 0 else "vss" for i in range(count)], {drain: UNIT_ROWS["up"], "vss": UNIT_ROWS["drain"]})[drain]
        low, high = (resistor.box(b) for b in resistor.device.terminals)
        middle = (low[0] + low[2]) / 2
        ups += unit.straps([source if i % 2 == 0 else drain for i in range(len(unit.device.strips))],
                           {source: UNIT_ROWS["source"], drain: UNIT_ROWS["up"]}, extend={source: [middle]})[drain]
        d.strap(min(ups) - 0.3, max(ups) + 0.3, UNIT_ROWS["up"])
        # The on cascodes' middle two drains drop straight to their output track. Each stub more adds
        # its met3 to the output, whose capacitance sets the bandwidth.
        for index in DRAIN_STUBS:
            d.stub(on.strip_x(index), UNIT_ROWS["drain"], TRACKS[out], top="m4", bottom="m2")
        for index in range(1, count, 2):
            d.stack(off.strip_x(index), UNIT_ROWS["drain"])

        # DEGENERATION
        for step in (-0.35, 0.35):
            d.via1(middle + step, UNIT_ROWS["source"])
            d.via1(middle + step, UNIT_ROWS["supply"])
        d.strap(middle - 0.65, middle + 0.65, UNIT_ROWS["supply"])
        d.stub(middle, UNIT_ROWS["supply"], TRACKS["vddu"], top="m4", bottom="m2")

        # GATES
        rows = on.gates(["hon"] * (count - 1), {"hon": 0}, extend={"hon": [centre]})
        gate_rows["hon"] = rows["hon", "top"]
        rows = off.gates(["hoff"] * (count - 1), {"hoff": 0.8}, extend={"hoff": [centre]})
        gate_rows["hoff"] = rows["hoff", "top"]
        y = unit.gates(["vgl"] * (len(unit.device.strips) - 1), {"vgl": 0})["vgl", "top"]
        assert abs(y - TRACKS["vgl"]) < 0.001, "the vgl track must follow the units' gate strap"
        for fraction in (0.3, 0.7):
            d.stack(unit.left() + fraction * (unit.right() - unit.left()), y)
        for device in (on, off, unit):
            device.ring_vias([device.left() + 0.25, device.right() - 0.25])

        # INNER NET NAMES
        d.name(prefix + drain, "m2", ups[0], UNIT_ROWS["up"])
        d.name(prefix + source, "m2", middle, UNIT_ROWS["source"])

    # GATE DROPS
    for net, start in (("hon", centre - 0.9), ("hoff", centre + 0.9)):
        x = free_column(d, start, TRACKS[net], gate_rows[net], low=centre - 1.5, high=centre + 1.5)
        d.stub(x, TRACKS[net], gate_rows[net], top="m2", bottom="m4")

    # N-WELL
    d.rect("nwell", min(p.left() for p in wells), UNIT_RING - 0.265, max(p.right() for p in wells),
           max(p.y(p.device.y1) for p in wells))


def segment(d, gain=None, instance=None, inner=False):
    """One segment in its own cell, or a dummy with every terminal on vss when gain is None.
    An inner dummy carries the row's lines through.

    instance is the segment's name in the transconductor schematic. Its inner nets are named
    after it, because LVS cannot tell identical segments apart and would leave the inner
    nets of all but one unnamed in the extracted netlist."""
    x0 = 0.0
    centre = x0 + PITCH / 2
    dummy = gain is None

    # TAIL
    # Its gate strap runs on into the next segment's as the vbn line.
    tail = d.place("tail", centre - (d.devices["tail"].x1 - d.devices["tail"].x0) / 2, TAIL_RING)
    left, right = tail.left(), tail.right()
    count = len(tail.device.strips)
    nets = ["vss" if i % 2 == 0 or dummy else "tail" for i in range(count)]
    tail.straps(nets, TAIL_ROWS)
    net = "vss" if dummy else "vbn"
    extend = {} if dummy else {"vbn": [x0, x0 + PITCH]}
    gate = tail.gates([net] * (count - 1), {net: 0}, extend=extend)[net, "top"]
    assert abs(gate - VBN) < 0.001, "VBN must follow the tail's gate strap"
    tail.ring_vias([left + 1.5, right - 1.5])
    for x in (left + 3.0, centre - 2.0, centre + 2.0, right - 3.0):
        d.stack(x, TAIL_ROWS["vss"])
    if dummy:
        d.stub(centre, TAIL_ROWS["vss"], gate, top="m2")
    else:
        for x in (left + 3.0, centre - 2.5, centre + 2.5, right - 3.0):
            d.stub(x, TAIL_ROWS["tail"], PAIR_ROWS["tail"], top="m2")

    # INPUT PAIR
    # Its ring drops to the vss track under the tail, between the tail and the ramp capacitors.
    pair = d.place("pair", centre - (d.devices["pair"].x1 - d.devices["pair"].x0) / 2, PAIR_RING)
    left, right = pair.left(), pair.right()
    strips, gates = pair_nets(vss=dummy)
    for x in (centre - 10.0, centre + 10.0):
        d.via1(x, PAIR_RING, vertical=False)
        d.stub(x, PAIR_RING, TAIL_RING)
    if dummy:
        pair.straps(strips, {"vss": PAIR_ROWS["tail"]})
        gate = pair.gates(gates, {"vss": 0})["vss", "top"]
        for x, step in ((left + 3.0, 1.5), (right - 3.0, -1.5)):
            d.stub(x, PAIR_ROWS["tail"], TAIL_RING)
            d.stub(x + step, gate, TAIL_RING)
        inputs = None
    else:
        pair.straps(strips, PAIR_ROWS)
        rows = pair.gates(gates, {"inn": 0, "inp": INPUT_SPACING})
        inputs = {"inn": rows["inn", "top"], "inp": rows["inp", "top"]}

    # CASCODES
    # Two mirrored cells, each an on and an off cascode sharing the drain of its input device
    width = d.devices["cascode"].x1 - d.devices["cascode"].x0
    plus = d.place("cascode", centre - 0.3 - width, CASCODE_RING)
    minus = d.place("cascode", centre + 0.3, CASCODE_RING, mirror=True)
    plus.ring_vias([plus.left() + 0.4])
    minus.ring_vias([minus.right() - 0.4])
    if dummy:
        for device, out in ((plus, plus.left() - 0.8), (minus, minus.right() + 0.8)):
            step = -1.0 if device is plus else 1.0
            device.straps(["vss"] * 3, {"vss": CASCODE_ROWS["dp"]}, extend={"vss": [out]})
            rows = device.gates(["vss", "vss"], {"vss": 0}, extend={"vss": [out + step, out + 2 * step]})
            d.stub(out, CASCODE_ROWS["dp"], CASCODE_RING)
            d.stub(out + step, rows["vss", "bottom"], CASCODE_RING)
            d.stub(out + 2 * step, rows["vss", "top"], CASCODE_RING)
        row_pieces(d, gain, inner)
        return

    plus.straps(["xp", "dp", "vdd"], CASCODE_ROWS, extend={"vdd": [centre]})
    minus.straps(["xn", "dn", "vdd"], CASCODE_ROWS, extend={"vdd": [centre]})
    gon_x = plus.left() - 0.8
    rows = plus.gates(["gon", "goff"], {"gon": 0, "goff": 0}, extend={"gon": [gon_x, centre], "goff": [centre]})
    minus.gates(["gon", "goff"], {"gon": 0, "goff": 0}, extend={"gon": [centre], "goff": [centre]})
    d.stack(centre, CASCODE_ROWS["vdd"])
    d.stub(plus.strip_x(0), CASCODE_ROWS["xp"], TRACKS["xp"])
    d.stub(minus.strip_x(0), CASCODE_ROWS["xn"], TRACKS["xn"])
    d.stub(plus.strip_x(1), PAIR_ROWS["dp"], CASCODE_ROWS["dp"], top="m2")
    d.stub(minus.strip_x(1), PAIR_ROWS["dn"], CASCODE_ROWS["dn"], top="m2")
    d.stub(centre, rows["goff", "top"], TRACKS["goff"])
    d.stub(gon_x, rows["gon", "bottom"], TRACKS["gon"])

    for side in (-1, 1):
        driver(d, x0, side, gain)
        driver(d, x0, side, gain, "pfet")
    units(d, gain, instance)

    # DRIVER INPUT COPIES
    # The pfet gates' driver reads g, gb and vbn from its own tracks, each joined once to the row's.
    # vbn passes the ramp capacitor, so it goes first, to the column farthest from it.
    for copy, (net, y, layer, low) in {"vbnc": ("vbn", VBN, "m2", PITCH - 1.9), "gc": (gain, TRACKS[gain], "m4", PITCH / 2 + 4.0),
                                       "gbc": ("gb", TRACKS["gb"], "m4", PITCH / 2 + 4.0)}.items():
        x = free_column(d, PITCH - 0.7, y, TRACKS[copy], low=low)
        d.stub(x, y, TRACKS[copy], bottom=layer)

    # INNER NET NAMES
    prefix = f"xgm/{instance}/"
    d.name(prefix + "tail", "m2", centre - 2.5, TAIL_ROWS["tail"])
    d.name(prefix + "dp", "m2", plus.strip_x(1), PAIR_ROWS["dp"])
    d.name(prefix + "dn", "m2", minus.strip_x(1), PAIR_ROWS["dn"])
    for net in ("gon", "goff"):
        d.name(prefix + net, "m4", centre, TRACKS[net])
    for net in ("sn", "pb"):
        d.name(prefix + "xdrv/" + net, "m4", centre, TRACKS[net])
    for net in ("hon", "hoff"):
        d.name(prefix + net, "m4", centre, TRACKS[net])
    for net in ("sh", "pc"):
        d.name(prefix + "xdrv/" + net, "m4", centre, TRACKS[net])

    # INPUT FEED
    # Each strap drops on m3 beside the segment's centre, with via2s along the strap and via3s down
    # the drop, then on m4 to its trunk. No via3 sits at the straps, which are too close to the vss track.
    d.feed = {}
    for net, (offset, steps) in FEED.items():
        x, y = centre + offset, inputs[net]
        for step in steps:
            d.via2(x + step, y)
        d.rect("m3", x + min(steps) - STUB / 2, y - STUB / 2, x + max(steps) + STUB / 2, y + STUB / 2)
        d.rect("m3", x - STUB / 2, DROP_VIAS[0] - 0.2, x + STUB / 2, y)
        for via in DROP_VIAS:
            d.via3(x, via)
        trunk = sum(TRUNKS[net]) / 2
        d.rect("m4", x - DROP_WIDTH / 2, trunk, x + DROP_WIDTH / 2, DROP_VIAS[-1])
        d.via4(x, trunk)
        middle = sum(DROP_VIAS) / len(DROP_VIAS)
        d.feed[net] = dict(via2=len(steps), m3=y - middle, via3=len(DROP_VIAS), m4=middle - trunk)
    for net, (strap, run) in input_runs(d, inputs).items():
        d.feed[net].update(strap=strap, run=run)
    d.feed["inn"]["taps"] = (0.0, d.feed["inn"]["strap"] / 2)  # ABBA: inn's fingers fill the middle half
    d.feed["inp"]["taps"] = (d.feed["inn"]["strap"] / 2, d.feed["inp"]["strap"] / 2)
    row_pieces(d, gain, inner)


def input_runs(d, inputs):
    """m3 over each input strap wherever no other m3 crosses it, stitched down with via2s.
    Returns each strap's length and the length of m3 beside it."""
    others = [p.bounding_box() for p in d.cell.polygons if (p.layer, p.datatype) == LAYER["m3"]]
    lengths = {}
    for net, y in inputs.items():
        straps = [p.bounding_box() for p in d.cell.polygons if (p.layer, p.datatype) == LAYER["m2"]
                  and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y) < 0.01
                  and p.bounding_box()[1][0] - p.bounding_box()[0][0] > 20]
        (x0, _), (x1, _) = straps[0]
        blocked = sorted((b[0][0] - 0.5, b[1][0] + 0.5) for b in others
                         if b[0][1] < y + 0.5 and b[1][1] > y - 0.5 and b[1][0] > x0 and b[0][0] < x1)
        start = x0 + 0.3
        run = 0.0
        for low, high in blocked + [(x1 - 0.3, x1 - 0.3)]:
            if low - start > 1.0:
                d.rect("m3", start, y - STUB / 2, low, y + STUB / 2)
                run += low - start
                count = int((low - start - 0.4) / 2.0) + 1
                for index in range(count):
                    d.via2(start + 0.2 + index * (low - start - 0.4) / max(count - 1, 1), y)
            start = max(start, high)
        lengths[net] = (x1 - x0, run)
    return lengths


def row_pieces(d, gain, inner):
    """The row's lines across one pitch, so that abutting segments join them."""
    dummy = gain is None
    for y0, y1 in VSS_TRACKS:
        d.rect("m4", 0, y0, PITCH, y1)
    d.rect("m5", 0, VSS_STRAP[0], PITCH, VSS_STRAP[1])
    d.via4_row(2.0, PITCH - 2.0, sum(VSS_TRACKS[0]) / 2, pitch=4.0)
    if dummy and not inner:
        return
    for net in GLOBAL:
        d.track(0, PITCH, TRACKS[net], WIDTH.get(net, TRACK))
    if not dummy:
        for net in LOCAL:
            d.track(0.3, PITCH - 0.3, TRACKS[net])
    for net in ("xp", "xn"):
        d.track(0, PITCH, TRACKS[net], OUTPUT_WIDTH)
    for y0, y1 in TRUNKS.values():
        d.rect("m5", 0, y0, PITCH, y1)
    d.stub(1.0, TAIL_RING, CASCODE_RING, bottom="m4")
    if inner:
        # vbn drops under the dummy's own tail gate strap and rises again at the far side
        for x in (0.0, PITCH - 0.3):
            d.rect("m2", x, INNER_VBN - STRAP / 2, x + 0.3, VBN + STRAP / 2)
        d.strap(0, PITCH, INNER_VBN)


# LOAD AND KEEPERS
# One band between the rows: the centre-tap capacitor on the centre line, and either side of it the
# gain resistor half under its output riser, the keeper, the trim source and the Miller capacitor with
# its resistor. The xp half is on the left, the xn half on the right.
LOAD = {"resistor": 24.6, "keeper": 33.4, "trim": 41.6, "miller": 49.0, "miller_resistor": 74.4}  # inner edges from the centre
BUS = 1.65  # m4 from the resistor's outer end to the keeper, the trim source and the Miller capacitor
BUS_WIDTH = 1.4  # holds the via4s' pads
SINK_RING = 4.6  # the keeper's sink above its cascode
BAND_TRACKS = {"vdd": 46.8, "vcas": 48.0, "vgp": 49.0, "vbk": 50.0, "vss": 51.5}
BAND_WIDTH = {"vdd": 1.0, "vss": 1.0}
BAND_HEIGHT = 53.5  # from the band's ring line to the top row's edge
TAP_STACK = 25.0  # the tap strap's stack, over the left resistor and 1.2 um from the capacitor's m3
RESISTOR_STACKS = (-2.5, -1.5, 1.5, 2.5)  # via1 to via3 at the sense end, clear of the riser's via4s


def load_half(d, side, band):
    mirror = side > 0
    out, kept = ("xp", "kp") if side < 0 else ("xn", "kn")
    tracks = {net: band + y for net, y in BAND_TRACKS.items()}
    bus = band + BUS

    def at(key, cell=None):
        cell = cell or {"keeper": "keeper_cascode"}.get(key, key)
        width = d.devices[cell].x1 - d.devices[cell].x0
        return CENTRE + LOAD[key] if side > 0 else CENTRE - LOAD[key] - width

    def along(distance):
        return CENTRE + side * distance

    # GAIN RESISTOR HALF
    resistor = d.place("resistor", at("resistor"), band, mirror)
    low, high = (resistor.box(b) for b in resistor.device.terminals)
    middle = (low[0] + low[2]) / 2
    for step in RESISTOR_STACKS:
        d.via1(middle + step, bus)
        d.stack(middle + step, bus)
    for step in (-0.8, 0.8):
        d.via4(middle + step, bus)
    tap = (high[1] + high[3]) / 2
    for step in (-1.5, 1.5):
        d.via1(middle + step, tap)
    d.label(out, "m4", middle - side * 2.0, bus)

    # KEEPER
    cascode = d.place("keeper_cascode", at("keeper"), band, mirror)
    sink = d.place("keeper_sink", at("keeper", "keeper_sink"), band + SINK_RING, mirror)
    # kp leaves beside the cascode, clear of the stack on its drain
    link = cascode.strip_x(1) + 0.8 * math.copysign(1, cascode.strip_x(1) - cascode.strip_x(0))
    cascode.straps([out, kept], {out: bus, kept: band + 0.9}, extend={kept: [link]})
    d.stack(cascode.strip_x(0), bus)
    count = len(sink.device.strips)
    sink.straps(["vss" if i % 2 == 0 else kept for i in range(count)], {"vss": band + SINK_RING + 2.0, kept: band + SINK_RING + 0.9},
                extend={kept: [link]})
    d.stub(link, band + 0.9, band + SINK_RING + 0.9, top="m2", bottom="m2")
    column = along(LOAD["trim"] - 1.2)
    vcas = cascode.gates(["vcas"], {"vcas": 0}, extend={"vcas": [column]})["vcas", "top"]
    d.stub(column, vcas, tracks["vcas"], bottom="m2")
    vbk = sink.gates(["vbk"] * (count - 1), {"vbk": 0})["vbk", "top"]
    d.stub((sink.left() + sink.right()) / 2, vbk, tracks["vbk"], bottom="m2")
    d.stub(sink.strip_x(0), band + SINK_RING + 2.0, tracks["vss"], bottom="m2")
    d.stub(sink.strip_x(count - 1), band + SINK_RING + 2.0, tracks["vss"], bottom="m2")

    # TRIM SOURCE
    trim = d.place("trim", at("trim"), band, mirror)
    count = len(trim.device.strips)
    tie = trim.left() + 0.25 if side > 0 else trim.right() - 0.25
    trim.straps(["vdd" if i % 2 == 0 else out for i in range(count)], {"vdd": band + 3.0, out: bus},
                extend={"vdd": [tie]})
    for index in range(1, count, 2):
        d.stack(trim.strip_x(index), bus)
    d.via1(tie, band, vertical=False)
    d.stub(tie, band, band + 3.0, top="m2", bottom="m2")
    d.stub(trim.strip_x(count // 2), band + 3.0, tracks["vdd"], bottom="m2")
    outside = trim.right() + 0.9 if side > 0 else trim.left() - 0.9
    vgp = trim.gates(["vgp"] * (count - 1), {"vgp": 0}, extend={"vgp": [outside]})["vgp", "top"]
    d.stub(outside, vgp, tracks["vgp"], bottom="m2")

    # MILLER CAPACITOR AND RESISTOR
    miller = d.place("miller", at("miller"), band + 0.5, not mirror)
    plate, contact = (miller.box(b) for b in miller.device.plates)
    d.rect("m4", middle - side * 2.9, bus - BUS_WIDTH / 2, along(LOAD["miller"] + 3.0), bus + BUS_WIDTH / 2)
    damping = d.place("miller_resistor", at("miller_resistor"), band, mirror)
    low, high = (damping.box(b) for b in damping.device.terminals)
    x = (low[0] + low[2]) / 2
    d.via1(x, bus)
    d.stack(x, bus)
    strip = (contact[0] + contact[2]) / 2
    d.rect("m4", min(x, strip) - 0.25, bus - 0.25, max(x, strip) + 0.25, bus + 0.25)
    y = (high[1] + high[3]) / 2
    d.via1(x, y)
    d.stub(x, y, tracks["vgp"], bottom="m2")
    return dict(tap=tap, sense=middle, outer=damping.right() if side > 0 else damping.left())


def load_band(d, band, columns):
    """Both load halves, the centre-tap capacitor and the band's tracks. columns holds the x of each
    row-end riser."""
    tracks = {net: band + y for net, y in BAND_TRACKS.items()}
    halves = {side: load_half(d, side, band) for side in (-1, 1)}

    # CENTRE TAP
    # The tap strap runs under the capacitor between the resistors' inner ends, and rises beside it.
    cap = d.place("tap_cap", CENTRE - (d.devices["tap_cap"].x1 - d.devices["tap_cap"].x0) / 2, band + 0.5)
    tap = halves[-1]["tap"]
    d.strap(halves[-1]["sense"] - 1.8, halves[1]["sense"] + 1.8, tap)
    d.stack(CENTRE - TAP_STACK, tap)
    d.rect("m4", CENTRE - TAP_STACK - 0.2, tap - 0.25, CENTRE - TAP_STACK + 2.5, tap + 0.25)
    d.label("tap", "m2", CENTRE, tap)
    # The bottom plate reaches the vss track on m3 from its own m3.
    top = cap.y(cap.device.y1)
    for step in (-20.0, -10.0, 0.0, 10.0, 20.0):
        d.rect("m3", CENTRE + step - STUB / 2, top - 1.0, CENTRE + step + STUB / 2, tracks["vss"] + 0.2)
        d.via3(CENTRE + step, tracks["vss"])

    # TRACKS
    left, right = halves[-1]["outer"], halves[1]["outer"]
    for net in ("vgp", "vbk"):
        d.track(left - 0.3, right + 0.3, tracks[net])
        d.label(net, "m4", CENTRE, tracks[net])
    for net in ("vdd", "vcas"):
        d.track(columns[net] - 0.3, END - columns[net] + 0.3, tracks[net], BAND_WIDTH.get(net, TRACK))
        for x in (columns[net], END - columns[net]):
            d.via3(x, tracks[net])
    d.label("vdd", "m4", CENTRE, tracks["vdd"])
    d.track(-BAR, END + BAR, tracks["vss"], BAND_WIDTH["vss"])
    for step in (-6.0, -2.0, 2.0, 6.0):
        d.via4(CENTRE + step, tracks["vss"])
    for x in VDD_RISERS:
        d.via4(x, tracks["vdd"])
    return halves


def instance_names(gains):
    """Schematic names of the segments in drawing order: the transconductor numbers them xs1 to xs15
    by gain pin (g0 first), and each pin's segments are taken bottom row first, left to right."""
    first = {"g0": 1, "g1": 2, "g2": 4, "g3": 8}
    names = []
    for gain in gains:
        if gain in first:
            names.append(f"xs{first[gain]}")
            first[gain] += 1
        else:
            names.append(None)
    return names


def trunk_gaps():
    """Where each input trunk breaks for the risers that cross it, in the spine."""
    clear = VSS_RISER / 2 + 1.6
    return {"inn": (CENTRE - clear, CENTRE + clear), "inp": (CENTRE - clear, INPUT_RISERS["inn"] + INPUT_WIDTH / 2 + 1.6)}


# WIRING BUDGET
# Currents at full gain and typical bias, for the budget's densities and drops
TAIL_CURRENT = 254e-6
UNIT_CURRENT = 125e-6  # one load unit
KEEPER_CURRENT = 50e-6  # both keepers


def wiring(active, feed, band, top, halves, kit):
    """The drawn networks that the wiring budget judges, in um and A."""
    port = band + 13.0  # input labels on the risers
    inputs = {}
    for net, x in INPUT_RISERS.items():
        trunk = sum(TRUNKS[net]) / 2
        item = feed[net]

        def drop(kit, item=item):
            return (kit.cuts("via2", item["via2"]) + kit.wire("m3", item["m3"], STUB) + kit.cuts("via3", item["via3"])
                    + kit.wire("m4", item["m4"], DROP_WIDTH) + kit.cuts("via4", 1))
        inputs[net] = dict(
            x=x, risers={"bottom": port - trunk, "top": (top - trunk) - port}, riser_width=INPUT_WIDTH,
            trunk_width=TRUNKS[net][1] - TRUNKS[net][0], segments=active, drop=drop,
            strap_half=item["strap"] / 2, strap_width=STRAP, run_share=item["run"] / item["strap"], run_width=STUB,
            taps=item["taps"], bridge=dict(low=trunk_gaps()[net][0] - 1.35, high=trunk_gaps()[net][1] + 1.35, vias=len(BRIDGE_VIAS)),
            fingers=DEVICES["pair"][1]["nf"] // 2)
    outputs = {}
    bus = band + BUS
    for net in ("xp", "xn"):
        # The bottom row reaches the sense point down its riser, the top row up it.
        outputs[net] = dict(
            sense=OUTPUT_RISERS[net], riser=OUTPUT_RISERS[net],
            drop_length=bus - TRACKS[net], drop_width=RISER, drop_layer="m5", drop_cut="via4", drop_vias=2,
            stub_length=TRACKS[net] - CASCODE_ROWS[net], stub_width=STUB,
            riser_length=top - 2 * bus, riser_width=RISER, riser_vias=2,
            track_width=OUTPUT_WIDTH, segments=active)
    strap = sum(VSS_STRAP) / 2
    ground = dict(
        strap=[("m5", VSS_STRAP[1] - VSS_STRAP[0]), ("m4", VSS_TRACKS[0][1] - VSS_TRACKS[0][0])],
        segments=active, ends=(-BAR / 2, END + BAR / 2), tail_current=TAIL_CURRENT,
        riser=dict(x=CENTRE, width=VSS_RISER, length=top - 2 * strap),
        bar=[("m4", BAR), ("m5", BAR)], bar_length=top - 2 * strap)
    # Each segment's two units draw from the bottom row's unit vdd track, taken as fed at the centre.
    units = {"left": [(x, 2 * UNIT_CURRENT) for x in active["bottom"] if x < CENTRE],
             "right": [(x, 2 * UNIT_CURRENT) for x in active["bottom"] if x > CENTRE]}
    supply = dict(port=CENTRE, width=WIDTH["vddu"], vias=1, halves=units)
    bar = TAIL_CURRENT * len(active["top"]) / 2
    side = 2 * UNIT_CURRENT * max(len(xs) for xs in units.values())
    wires = [
        ("unit vdd track", "m4", WIDTH["vddu"], side),
        ("unit vss track", "m4", VSS_TRACKS[3][1] - VSS_TRACKS[3][0], side),
        ("output track", "m4", OUTPUT_WIDTH, UNIT_CURRENT),
        ("pfet cascode drain stub", "m3", STUB, UNIT_CURRENT / len(DRAIN_STUBS)),
        ("vss bar", "m5", BAR, bar),
        ("band vss track", "m4", BAND_WIDTH["vss"], KEEPER_CURRENT),
    ]
    cuts = [
        ("pfet cascode drain via3", "via3", len(DRAIN_STUBS), UNIT_CURRENT),
        ("off cascode drain via3", "via3", 4, UNIT_CURRENT),
        ("unit degeneration via1", "via1", 2, UNIT_CURRENT),
        ("unit degeneration via3", "via3", 1, UNIT_CURRENT),
        ("tail stack via2", "via2", 4, TAIL_CURRENT),
    ]
    return dict(inputs=inputs, outputs=outputs, ground=ground, supply=supply, wires=wires, cuts=cuts)


# CORE
RISERS = ["vdd", "vcas", "g0", "g1", "g2", "g3", "vbn", "vcr", "vgl"]  # row-end risers, outermost first


def riser_column(net):
    return PITCH - 1.2 - 0.7 * RISERS.index(net)


def main():
    cells = make_cells()
    devices = {name: Device(name, cells[name]) for name in DEVICES}
    band = ROW_TOP + 1.5
    top = band + BAND_HEIGHT + ROW_TOP
    d = Drawing(devices)
    mirrors = {"bottom": lambda y: y, "top": lambda y: top - y}

    # SEGMENTS
    order = [(row, index, gain) for row, gains in ROWS.items() for index, gain in enumerate(gains)]
    active = {row: [] for row in ROWS}
    for (row, index, gain), name in zip(order, instance_names([gain for _, _, gain in order])):
        cell = Drawing(devices, f"segment_{row}_{index}")
        segment(cell, None if gain == "dummy" else gain, name, inner=gain == "dummy")
        if gain not in (None, "dummy"):
            active[row].append(column_x(index) + PITCH / 2)
            feed = cell.feed
        origin = (column_x(index), mirrors[row](0))
        d.cell.add(gdstk.Reference(cell.cell, origin, x_reflection=row == "top"))

    # SPINE
    # The row's lines cross the gap at the centre. inn rises through a gap in the inp trunk,
    # which passes under it on m4.
    left, right = column_x(COLUMNS // 2) - SPINE, column_x(COLUMNS // 2)
    for row, y in mirrors.items():
        for net in GLOBAL:
            half = WIDTH.get(net, TRACK) / 2
            d.rect("m4", left, y(TRACKS[net] - half), right, y(TRACKS[net] + half))
        for y0, y1 in VSS_TRACKS:
            d.rect("m4", left, y(y0), right, y(y1))
        for y0, y1 in VSS_TRACKS[2:]:
            for step in (-4.0, 0.0, 4.0):
                d.via4(CENTRE + step, y((y0 + y1) / 2))
        for net in ("xp", "xn"):
            d.rect("m4", left, y(TRACKS[net] - OUTPUT_WIDTH / 2), right, y(TRACKS[net] + OUTPUT_WIDTH / 2))
        d.rect("m5", left, y(VSS_STRAP[0]), right, y(VSS_STRAP[1]))
        for net, (low, high) in trunk_gaps().items():
            y0, y1 = TRUNKS[net]
            d.rect("m5", left, y(y0), low, y(y1))
            d.rect("m5", high, y(y0), right, y(y1))
            d.rect("m4", low - 1.35, y(y0), high + 1.35, y(y1))
            for x in (low - 0.75, high + 0.75):
                for step in BRIDGE_VIAS:
                    d.via4(x, y((y0 + y1) / 2 + step))
        d.rect("m2", left, y(VBN - STRAP / 2), right, y(VBN + STRAP / 2))

    # LOAD
    halves = load_band(d, band, {net: riser_column(net) for net in ("vdd", "vcas")})

    # OUTPUTS
    # Each output's risers join the two rows' tracks over its resistor end, the sense point.
    for net in ("xp", "xn"):
        x = OUTPUT_RISERS[net]
        reach = max(OUTPUT_WIDTH, 1.42) / 2  # covers the via4s' met5 pads on a narrow track
        low, high = TRACKS[net] - reach, top - TRACKS[net] + reach
        d.rect("m5", x - RISER / 2, low, x + RISER / 2, high)
        for track in (TRACKS[net], top - TRACKS[net]):
            for offset in (-0.8, 0.8):
                d.via4(x + offset, track)

    # UNIT SUPPLY
    # The load units draw from their own vdd tracks, fed from the band's vdd track by two m5 risers.
    for x in VDD_RISERS:
        d.rect("m5", x - RISER / 2, TRACKS["vddu"] - 0.71, x + RISER / 2, top - TRACKS["vddu"] + 0.71)
        for y in (TRACKS["vddu"], top - TRACKS["vddu"]):
            d.via4(x, y)

    # INPUTS
    for net, x in INPUT_RISERS.items():
        d.rect("m5", x - INPUT_WIDTH / 2, TRUNKS[net][0], x + INPUT_WIDTH / 2, top - TRUNKS[net][0])
        d.label(net, "m5", x, band + 13.0)

    # ROW ENDS
    # Every line that the rows share rises between them at both ends, beside the inner edge of the end dummies.
    for net in RISERS:
        x = riser_column(net)
        layer = "m2" if net == "vbn" else "m4"
        height = VBN if net == "vbn" else TRACKS[net]
        for column, edge in ((x, PITCH), (END - x, END - PITCH)):
            d.stub(column, height, top - height, top=layer, bottom=layer)
            for y in (height, top - height):
                if net == "vbn":
                    d.strap(min(column, edge), max(column, edge), y)
                else:
                    width = WIDTH.get(net, TRACK)
                    d.track(min(column, edge) - 0.3 * (column < edge), max(column, edge) + 0.3 * (column > edge), y, width)
        d.label(net, layer, PITCH - 0.3, height)
    # The vdd copies join the vdd riser.
    x = riser_column("vdd")
    for net in NET:
        for column, edge in ((x, PITCH), (END - x, END - PITCH)):
            for y in (TRACKS[net], top - TRACKS[net]):
                d.track(min(column, edge) - 0.3, max(column, edge) + 0.3, y, WIDTH.get(net, TRACK))
                d.via3(column, y)

    # GROUND
    # The tails' straps meet on the centre line, where the port sits halfway between the rows,
    # and bars join them at both ends.
    d.rect("m5", CENTRE - VSS_RISER / 2, VSS_STRAP[0], CENTRE + VSS_RISER / 2, top - VSS_STRAP[0])
    d.label("vss", "m5", CENTRE, top / 2)
    for x0, x1 in ((-BAR, 0.0), (END, END + BAR)):
        d.rect("m4", x0, 0.0, x1, top)
        d.rect("m5", x0, VSS_STRAP[0], x1, top - VSS_STRAP[0])
        for y in mirrors.values():
            for step in (-2.4, -0.8, 0.8, 2.4):
                d.via4((x0 + x1) / 2, y(sum(VSS_STRAP) / 2 + step))

    library = gdstk.Library("core", unit=1e-6, precision=5e-9)
    library.add(d.cell.flatten())
    library.write_gds(str(OUT / "core.gds"))

    # WIRING BUDGET
    kit = budget.read_kit(os.environ.get("PDK_ROOT", "/opt/pdk"))
    result, worst = budget.figures(wiring(active, feed, band, top, halves, kit), kit)
    for line in budget.report(result, worst):
        print(line)
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"core: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
