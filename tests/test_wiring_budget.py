import sys

import pytest

from benchdeck import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import budget  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wiring"
SCALE = 1 + 4e-3 * (budget.TEMPERATURE - budget.MODEL_TNOM)  # tc1 of every layer in the case files


def case_kit():
    return budget.parse_kit(*((CASES / name).read_text() for name in ("tech.txt", "lef.txt", "models.txt")))


def flat_kit(sheet=0.05, via=2.0):
    """Every layer and cut alike and no temperature coefficient, for hand figures."""
    layers, cuts = budget.LAYERS, budget.CUTS
    return budget.Kit({name: sheet for name in layers}, {name: via for name in cuts},
                      {name: 1.0 for name in layers}, {name: 0.5 for name in cuts},
                      {name: (0.0, 0.0) for name in layers + cuts})


def chain(pieces):
    """Noise share of a line of equal pieces, each ending at an equal tap."""
    return (pieces + 1) * (2 * pieces + 1) / (6 * pieces * pieces)


# KIT
def test_kit_takes_the_typical_block_and_the_temperature():
    kit = case_kit()
    assert kit.sheet["m4"] == pytest.approx(0.040)
    assert kit.sheet["m1"] == pytest.approx(0.100)
    assert kit.via["via1"] == pytest.approx(4.0)
    assert kit.via["via4"] == pytest.approx(0.5)
    assert kit.wire_limit["m5"] == 8.0 and kit.via_limit["via1"] == 0.2
    # one strap of 100 um by 2 um of m4, and one array of four via3
    assert kit.wire("m4", 100, 2) == pytest.approx(0.040 * 50 * SCALE)
    assert kit.cuts("via3", 4) == pytest.approx(3.0 / 4 * SCALE)


def test_garbled_or_missing_kit_fails():
    tech, lef, models = ((CASES / name).read_text() for name in ("tech.txt", "lef.txt", "models.txt"))
    with pytest.raises(ValueError, match="no value for m5"):
        budget.parse_kit(tech.replace(" resist (allm5)/metal5  	    20\n", ""), lef, models)
    with pytest.raises(ValueError, match="no value for via2"):
        budget.parse_kit(tech, lef.replace("DCCURRENTDENSITY AVERAGE 0.4 ; # mA\nEND via2", "END via2"), models)
    with pytest.raises(ValueError):
        budget.parse_kit("tech\nend\n", lef, models)
    with pytest.raises(FileNotFoundError):
        budget.read_kit(CASES / "no_kit")
    with pytest.raises(ValueError):
        flat_kit().wire("m4", 10, 0)


# NETWORKS
def test_line_fed_at_one_end_and_at_its_middle():
    tree = budget.Tree()
    tree.line("strap", "feed", 12.0, 40, 1.0)
    noise, farthest = tree.figures()
    assert noise == pytest.approx(12.0 * chain(40))
    assert noise == pytest.approx(4.0, rel=0.05)
    assert farthest == pytest.approx(12.0)

    tree = budget.Tree()
    tree.add("drop", "feed", 1.0)
    for half in ("a", "b"):
        tree.line(half, "drop", 6.0, 40, 0.5)
    noise, farthest = tree.figures()
    assert noise == pytest.approx(1.0 + 2 * 6.0 * chain(40) / 4)
    assert farthest == pytest.approx(7.0)


def test_tree_without_taps_fails():
    with pytest.raises(ValueError, match="no taps"):
        budget.Tree().figures()
    with pytest.raises(ValueError, match="cannot join"):
        budget.Tree().add("a", "missing", 1.0)


def input_geometry(segments, taps=(0.0, 20.0)):
    return {"inputs": {"inp": dict(
        x=0.0, risers={"bottom": 100.0}, riser_width=2.0, trunk_width=4.0, segments={"bottom": segments},
        drop=lambda kit: 1.0, strap_half=20.0, strap_width=0.5, run_share=0.0, run_width=0.4,
        taps=taps, fingers=48)}}


