import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "headroom"
SEGMENT = ROOT / "ip" / "segment.spice"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import headroom  # noqa: E402
from corners import corners, header  # noqa: E402
from headroom import Device, HeadroomError, Point  # noqa: E402

LVT = "sky130_fd_pr__nfet_01v8_lvt"
TAIL_SIZE = {"w": "240", "l": "0.5", "nf": "20", "ad": "34.8", "as": "38.28", "pd": "245.8", "ps": "270.4"}


# SIMULATOR SET-UP
@pytest.fixture
def spice(tmp_path, monkeypatch):
    """Typical-corner header and the start-up file that signoff gives ngspice for sky130."""
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                     "set numdgt=10\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    path = tmp_path / "header.spice"
    path.write_text(header(corners()["typical"]))
    return path


def point(path, margin_mv, code=0, role="tail"):
    device = Device(path, role, LVT, dict(TAIL_SIZE), {})
    return Point(device, code, vds=0.3, vgs=0.5, vbs=0.0, vdsat=0.3 - margin_mv / 1e3)


class Everywhere(dict):
    def __init__(self, value, **named):
        super().__init__(**named)
        self.value = value

    def __contains__(self, name):
        return True

    def __missing__(self, name):
        return self.value


# DEVICE SET
def test_device_set_from_schematic():
    devices = headroom.select_devices(headroom.load_schematic())
    by_path = {device.path: device for device in devices}
    tail = by_path["xdut.xcore.xgm.xs1.xm3"]
    assert tail.terminals == {"d": "xdut.xcore.xgm.xs1.tail", "g": "xdut.vbn", "s": "0", "b": "0"}
    assert tail.params["w"] == "240" and tail.params["nf"] == "20"
    assert by_path["xdut.xcore.xgm.xs1.xm4"].terminals["d"] == "xdut.xp"
    assert by_path["xdut.xcore.xgm.xs9.xm6"].terminals["d"] == "vdd"
    assert by_path["xdut.xcore.xgm.xs9.xm6"].enable == "g3"
    assert by_path["xdut.xcore.xgm.xm2"].terminals["d"] == "xdut.xcore.xgm.kp"
    assert by_path["xdut.xcmfb.xm9"].terminals == {"d": "xdut.vgp", "g": "xdut.xcmfb.c", "s": "0", "b": "0"}


def test_steering_follows_enable_pin():
    devices = headroom.select_devices(headroom.load_schematic())
    volts = Everywhere(0.5, g0=1.8, g1=0.0, g2=0.0, g3=0.0)
    points = headroom.bias_points(devices, {1: volts}, 1.8)
    chosen = {p.device.path for p in points}
    assert "xdut.xcore.xgm.xs1.xm4" in chosen and "xdut.xcore.xgm.xs1.xm6" not in chosen
    assert "xdut.xcore.xgm.xs2.xm6" in chosen and "xdut.xcore.xgm.xs2.xm4" not in chosen
    locked = [p for p in points if p.device.role in headroom.LOCKED_ROLES + ("cmfb",)]
    assert len(locked) == 17 + 2 + 30 + 1


def test_every_transistor_but_the_exempt_is_judged():
    cells = headroom.load_schematic()
    devices = headroom.select_devices(cells)
    paths = {device.path for device in devices}
    assert "xdut.xcore.xgm.xs1.xm1" in paths and "xdut.xcore.xload.xm1" in paths
    assert "xdut.xout.xm1" in paths and "xdut.xcmfb.xm5" in paths
    total = sum(1 for _, _, inst, _ in headroom.walk(cells, headroom.TOP, headroom.DUT, {})
                if inst.target not in cells and "fet" in inst.target)
    exempt = sum(1 for _, cell, inst, _ in headroom.walk(cells, headroom.TOP, headroom.DUT, {})
                 if (cell.name, inst.name) in headroom.EXEMPT)
    assert len(devices) == total - exempt


def test_exempt_device_missing_from_schematic_fails(monkeypatch):
    monkeypatch.setitem(headroom.EXEMPT, ("bias", "xm99"), "no such device")
    with pytest.raises(HeadroomError, match="bias xm99"):
        headroom.select_devices(headroom.load_schematic())


