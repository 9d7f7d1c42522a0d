import argparse
import pathlib
import re

import numpy as np

LAYERS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]
MAGIC_NAMES = {"allm1": "m1", "allm2": "m2", "allm3": "m3", "allm4": "m4", "allm5": "m5",
               "m2c": "via1", "m3c": "via2", "via3": "via3", "via4": "via4"}
LEF_NAMES = {"met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5",
             "via": "via1", "via2": "via2", "via3": "via3", "via4": "via4"}
MODEL_NAMES = {"rm1": "m1", "rm2": "m2", "rm3": "m3", "rm4": "m4", "rm5": "m5",
               "rvia": "via1", "rvia2": "via2", "rvia3": "via3", "rvia4": "via4"}
MODEL_TNOM = 30.0  # tnom of the kit's res_generic and via models
TEMPERATURE = 85.0

# BUDGET
# Upper bounds; density_ratio is the worst use of the kit's average-current limit.
BUDGET = {
    "inp_noise_ohm": 3.0, "inn_noise_ohm": 3.0,
    "inp_farthest_ohm": 10.0, "inn_farthest_ohm": 10.0,
    "output_ohm": 1.0,
    "tail_rise_mv": 0.5,
    "vdd_drop_mv": 5.0, "vdd_halves_mv": 0.5,
    "density_ratio": 1.0,
    "coupling_mismatch_pct": 10.0,
}


# KIT
class Kit:
    """Sheet and via resistances in ohm, and average-current limits (mA/um of width, mA a cut)."""

    def __init__(self, sheet, via, wire_limit, via_limit, tc):
        self.sheet, self.via, self.wire_limit, self.via_limit, self.tc = sheet, via, wire_limit, via_limit, tc
        for table, names in ((sheet, LAYERS), (via, CUTS), (wire_limit, LAYERS), (via_limit, CUTS), (tc, LAYERS + CUTS)):
            missing = [name for name in names if name not in table]
            if missing:
                raise ValueError(f"kit: no value for {', '.join(missing)}")

    def scale(self, name, temperature=TEMPERATURE):
        tc1, tc2 = self.tc[name]
        delta = temperature - MODEL_TNOM
        return 1 + tc1 * delta + tc2 * delta * delta

    def wire(self, layer, length, width):
        if width <= 0 or length < 0:
            raise ValueError(f"wire on {layer}: length {length}, width {width}")
        return self.sheet[layer] * self.scale(layer) * length / width

    def cuts(self, cut, count):
        if count < 1:
            raise ValueError(f"{cut}: {count} cuts")
        return self.via[cut] * self.scale(cut) / count