def test_input_figures_of_one_segment():
    kit = flat_kit()
    riser = 0.05 * 100 / 2.0
    half = 0.05 * 20 / 0.5
    result = budget.input_figures(input_geometry([0.0]), kit)
    assert result["inp_farthest_ohm"] == pytest.approx(riser + 1.0 + half)
    assert result["inp_noise_ohm"] == pytest.approx(riser + 1.0 + 2 * half * chain(24) / 4)
    # taps in the outer half only: the lead carries each half's whole share
    result = budget.input_figures(input_geometry([0.0], taps=(10.0, 20.0)), kit)
    assert result["inp_noise_ohm"] == pytest.approx(riser + 1.0 + 2 * (half / 2 + half / 2 * chain(24)) / 4)


def test_input_farthest_gate_picks_the_far_segment_in_either_order():
    kit = flat_kit()
    trunk = 0.05 * 200 / 4.0
    for segments in ([0.0, 200.0], [200.0, 0.0]):
        result = budget.input_figures(input_geometry(segments), kit)
        assert result["inp_farthest_ohm"] == pytest.approx(2.5 + trunk + 1.0 + 2.0)
    with pytest.raises(ValueError, match="outside the strap"):
        budget.input_figures(input_geometry([0.0], taps=(0.0, 30.0)), kit)


def output_geometry(bottom, top=()):
    return {"outputs": {"xp": dict(
        sense=0.0, riser=10.0,
        drop_length=20.0, drop_width=2.0, drop_vias=2, stub_length=10.0, stub_width=0.5,
        riser_length=100.0, riser_width=2.0, riser_vias=4, track_width=4.0,
        segments={"bottom": list(bottom), "top": list(top)})}}


def test_output_resistance_of_a_known_track():
    kit = flat_kit()
    stub = 2.0 + 2.0 + 0.05 * 20 + 2.0
    drop = 0.05 * 10 + 1.0
    track = 0.05 * 100 / 4
    result = budget.output_figures(output_geometry([100.0]), kit)
    assert result["output_ohm"] == pytest.approx(stub + track + drop)
    for order in ([100.0, 20.0], [20.0, 100.0]):
        assert budget.output_figures(output_geometry(order), kit)["output_ohm"] == pytest.approx(stub + track + drop)
    riser = 0.05 * 50 + 2 * 2.0 / 4
    result = budget.output_figures(output_geometry([], top=[10.0]), kit)
    assert result["output_ohm"] == pytest.approx(stub + riser + 0.05 * 10 / 4 + drop)


def test_output_drop_on_its_own_layer_and_cut():
    kit = flat_kit()
    sheet = {name: 0.05 for name in budget.LAYERS}
    sheet["m5"] = 0.01
    cut = {name: 2.0 for name in budget.CUTS}
    cut["via4"] = 0.5
    kit = budget.Kit(sheet, cut, kit.wire_limit, kit.via_limit, kit.tc)
    geometry = output_geometry([0.0])
    geometry["outputs"]["xp"].update(drop_layer="m5", drop_cut="via4")
    stub = 2.0 + 2.0 + 0.05 * 20 + 2.0
    drop = 0.01 * 10 + 0.25
    assert budget.output_figures(geometry, kit)["output_ohm"] == pytest.approx(stub + drop)
    geometry["outputs"]["xp"].update(drop_layer="m7")
    with pytest.raises(KeyError):
        budget.output_figures(geometry, kit)


def ground_geometry(bottom, top):
    return {"ground": dict(
        strap=[("m5", 4.0)], segments={"bottom": bottom, "top": top}, ends=(-1000.0, 1000.0),
        tail_current=1e-3, riser=dict(x=0.0, width=2.0, length=200.0), bar=[("m5", 1e-6)], bar_length=1e6)}