def test_tail_targets_are_attached():
    devices = headroom.select_devices(headroom.load_schematic())
    targets = {device.path: device.target for device in devices if device.target}
    assert targets["xdut.xcore.xgm.xs7.xm3"] == pytest.approx(250e-6)
    assert targets["xdut.xout.xm3"] == pytest.approx(1e-3)
    assert targets["xdut.xcore.xgm.xm4"] == pytest.approx(150e-6)
    assert len(targets) == 15 + 1 + 1 + 2


def test_dollar_comment_keeps_the_device():
    lines = headroom.logical_lines("xm1 d g s b nfet w=1 $ a comment on the line\n+ l=2\n* full comment\nxm2 a b c d nfet ; other")
    assert [" ".join(line.split()) for line in lines] == ["xm1 d g s b nfet w=1 l=2", "xm2 a b c d nfet"]


# NODE NAMES
def test_flattened_net_is_found():
    volts = {"xdut.xcore.xgm_xs1_tail": 0.25, "xdut.xcore.xgm.xs2.tail": 0.26}
    assert headroom.lookup(volts, "xdut.xcore.xgm.xs1.tail") == 0.25
    assert headroom.lookup(volts, "xdut.xcore.xgm.xs2.tail") == 0.26
    assert headroom.lookup(volts, "0") == 0.0


def test_missing_net_fails_with_name():
    with pytest.raises(HeadroomError, match=r"xdut\.xcore\.xgm\.xs3\.tail"):
        headroom.lookup({"xdut.xcore.xgm.xs1.tail": 0.25}, "xdut.xcore.xgm.xs3.tail")


# WORST CASE
@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_unequal_devices(order):
    points = [point("xdut.xcore.xgm.xs1.xm3", 120.0, code=3),
              point("xdut.xcore.xgm.xs2.xm3", -15.0, code=7),
              point("xdut.xcore.xgm.xm2", 40.0, code=15, role="keeper")][::order]
    low = headroom.worst(points)
    assert low.device.path == "xdut.xcore.xgm.xs2.xm3" and low.code == 7
    assert low.margin == pytest.approx(-0.015)


def sourced(path, code, current, target, margin_mv=100.0, role="tail"):
    item = point(path, margin_mv, code=code, role=role)
    item.device.target = target
    item.current = current
    return item


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_worst_and_sink(order):
    points = [sourced("xdut.xcore.xgm.xs5.xm3", 2, 250e-6, 250e-6, margin_mv=80.0),
              point("xdut.xcore.xgm.xs6.xm4", 30.0, code=9, role="on"),
              point("xdut.xcore.xgm.xs6.xm1", 12.0, code=4, role="signal"),
              point("xdut.xcmfb.xm9", 300.0, code=0, role="cmfb"),
              point("xdut.xcmfb.xm9", 250.0, code=15, role="cmfb")][::order]
    lines = headroom.report(points).splitlines()
    assert "margin_min_mv = 30.00" in lines
    assert "cmfb_margin_mv = 250.00" in lines
    assert "signal_margin_min_mv = 12.00" in lines
    assert any(line.startswith("worst device xdut.xcore.xgm.xs6.xm4 at code 9") for line in lines)


@pytest.mark.parametrize("order", [1, -1])
def test_tail_error_is_the_largest_either_way(order):
    # 6 % low on a keeper beats 4 % high on a segment tail, whatever the order
    points = [sourced("xdut.xcore.xgm.xs3.xm3", 5, 260e-6, 250e-6),
              sourced("xdut.xcore.xgm.xm2", 11, -141e-6, 150e-6, role="keeper"),
              sourced("xdut.xout.xm3", 0, 0.99e-3, 1e-3),
              point("xdut.xcmfb.xm9", 250.0, code=15, role="cmfb")][::order]
    lines = headroom.report(points).splitlines()
    assert "tail_error_pct = 6.000" in lines
    assert any(line.startswith("furthest tail xdut.xcore.xgm.xm2 at code 11: 141.00 uA") for line in lines)