def read_kit(pdk_root):
    root = pathlib.Path(pdk_root) / "sky130A"
    tech = (root / "libs.tech/magic/sky130A.tech").read_text()
    lef = (root / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef").read_text()
    models = (root / "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice").read_text()
    return parse_kit(tech, lef, models)


def parse_kit(tech, lef, models):
    # Magic's typical extraction style: the first variants block of the extract section, in milliohms
    extract = tech[tech.index("\nextract"):]
    start = extract.index("\nvariants (),")
    block = extract[start:extract.index("\nvariants", start + 1)]
    sheet, via = {}, {}
    for kind, names, value in re.findall(r"^\s*(resist|contact)\s+(\S+)\s+([\d.]+)", block, re.M):
        for name in re.split(r"[,()/]", names):
            if name in MAGIC_NAMES:
                target = sheet if kind == "resist" else via
                target[MAGIC_NAMES[name]] = float(value) / 1000
    wire_limit, via_limit = {}, {}
    for name, body in re.findall(r"^LAYER (\S+)\s*\n(.*?)^END \1", lef, re.M | re.S):
        match = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", body)
        if name in LEF_NAMES and match:
            (wire_limit if LEF_NAMES[name] in LAYERS else via_limit)[LEF_NAMES[name]] = float(match.group(1))
    tc = {}
    for name, layer in MODEL_NAMES.items():
        first = re.search(rf"tc1{name}\s*=\s*([-\d.eE+]+)", models)
        second = re.search(rf"tc2{name}\s*=\s*([-\d.eE+]+)", models)
        if first and second:
            tc[layer] = (float(first.group(1)), float(second.group(1)))
    return Kit(sheet, via, wire_limit, via_limit, tc)


# NETWORKS
class Tree:
    """A resistor tree from one feed point to gate taps, each tap weighted by its share of gm."""

    def __init__(self):
        self.parent, self.resistance, self.weight = {"feed": None}, {"feed": 0.0}, {}

    def add(self, node, parent, resistance):
        if parent not in self.parent or node in self.parent:
            raise ValueError(f"tree: cannot join {node} to {parent}")
        self.parent[node], self.resistance[node] = parent, resistance
        return node

    def line(self, name, parent, resistance, taps, weight):
        """A distributed strap fed at one end, as a chain of equal pieces with a tap at each."""
        if taps < 1:
            raise ValueError(f"tree: {name} has no taps")
        node = parent
        for index in range(taps):
            node = self.add(f"{name}.{index}", node, resistance / taps)
            self.weight[node] = self.weight.get(node, 0.0) + weight / taps
        return node

    def figures(self):
        """Noise resistance (each resistor weighted by the square of the gm share beyond it) and
        the resistance from the feed to the farthest tap."""
        total = sum(self.weight.values())
        if total <= 0:
            raise ValueError("tree: no taps")
        below = dict.fromkeys(self.parent, 0.0)
        depth = {}

        def path(node):
            if node not in depth:
                depth[node] = self.resistance[node] + (path(self.parent[node]) if self.parent[node] else 0.0)
            return depth[node]

        for node, weight in self.weight.items():
            while node is not None:
                below[node] += weight / total
                node = self.parent[node]
        noise = sum(self.resistance[node] * below[node] ** 2 for node in self.parent)
        return noise, max(path(node) for node in self.weight)


# FIGURES
def input_figures(geometry, kit):
    """Noise resistance and farthest-gate resistance of each input at full gain."""
    result = {}
    for net, feed in geometry["inputs"].items():
        tree = Tree()
        for row, riser in feed["risers"].items():
            tree.add(f"{row}.riser", "feed", kit.wire("m5", riser, feed["riser_width"]))
            segments = sorted(feed["segments"][row])
            left = [x for x in segments if x < feed["x"]]
            right = [x for x in segments if x >= feed["x"]]
            for side, xs in (("left", sorted(left, reverse=True)), ("right", right)):
                node, at = f"{row}.riser", feed["x"]
                for index, x in enumerate(xs):
                    hop = kit.wire("m5", abs(x - at), feed["trunk_width"])
                    bridge = feed.get("bridge")
                    if bridge and min(x, at) < (bridge["low"] + bridge["high"]) / 2 < max(x, at):
                        # met4 under a crossing riser, with a via4 array at each end
                        hop += (kit.wire("m4", bridge["high"] - bridge["low"], feed["trunk_width"])
                                + 2 * kit.cuts("via4", bridge["vias"]))
                    node = tree.add(f"{row}.{side}.{index}", node, hop)
                    at = x
                    drop = tree.add(node + ".drop", node, feed["drop"](kit))
                    # m2 strap with m3 beside it over the given share of its length, per um
                    per_um = 1 / (1 / kit.wire("m2", 1.0, feed["strap_width"])
                                  + feed["run_share"] / kit.wire("m3", 1.0, feed["run_width"]))
                    start, end = feed["taps"]
                    if not 0 <= start < end <= feed["strap_half"] + 1e-6:
                        raise ValueError(f"{net}: taps {start} to {end} outside the strap")
                    for half in ("a", "b"):
                        lead = tree.add(f"{drop}.{half}", drop, per_um * start)
                        tree.line(f"{drop}.{half}", lead, per_um * (end - start), feed["fingers"] // 2, 0.5)
        noise, farthest = tree.figures()
        result[f"{net}_noise_ohm"] = noise
        result[f"{net}_farthest_ohm"] = farthest
    return result


def output_figures(geometry, kit):
    """Largest resistance from a segment's cascode drain to its output's sense point."""
    worst = 0.0
    for net, line in geometry["outputs"].items():
        def track(a, b):
            return kit.wire("m4", abs(a - b), line["track_width"])

        drop = (kit.wire(line.get("drop_layer", "m3"), line["drop_length"], line["drop_width"])
                + kit.cuts(line.get("drop_cut", "via3"), line["drop_vias"]))
        stub = (kit.cuts("via1", 1) + kit.cuts("via2", 1) + kit.wire("m3", line["stub_length"], line["stub_width"])
                + kit.cuts("via3", 1))
        riser = kit.wire("m5", line["riser_length"], line["riser_width"]) + 2 * kit.cuts("via4", line["riser_vias"])
        for row, xs in line["segments"].items():
            for x in xs:
                if row == "bottom":
                    path = track(x, line["sense"])
                else:
                    path = track(x, line["riser"]) + riser + track(line["riser"], line["sense"])
                worst = max(worst, stub + path + drop)
    return {"output_ohm": worst}


def ground_figures(geometry, kit):
    """Tail source rise over the vss port along the rows' straps, and the strap's largest current density.
    Both rows' straps are ladders joined by the end bars and by the centre riser, which holds the port
    at its middle."""
    ground = geometry["ground"]
    per_um = sum(width / (kit.sheet[layer] * kit.scale(layer)) for layer, width in ground["strap"])
    riser = ground["riser"]
    nodes = {}
    for row, xs in ground["segments"].items():
        for x in sorted(set(xs) | set(ground["ends"]) | {riser["x"]}):
            nodes[row, x] = len(nodes)
    port = len(nodes)
    matrix = np.zeros((port + 1, port + 1))
    current = np.zeros(port + 1)

    def join(a, b, resistance):
        g = 1 / resistance
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g

    ladders = []
    for row in ground["segments"]:
        xs = sorted(x for r, x in nodes if r == row)
        for a, b in zip(xs, xs[1:]):
            join(nodes[row, a], nodes[row, b], (b - a) / per_um)
            ladders.append((nodes[row, a], nodes[row, b], (b - a) / per_um))
        for x in ground["segments"][row]:
            current[nodes[row, x]] += ground["tail_current"]
    bar = 1 / sum(1 / kit.wire(layer, ground["bar_length"], width) for layer, width in ground["bar"])
    for end in ground["ends"]:
        join(nodes["bottom", end], nodes["top", end], bar)
    half = kit.wire("m5", riser["length"] / 2, riser["width"])
    for row in ground["segments"]:
        join(port, nodes[row, riser["x"]], half)
    matrix[port, :] = 0
    matrix[port, port] = 1
    current[port] = 0
    voltage = np.linalg.solve(matrix, current)
    tails = [voltage[nodes[row, x]] for row, xs in ground["segments"].items() for x in xs]
    width = sum(width for _, width in ground["strap"])
    limit = min(kit.wire_limit[layer] for layer, _ in ground["strap"])
    density = max(abs(voltage[a] - voltage[b]) / r * 1e3 / width / limit for a, b, r in ladders)
    riser_flow = max(abs(voltage[nodes[row, riser["x"]]]) / half for row in ground["segments"])
    density = max(density, riser_flow * 1e3 / riser["width"] / kit.wire_limit["m5"])
    return {"tail_rise_mv": max(tails) * 1e3, "tail_spread_mv": (max(tails) - min(tails)) * 1e3}, density


def supply_figures(geometry, kit):
    """Drop from the vdd port to each load half's degeneration resistors."""
    supply = geometry["supply"]
    drops = {}
    for side, units in supply["halves"].items():
        worst = 0.0
        flowing = sum(amps for _, amps in units)
        at = supply["port"]
        drop = 0.0
        for x, amps in sorted(units, key=lambda unit: abs(unit[0] - supply["port"])):
            drop += flowing * kit.wire("m4", abs(x - at), supply["width"])
            at = x
            stack = sum(kit.cuts(cut, supply["vias"]) for cut in ("via1", "via2", "via3"))
            worst = max(worst, drop + amps * stack)
            flowing -= amps
        drops[side] = worst * 1e3
    return {"vdd_drop_mv": max(drops.values()), "vdd_halves_mv": abs(drops["left"] - drops["right"])}


def density_figures(geometry, kit, ground_density):
    """Worst use of the kit's average-current limit over the listed wires and via arrays."""
    rows = [("vss strap", ground_density)]
    for name, layer, width, amps in geometry["wires"]:
        rows.append((name, amps * 1e3 / width / kit.wire_limit[layer]))
    for name, cut, count, amps in geometry["cuts"]:
        rows.append((name, amps * 1e3 / count / kit.via_limit[cut]))
    name, ratio = max(rows, key=lambda row: row[1])
    return {"density_ratio": ratio}, name


def figures(geometry, kit):
    result = {}
    result.update(input_figures(geometry, kit))
    result.update(output_figures(geometry, kit))
    ground, density = ground_figures(geometry, kit)
    result.update(ground)
    result.update(supply_figures(geometry, kit))
    worst, name = density_figures(geometry, kit, density)
    result.update(worst)
    return result, name


def report(result, worst_name=None):
    lines = []
    for name, value in result.items():
        limit = BUDGET.get(name)
        verdict = "" if limit is None else ("  within" if value <= limit else "  OVER") + f" (budget {limit:g})"
        extra = f"  [{worst_name}]" if name == "density_ratio" and worst_name else ""
        lines.append(f"wiring {name} = {value:.4g}{verdict}{extra}")
    return lines


# COUPLING
def coupling(netlist, pins=("g0", "g1", "g2", "g3"), outputs=("xp", "xn")):
    """Each pin line's extracted capacitance to xp and to xn (fF), and their mismatch in %."""
    text = pathlib.Path(netlist).read_text()
    caps = {(pin, out): 0.0 for pin in pins for out in outputs}
    seen = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "C" or len(words) < 4:
            continue
        nodes = (words[1], words[2])
        for pin in pins:
            for out in outputs:
                if set(nodes) == {pin, out}:
                    caps[pin, out] += parse_value(words[3]) * 1e15
                    seen = True
    if not seen:
        raise ValueError(f"{netlist}: no capacitor between a pin line and an output")
    result = {}
    for pin in pins:
        a, b = caps[pin, outputs[0]], caps[pin, outputs[1]]
        mismatch = abs(a - b) / max(min(a, b), 1e-6) * 100
        result[pin] = (a, b, mismatch)
    return result


def parse_value(text):
    match = re.fullmatch(r"([-+\d.eE]+)([fpnumk]?)F?", text, re.I)
    if not match:
        raise ValueError(f"capacitance {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[match.group(2).lower()]
    return float(match.group(1)) * scale


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted core netlist")
    arguments = parser.parse_args()
    worst = 0.0
    for pin, (to_xp, to_xn, mismatch) in coupling(arguments.netlist).items():
        print(f"coupling {pin}: {to_xp:.3f} fF to xp, {to_xn:.3f} fF to xn, {mismatch:.1f} %")
        worst = max(worst, mismatch)
    limit = BUDGET["coupling_mismatch_pct"]
    print(f"wiring coupling_mismatch_pct = {worst:.3g}  {'within' if worst <= limit else 'OVER'} (budget {limit:g})")


if __name__ == "__main__":
    main()