def test_tail_rise_through_the_riser_and_along_the_strap():
    kit = flat_kit()
    half = 0.05 * 100 / 2.0
    result, _ = budget.ground_figures(ground_geometry([0.0], [0.0]), kit)
    assert result["tail_rise_mv"] == pytest.approx(1e-3 * half * 1e3, rel=1e-4)
    assert result["tail_spread_mv"] == pytest.approx(0.0, abs=1e-6)
    along = 0.05 * 80 / 4.0
    for bottom in ([0.0, 80.0], [80.0, 0.0]):
        result, density = budget.ground_figures(ground_geometry(bottom, [0.0]), kit)
        assert result["tail_rise_mv"] == pytest.approx((2e-3 * half + 1e-3 * along) * 1e3, rel=1e-4)
        # the top row's tail sits on the other, lighter half of the riser
        assert result["tail_spread_mv"] == pytest.approx((1e-3 * half + 1e-3 * along) * 1e3, rel=1e-4)
        assert density == pytest.approx(2e-3 * 1e3 / 2.0 / 1.0, rel=1e-4)


def supply_geometry(left, right):
    return {"supply": dict(port=0.0, width=2.0, vias=4, halves={"left": left, "right": right})}


def test_vdd_drop_and_halves_in_either_order():
    kit = flat_kit()
    stack = 3 * 2.0 / 4
    near = 1e-3 * (0.05 * 100 / 2.0 + stack) * 1e3
    far = 1e-3 * (0.05 * 200 / 2.0 + stack) * 1e3
    for left, right in (([(-100.0, 1e-3)], [(200.0, 1e-3)]), ([(-200.0, 1e-3)], [(100.0, 1e-3)])):
        result = budget.supply_figures(supply_geometry(left, right), kit)
        assert result["vdd_drop_mv"] == pytest.approx(far)
        assert result["vdd_halves_mv"] == pytest.approx(far - near)


def test_density_picks_the_worst_in_either_order():
    kit = flat_kit()
    wires = [("wide", "m4", 4.0, 2e-3), ("narrow", "m4", 0.5, 1e-3)]
    cuts = [("array", "via3", 4, 1e-3)]
    for order in (wires, wires[::-1]):
        result, name = budget.density_figures({"wires": order, "cuts": cuts}, kit, 0.1)
        assert name == "narrow" and result["density_ratio"] == pytest.approx(2.0)
    result, name = budget.density_figures({"wires": wires[:1], "cuts": cuts}, kit, 0.1)
    assert name == "wide" and result["density_ratio"] == pytest.approx(0.5)


# COUPLING
def test_coupling_sums_both_node_orders():
    result = budget.coupling(CASES / "coupling.spice")
    assert result["g0"] == pytest.approx((2.0, 1.0, 100.0))
    assert result["g1"][2] == pytest.approx(5.0)
    assert result["g3"] == pytest.approx((0.3, 0.2, 50.0))


def test_coupling_of_a_garbled_or_empty_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C1 g0 xp two_femto\n")
    with pytest.raises(ValueError, match="capacitance"):
        budget.coupling(garbled)
    empty = tmp_path / "empty.spice"
    empty.write_text("C1 g0 vss 1f\n")
    with pytest.raises(ValueError, match="no capacitor"):
        budget.coupling(empty)
    with pytest.raises(FileNotFoundError):
        budget.coupling(tmp_path / "missing.spice")


def test_input_hop_across_a_bridge_adds_it():
    kit = flat_kit()
    geometry = input_geometry([100.0, -100.0])
    geometry["inputs"]["inp"]["bridge"] = dict(low=40.0, high=60.0, vias=2)
    result = budget.input_figures(geometry, kit)
    trunk = 0.05 * 100 / 4.0
    bridge = 0.05 * 20 / 4.0 + 2 * 2.0 / 2
    assert result["inp_farthest_ohm"] == pytest.approx(2.5 + trunk + bridge + 1.0 + 2.0)
    geometry["inputs"]["inp"]["bridge"] = dict(low=140.0, high=160.0, vias=2)
    assert budget.input_figures(geometry, kit)["inp_farthest_ohm"] == pytest.approx(2.5 + trunk + 1.0 + 2.0)