def test_no_tail_current_fails():
    with pytest.raises(HeadroomError, match="no tail current"):
        headroom.largest_error([point("xdut.xcore.xgm.xs1.xm4", 50.0, role="on")])


def test_garbled_input_common_mode_fails(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCM", "0.9V")
    assert headroom.main([]) != 0
    assert "SIGNOFF_VCM is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("value, message", [("50uA", "SIGNOFF_IREF is not a number"),
                                            ("0", "outside the pin's range"), ("5e-3", "outside the pin's range")])
def test_garbled_reference_current_fails(monkeypatch, capsys, tmp_path, value, message):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IREF", value)
    assert headroom.main([]) != 0
    assert message in capsys.readouterr().err


def test_reference_current_reaches_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = headroom.circuit_deck(header, ROOT / "ip" / "segment.spice", headroom.BLOCKS, (0,), 1.8, iref=60e-6)
    assert "iref vdd iref 6.000000e-05" in deck.splitlines()
    nominal = headroom.circuit_deck(header, ROOT / "ip" / "segment.spice", headroom.BLOCKS, (0,), 1.8)
    assert "iref vdd iref 5.000000e-05" in nominal.splitlines()


def test_no_points_fails():
    with pytest.raises(HeadroomError):
        headroom.worst([])


# SIMULATOR OUTPUT
RAW = """Title: * test
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.xcore.xgm.xs1.tail)\tvoltage
Values:
 0\t1.800000000000000e+00
\t2.500000000000000e-01
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert headroom.read_raw(path) == {"vdd": 1.8, "xdut.xcore.xgm.xs1.tail": 0.25}


@pytest.mark.parametrize("text", [
    "",
    RAW.replace("Operating Point", "constants"),
    RAW.replace("2.500000000000000e-01", "garbage"),
    RAW.replace("\t2.500000000000000e-01\n", ""),
    RAW.replace("Values:", "Data:"),
    RAW.replace("No. Variables: 2", "No. Variables: x"),
])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(HeadroomError):
        headroom.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(HeadroomError, match="missing"):
        headroom.read_raw(tmp_path / "code00.raw")


@pytest.mark.parametrize("line", ["Error: no convergence in op", "op simulation(s) aborted",
                                  "Warning: singular matrix:  check node xdut.xcore.xp"])
def test_failed_op_in_log_fails(line):
    with pytest.raises(headroom.spice.SpiceError, match="circuit.log"):
        headroom.spice.check_log(f"Note: Starting dynamic gmin stepping\n{line}\n", "circuit.log")


def test_missing_environment_exits_nonzero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert headroom.main([]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# SIMULATIONS
PFET = "sky130_fd_pr__pfet_01v8"
PFET_SIZE = {"w": "24", "l": "0.5", "nf": "4", "ad": "3.48", "as": "5.22", "pd": "26.32", "ps": "39.48"}


@pytest.mark.parametrize("model, size, supply, gate, bulk", [
    (LVT, TAIL_SIZE, 1.8, 0.62, 0.0),
    (PFET, PFET_SIZE, -1.8, -1.35, 0.0),
])
def test_vdsat_and_current_match_the_circuit(spice, tmp_path, model, size, supply, gate, bulk):
    # The device biased through resistors with its source lifted, so VBS is not zero. A pfet
    # runs upside down from a negative supply, so both signs of every voltage are exercised.
    deck = tmp_path / "probe.sp"
    deck.write_text(f"""* vdsat probe
.include {spice}
vdd vdd 0 {supply}
vg g 0 {gate}
rd vdd d 2k
rs s 0 400
vb b 0 {bulk}
x1 d g s b {model} {' '.join(f'{k}={v}' for k, v in size.items())}
.control
op
print v(d) v(g) v(s) v(vdd) @m.x1.m{model}[vdsat]
quit
.endc
.end
""")
    text = headroom.run_ngspice(deck, tmp_path / "probe.log")
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().startswith(("v(", "@m")):
            found[name.strip().lower()] = float(value)
    vd, vg, vs = found["v(d)"], found["v(g)"], found["v(s)"]
    direct = found[f"@m.x1.m{model}[vdsat]"]
    through_resistor = (found["v(vdd)"] - vd) / 2e3
    device = Device("x1", "tail", model, dict(size), {}, target=abs(through_resistor))
    lookup = Point(device, 0, vds=vd - vs, vgs=vg - vs, vbs=bulk - vs)
    work = tmp_path / "work"
    work.mkdir()
    headroom.evaluate_vdsat(spice, [lookup], work)
    assert 0.03 < abs(direct) < 0.3 and abs(through_resistor) > 20e-6
    assert lookup.vdsat == pytest.approx(direct, rel=0.02)
    assert abs(lookup.current) == pytest.approx(abs(through_resistor), rel=0.01)
    assert abs(lookup.error_pct) < 1.0


def segment_variant(folder, old, new):
    """The segment schematic with one change, standing alone for the netlist that signoff passes."""
    text = SEGMENT.read_text()
    assert old in text
    lines = [line for line in text.replace(old, new).splitlines() if not line.lower().startswith(".include")]
    path = folder / "segment_variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_blocks_as_drawn_have_margin(spice, tmp_path):
    netlist = ROOT / "ip" / "segment.spice"
    points = headroom.measure(spice, netlist, tmp_path, codes=(15,))
    low = headroom.worst([p for p in points if p.device.role in headroom.LOCKED_ROLES])
    assert 0.1 < low.margin < 0.4


def test_tail_in_triode_gives_negative_margin(spice, tmp_path):
    netlist = segment_variant(tmp_path, "xm3 tail vbn vss", "xm3 tail vdd vss")
    points = headroom.measure(spice, netlist, tmp_path, schematic=[netlist], codes=(15,))
    low = headroom.worst([p for p in points if p.device.role in headroom.LOCKED_ROLES])
    assert low.device.role == "tail"
    assert low.margin < -0.1
    assert "margin_min_mv = -" in headroom.report(points)


def test_missing_net_fails_the_run(spice, tmp_path):
    netlist = segment_variant(tmp_path, " tail ", " src ")
    with pytest.raises(HeadroomError, match=r"net xdut\.xcore\.xgm\.xs1\.tail not found"):
        headroom.measure(spice, netlist, tmp_path, codes=(0,))


def test_failed_op_fails_the_run(spice, tmp_path):
    netlist = segment_variant(tmp_path, ".ends segment", "vloop1 tail vss 0.2\nvloop2 tail vss 0.3\n.ends segment")
    with pytest.raises(HeadroomError, match="singular matrix"):
        headroom.measure(spice, netlist, tmp_path, codes=(0,))


def test_failed_op_fails_without_log_check(spice, tmp_path, monkeypatch):
    # With the log check off, the missing or stale output of the failed op must still be refused.
    monkeypatch.setattr(headroom.spice, "check_log", lambda text, where: None)
    netlist = segment_variant(tmp_path, ".ends segment", "vloop1 tail vss 0.2\nvloop2 tail vss 0.3\n.ends segment")
    with pytest.raises(HeadroomError, match="code00.raw"):
        headroom.measure(spice, netlist, tmp_path, codes=(0,))


def test_missing_netlist_fails(spice, tmp_path):
    with pytest.raises(HeadroomError, match="not found"):
        headroom.measure(spice, tmp_path / "cells.spice", tmp_path, codes=(0,))


def test_tails_follow_the_reference_current(spice, tmp_path):
    # 60 uA into iref must give the segment tails 20 % more current, and their target moves with it.
    tail = "xdut.xcore.xgm.xs1.xm3"
    currents = {}
    for iref in (50e-6, 60e-6):
        points = headroom.measure(spice, ROOT / "ip" / "segment.spice", tmp_path / f"i{iref * 1e6:.0f}",
                                  codes=(15,), iref=iref)
        found = [p for p in points if p.device.path == tail]
        assert len(found) == 1
        currents[iref] = found[0]
    assert abs(currents[60e-6].current) / abs(currents[50e-6].current) == pytest.approx(1.2, abs=0.03)
    assert currents[60e-6].device.target == pytest.approx(300e-6)
    assert abs(currents[60e-6].error_pct) < 5.0
