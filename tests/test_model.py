import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))
import bench  # noqa: E402
import blocks  # noqa: E402
import noise  # noqa: E402

FOUR_KT = 4 * noise.BOLTZMANN * 300.0  # 1.6567788e-20 J


def circuit(thermal=8e-24, transconductance=2e-3, half_resistance=1e15, output_noise=0.0, capacitance=0.0,
            gate=None, impedances=None, units=0.0, off_admittance=0j, keeper_admittance=0j):
    """A made-up circuit: 2 mS a segment, each segment's input pair giving 8e-24 A^2/Hz, so
    one segment alone refers 2e-18 V^2/Hz to the input. Every other block is silent unless
    given, and R_L is open unless given."""
    segment = noise.Segment(transconductance=transconductance, thermal=thermal, flicker=0.0, rest=0.0, units=units,
                            admittance=0j, off_admittance=off_admittance, input_capacitance=capacitance,
                            current=4e-6)
    loads = {}
    for code in range(16):
        extra = 0j if impedances is None else 1 / impedances.get(code, half_resistance) - 1 / half_resistance
        loads[code] = noise.Load(current=25e-6 + 4e-6 * code, admittance=extra,
                                 half_resistance=half_resistance, sources=0.0)
    gate = gate or noise.Gate(sheet=0.0, contact=0.0, width=2, length=0.35, fingers=48, contacted_ends=1)
    return noise.Circuit(temperature=300.0, segment=segment, loads=loads,
                         keepers=noise.Keepers(admittance=keeper_admittance, noise=0.0, current=25e-6),
                         output=noise.OutputStage(gain=2.0, noise=output_noise, admittance=0j), gate=gate)


# PARALLEL-DEVICE EXPRESSION
def test_each_doubling_gains_three_db_without_source_resistance():
    gate = noise.Gate(sheet=40.0, contact=20.0, width=3, length=0.5, fingers=10, contacted_ends=1)
    model = circuit(gate=gate, units=4e-24)
    for code in (1, 2, 4):
        assert noise.doubling_gain_db(model, code, source_resistance=0.0) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_source_resistance_takes_from_each_doubling():
    # Gate: 40 ohm/sq x 3 um / 0.5 um / 3 + 20 ohm = 100 ohm a finger, 10 ohm a device.
    # With 4kT = 1.6567788e-20 at 300 K and 50 ohm a side:
    #   source        2 x 4kT x 50           = 1.6567788e-18
    #   input pairs   8e-24 / (2e-3)^2 / N   = 2.0e-18 / N
    #   load units    4e-24 / (2e-3)^2 / N   = 1.0e-18 / N
    #   gate          2 x 4kT x 10 / N       = 3.3135576e-19 / N
    # N = 1: 4.98813456e-18 (2.23341 nV/rtHz), N = 2: 3.32245668e-18 (1.82276),
    # N = 4: 2.48961774e-18 (1.57785), so 1 to 2 gains 1.76479 dB and 2 to 4 gains 1.25327 dB.
    gate = noise.Gate(sheet=40.0, contact=20.0, width=3, length=0.5, fingers=10, contacted_ends=1)
    model = circuit(gate=gate, units=4e-24)
    assert gate.resistance() == pytest.approx(10.0)
    assert noise.noise_terms(model, 2, 50.0)["load units"] == pytest.approx(0.5e-18)
    assert noise.input_noise(model, 1, 50.0, source_noise=True) == pytest.approx(2.23341e-9, rel=1e-5)
    assert noise.input_noise(model, 2, 50.0, source_noise=True) == pytest.approx(1.82276e-9, rel=1e-5)
    assert noise.input_noise(model, 4, 50.0, source_noise=True) == pytest.approx(1.57785e-9, rel=1e-5)
    assert noise.doubling_gain_db(model, 1, 50.0) == pytest.approx(1.76479, abs=1e-4)
    assert noise.doubling_gain_db(model, 2, 50.0) == pytest.approx(1.25327, abs=1e-4)
    assert noise.doubling_gain_db(model, 2, 50.0) < noise.doubling_gain_db(model, 1, 50.0) < 3.0


def test_source_noise_is_left_out_when_the_source_is_noiseless():
    model = circuit()
    assert noise.noise_terms(model, 1, 50.0)["source"] == 0.0
    assert noise.noise_terms(model, 1, 50.0, source_noise=True)["source"] == pytest.approx(2 * FOUR_KT * 50)


def test_input_capacitance_term_does_not_grow_with_segments():
    # omega R_S C = 2 pi 10 MHz x 50 ohm x 15 x 0.2122 pF = 0.01, so every referred term rises
    # by 1 + 0.01^2 at every code alike.
    model = circuit(capacitance=3.183e-12 / 15)
    plain = circuit()
    for code in (1, 15):
        ratio = noise.noise_terms(model, code, 50.0)["input pairs"] / noise.noise_terms(plain, code, 50.0)["input pairs"]
        assert ratio == pytest.approx(1 + 0.01 ** 2, rel=1e-4)


def test_later_stages_are_referred_back_through_the_core_gain():
    # Z = 100 ohm, 15 x 2 mS gives a core gain of 3, so 1e-16 V^2/Hz at the output stage's input
    # refers 1.1111e-17 back, and the two R_L halves give 2 x 4kT / 100 / (30 mS)^2 = 3.6817e-19.
    model = circuit(half_resistance=100.0, output_noise=1e-16)
    terms = noise.noise_terms(model, 15, 0.0)
    assert terms["output stage"] == pytest.approx(1.11111e-17, rel=1e-4)
    assert terms["load resistors"] == pytest.approx(3.68173e-19, rel=1e-4)
    assert abs(noise.gain(model, 15, source_resistance=0.0)) == pytest.approx(6.0)


def test_gate_resistance_from_both_ends_is_a_quarter():
    one = noise.Gate(sheet=48.0, contact=0.0, width=2, length=0.35, fingers=48, contacted_ends=1)
    both = replace(one, contacted_ends=2)
    assert one.resistance() == pytest.approx(48 * 2 / 0.35 / 3 / 48)
    assert both.resistance() == pytest.approx(one.resistance() / 4)


def test_mute_has_no_input_referred_noise():
    with pytest.raises(ValueError):
        noise.input_noise(circuit(), 0)


# STEP LAW
@pytest.mark.parametrize("low, high", [(1, 14), (14, 1)])
def test_step_error_is_the_worst_code_in_either_place(low, high):
    # 90 ohm against 100 ohm at one code gives 20 log10(0.9) = -0.9151 dB there, and 95 ohm
    # at the other gives -0.4455 dB.
    model = circuit(half_resistance=100.0, impedances={low: 95.0, high: 90.0})
    deviations = noise.step_deviations(model)
    assert deviations[high] == pytest.approx(0.9151, abs=1e-4)
    assert deviations[low] == pytest.approx(0.4455, abs=1e-4)
    assert noise.step_error_db(model) == pytest.approx(0.9151, abs=1e-4)


def test_off_segments_stay_on_the_output_at_every_code():
    # The keepers' admittance, read in mute, holds fifteen off segments of 1/15 kohm each.
    # At code 15 that leaves R_L alone (100 ohm). At code 1 fourteen off segments stay beside
    # it: 1 / (10 mS + 14 / 15 kohm) = 91.463 ohm, 20 log10(0.91463) = -0.7751 dB.
    model = circuit(half_resistance=100.0, off_admittance=1 / 15e3 + 0j, keeper_admittance=1e-3 + 0j)
    assert abs(noise.core_impedance(model, 15)) == pytest.approx(100.0)
    assert abs(noise.core_impedance(model, 1)) == pytest.approx(91.4634, abs=1e-3)
    assert noise.step_deviations(model)[1] == pytest.approx(0.7751, abs=1e-4)


def test_step_error_with_one_strong_segment():
    # Segment 1 at 1.1 G: code 1 against code 15 is 1.1 / 15.1 instead of 1 / 15,
    # 20 log10(16.5 / 15.1) = 0.77014 dB.
    model = circuit(half_resistance=100.0)
    spread = {segment: 2e-3 for segment in range(1, 16)}
    spread[1] = 2.2e-3
    assert noise.step_deviations(model, spread)[1] == pytest.approx(0.77014, abs=1e-4)


def test_segment_groups_follow_the_pins():
    assert noise.segments_on(0) == []
    assert noise.segments_on(5) == [1, 4, 5, 6, 7]
    assert all(len(noise.segments_on(code)) == code for code in range(16))


@pytest.mark.parametrize("model_density, transistor_density", [(1.1e-9, 1e-9), (1e-9, 1.1e-9)])
def test_noise_error_either_way(model_density, transistor_density):
    assert noise.noise_error_db(model_density, transistor_density) == pytest.approx(0.8279, abs=1e-4)


def test_noise_error_refuses_a_zero():
    with pytest.raises(ValueError):
        noise.noise_error_db(0.0, 1e-9)


# BLOCK RESULTS
def write(path, text):
    path.write_text(text)
    return path


def test_values_read_real_and_complex(tmp_path):
    values = blocks.read_values(write(tmp_path / "a.txt", "i(vdp) = -1.25e-04\ntransconductance = -2.4e-03,1.1e-05\n"),
                                ["i(vdp)", "transconductance"])
    assert values["i(vdp)"] == pytest.approx(-1.25e-4)
    assert values["transconductance"] == pytest.approx(complex(-2.4e-3, 1.1e-5))


@pytest.mark.parametrize("text, message", [
    ("i(vdp) = 1.0e-4\nsome words here\n", "not a value"),
    ("i(vdp) = abc\n", "not numeric"),
    ("i(vdp) = nan\n", "not finite"),
    ("", "empty"),
    ("i(vdn) = 1.0e-4\n", "no i(vdp)"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(blocks.ModelError, match=re.escape(message)):
        blocks.read_values(write(tmp_path / "a.txt", text), ["i(vdp)"])


def test_missing_result_fails(tmp_path):
    with pytest.raises(blocks.ModelError, match="missing"):
        blocks.read_values(tmp_path / "none.txt")


NOISE_LINES = """frequency = 1.000000e+07
onoise.m.xseg.xm1.msky130_fd_pr__nfet_01v8_lvt = 5.0e-12
onoise.m.xseg.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 3.0e-12
onoise.m.xseg.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 4.0e-12
onoise_r.xload.xr1.rbody = 3.0e-12
onoise_r.xload.xr1.rbody_thermal = 3.0e-12
onoise_r.xload.xr1.rhead = 4.0e-12
onoise_r.xload.xr1.rhead_1overf = 0.0
onoise_spectrum = 1.0e-11
"""


def test_device_noise_sums_the_elements_of_one_device(tmp_path):
    devices = blocks.device_noise(blocks.read_values(write(tmp_path / "n.txt", NOISE_LINES)))
    assert devices["xseg.xm1"] == pytest.approx((25e-24, 9e-24))
    assert devices["xload.xr1"] == pytest.approx((25e-24, 0.0))
    with pytest.raises(blocks.ModelError, match="no noise from xseg.xm2"):
        blocks.pick(devices, ["xseg.xm1", "xseg.xm2"])


def test_device_noise_without_a_total_fails(tmp_path):
    text = "onoise.m.xseg.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 4.0e-12\n"
    with pytest.raises(blocks.ModelError, match="no total"):
        blocks.device_noise(blocks.read_values(write(tmp_path / "n.txt", text)))


def sweep_file(path, currents):
    gates = np.linspace(0, 1.8, len(currents))
    rows = "\n".join(f"{gate:.6e} {-current:.6e}" for gate, current in zip(gates, currents))
    return write(path, "v-sweep i(vdp)\n" + rows + "\n")


def test_gate_volts_interpolate_the_sweep(tmp_path):
    # 3 mA at 0 V falling linearly to 0 at 1.8 V: 1.5 mA sits at 0.9 V, 0.3 mA at 1.62 V
    path = sweep_file(tmp_path / "s.txt", np.linspace(3e-3, 0, 37))
    volts = blocks.gate_volts_for(path, {15: 1.5e-3, 1: 0.3e-3})
    assert volts[15] == pytest.approx(0.9, abs=1e-6)
    assert volts[1] == pytest.approx(1.62, abs=1e-6)


def test_gate_volts_refuse_a_current_out_of_range_or_a_rising_sweep(tmp_path):
    path = sweep_file(tmp_path / "s.txt", np.linspace(3e-3, 0, 37))
    with pytest.raises(blocks.ModelError, match="out of the swept range"):
        blocks.gate_volts_for(path, {15: 4e-3})
    rising = sweep_file(tmp_path / "r.txt", np.linspace(0, 3e-3, 37))
    with pytest.raises(blocks.ModelError, match="does not fall"):
        blocks.gate_volts_for(rising, {15: 1e-3})


def test_gate_volts_pass_over_leakage_once_the_source_is_off(tmp_path):
    # as seen at slow_cold: 0.8 pA wobbling by 0.1 fA where the trim source is off
    currents = np.concatenate([np.linspace(3e-3, 0, 34), [7.98e-13, 7.981e-13, 7.98e-13]])
    volts = blocks.gate_volts_for(sweep_file(tmp_path / "s.txt", currents), {15: 1.5e-3})
    assert volts[15] == pytest.approx(0.825, rel=0.02)
    bump = np.concatenate([np.linspace(3e-3, 1e-3, 30), [1.1e-3], np.linspace(1e-3, 0, 6)])
    with pytest.raises(blocks.ModelError, match="does not fall"):
        blocks.gate_volts_for(sweep_file(tmp_path / "b.txt", bump), {15: 2e-3})


SEGMENT_DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7") + blocks.LOAD_UNITS


def segment_results(folder, devices=SEGMENT_DEVICES):
    # each device 1e-12 V/rtHz (1e-24 A^2/Hz through the 1 ohm senses), the input pair's a
    # third of it flicker, and one driver device 2e-12
    write(folder / "segment_op.txt", "i(vdp) = -6.5e-06\ni(vdn) = -6.5e-06\n")
    write(folder / "segment_ac.txt", "transconductance = -2.4e-03,1.0e-05\ni(eip) = -5e-06,-7.6e-06\n")
    write(folder / "segment_admittance.txt", "i(vdp) = -7.7e-07,-2.1e-07\n")
    write(folder / "segment_off_admittance.txt", "i(vdp) = -3.5e-11,-6.9e-07\n")
    lines = []
    for name in devices:
        kind = "r" if name.startswith("xr") else "m"
        lines.append(f"onoise.{kind}.xseg.{name}.element = 1.0e-12")
        if name in ("xm1", "xm2"):
            lines.append(f"onoise.{kind}.xseg.{name}.element.1overf = {math.sqrt(1 / 3) * 1e-12:.9e}")
    lines.append("onoise.m.xseg.xdrv.xm5.element = 2.0e-12")
    write(folder / "segment_noise.txt", "\n".join(lines) + "\n")


def test_segment_fit_splits_pair_units_and_rest(tmp_path):
    segment_results(tmp_path)
    segment = blocks.fit_segment(tmp_path)
    assert segment.thermal == pytest.approx(2e-24 * 2 / 3)
    assert segment.flicker == pytest.approx(2e-24 / 3)
    assert segment.units == pytest.approx(8e-24)
    assert segment.rest == pytest.approx(5e-24 + 4e-24)
    assert segment.current == pytest.approx(6.5e-6)
    assert segment.admittance == pytest.approx(complex(1.54e-6, 0.42e-6))
    assert segment.off_admittance == pytest.approx(complex(7e-11, 1.38e-6))


@pytest.mark.parametrize("gone", ["xm2", "xm10", "xr2"])
def test_segment_fit_needs_every_named_device(tmp_path, gone):
    segment_results(tmp_path, [name for name in SEGMENT_DEVICES if name != gone])
    with pytest.raises(blocks.ModelError, match=f"xseg.{gone}"):
        blocks.fit_segment(tmp_path)


def test_segment_fit_needs_the_off_admittance(tmp_path):
    segment_results(tmp_path)
    (tmp_path / "segment_off_admittance.txt").unlink()
    with pytest.raises(blocks.ModelError, match="missing"):
        blocks.fit_segment(tmp_path)


def test_trim_current_is_the_keepers_and_what_the_units_leave():
    model = circuit()
    currents = blocks.load_currents(model.segment, model.keepers)
    assert currents[0] == pytest.approx(25e-6)
    assert currents[15] == pytest.approx(85e-6)
    assert blocks.starved_codes(currents) == []
    outrun = replace(model.segment, current=-5e-6)
    currents = blocks.load_currents(outrun, model.keepers)
    assert currents[5] == pytest.approx(0.0, abs=1e-12)
    assert blocks.starved_codes(currents) == list(range(5, 16))


def test_load_fit_needs_the_trim_sources_and_their_miller_resistors(tmp_path):
    write(tmp_path / "load_op_15.txt", "i(vdp) = 8.5e-05\n")
    write(tmp_path / "load_differential_15.txt", "i(vdp) = -3.2e-03,-1.0e-05\n")
    write(tmp_path / "load_common_15.txt", "i(vdp) = -1.0e-05,-1.0e-05\n")
    lines = [f"onoise.m.xload.{name}.element = 1.0e-12" for name in ("xm1", "xm2", "xr3")]
    write(tmp_path / "load_noise_15.txt", "\n".join(lines) + "\n")
    with pytest.raises(blocks.ModelError, match="xload.xr4"):
        blocks.fit_loads(tmp_path, [15])
    write(tmp_path / "load_noise_15.txt", "\n".join(lines + ["onoise.r.xload.xr4.element = 1.0e-12"]) + "\n")
    load = blocks.fit_loads(tmp_path, [15])[15]
    assert load.sources == pytest.approx(4e-24)
    assert load.current == pytest.approx(85e-6)
    # (6.4 mS - 20 uS) is R_L's half conductance
    assert load.half_resistance == pytest.approx(1 / 6.38e-3)


def test_segment_fit_needs_both_input_devices(tmp_path):
    write(tmp_path / "segment_op.txt", "i(vdp) = -1.25e-04\ni(vdn) = -1.25e-04\n")
    write(tmp_path / "segment_ac.txt", "transconductance = -2.4e-03,1.0e-05\ni(eip) = -5e-06,-7.6e-06\n")
    write(tmp_path / "segment_admittance.txt", "i(vdp) = -7.7e-07,-2.1e-07\n")
    write(tmp_path / "segment_off_admittance.txt", "i(vdp) = -3.5e-11,-6.9e-07\n")
    write(tmp_path / "segment_noise.txt", NOISE_LINES)
    with pytest.raises(blocks.ModelError, match="xseg.xm2"):
        blocks.fit_segment(tmp_path)


# KIT AND GEOMETRY
def test_kit_resistances_from_the_extraction_rules(tmp_path):
    tech = tmp_path / blocks.TECH
    tech.parent.mkdir(parents=True)
    write(tech, " resist (allpolynonres)/active   48200\n contact pc,xpc\t\t\t152000\n")
    assert blocks.kit_resistances(tmp_path) == pytest.approx((48.2, 152.0))
    write(tech, " resist (allpolynonres)/active   48200\n")
    with pytest.raises(blocks.ModelError, match="no poly"):
        blocks.kit_resistances(tmp_path)
    with pytest.raises(blocks.ModelError, match="missing"):
        blocks.kit_resistances(tmp_path / "nokit")


def test_input_gate_geometry_matches_the_schematic_and_the_layout():
    gate = blocks.input_gate()
    assert (gate.width, gate.length, gate.fingers) == (2.0, 0.35, 48)
    import core
    options = core.DEVICES["pair"][1]
    assert (options["topc"], options["botc"]) == (1, 0)
    assert gate.contacted_ends == 1


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


def test_a_failed_block_run_fails(tmp_path):
    blocks.write_start_up(tmp_path)
    with pytest.raises(blocks.ModelError):
        blocks.run("* broken deck\nxbad a b nosuchcell\n.end\n", "broken", tmp_path)


def test_saved_circuit_reads_back(tmp_path):
    model = circuit(half_resistance=100.0, output_noise=1e-16, capacitance=1e-13)
    blocks.save_circuit(model, tmp_path / "model.json")
    assert blocks.load_circuit(tmp_path / "model.json") == model
    (tmp_path / "cut.json").write_text((tmp_path / "model.json").read_text()[:200])
    with pytest.raises(blocks.ModelError, match="not a saved circuit"):
        blocks.load_circuit(tmp_path / "cut.json")


# RECORDS
import mismatch  # noqa: E402
import sweep  # noqa: E402


def spread_table(path, values):
    rows = "\n".join(f"{segment},{value}" for segment, value in values.items())
    return write(path, "segment,transconductance_ms\n" + rows + "\n")


def test_spread_reads_fifteen_segments(tmp_path):
    values = {segment: 2.0 + 0.01 * segment for segment in range(1, 16)}
    found = mismatch.read_spread(spread_table(tmp_path / "s.csv", values))
    assert found[15] == pytest.approx(2.15e-3)
    del values[7]
    with pytest.raises(blocks.ModelError, match="fifteen"):
        mismatch.read_spread(spread_table(tmp_path / "short.csv", values))
    with pytest.raises(blocks.ModelError, match="not a segment table"):
        mismatch.read_spread(write(tmp_path / "bad.csv", "segment,transconductance_ms\n1,abc\n"))
    with pytest.raises(blocks.ModelError, match="missing"):
        mismatch.read_spread(tmp_path / "none.csv")


def test_relative_spread_is_taken_within_each_sample():
    # Two samples whose means differ by 10 %: each holds +1 % and -1 % about its own mean.
    first = {1: 1.01, 2: 0.99}
    second = {1: 1.1 * 1.01, 2: 1.1 * 0.99}
    assert mismatch.relative_spread([first, second]) == pytest.approx([0.01, -0.01, 0.01, -0.01])


def test_draws_without_spread_give_the_systematic_error():
    model = circuit(half_resistance=100.0, impedances={1: 95.0})
    errors = mismatch.draws(model, 0.0, 5, seed=1)
    assert errors == pytest.approx([0.4455] * 5, abs=1e-4)
    spread = mismatch.draws(model, 0.02, 200, seed=1)
    assert spread.max() > 0.4455 and spread.std() > 0.01
    assert np.array_equal(spread, mismatch.draws(model, 0.02, 200, seed=1))


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_summary_names_the_worst_case_in_either_order(order):
    table = []
    for resistance, source_noise in sweep.cases():
        for n in sweep.CODES:
            table.append({"n": n, "rs_ohm": resistance, "source_noise": int(source_noise),
                          "transistor_nv": 2.0 / math.sqrt(n), "model_nv": 2.0 / math.sqrt(n)})
    table[3]["model_nv"] *= 1.1 ** order
    table[40]["model_nv"] *= 1.05 ** -order
    text = sweep.summary(table)
    assert "sweep_error_db = 0.8279" in text
    assert f"N = {table[3]['n']}, {table[3]['rs_ohm']} ohm" in text
    assert "1 to 2: 3.01 dB" in text


def test_a_run_clears_its_own_earlier_results(tmp_path):
    blocks.write_start_up(tmp_path)
    write(tmp_path / "result.txt", "value = 1.0\n")
    # the deck stops before its print, as a run cut short would
    deck = "* cut deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\nprint v(a) > result.txt\n.endc\n.end\n"
    blocks.run(deck, "quiet", tmp_path)
    assert not (tmp_path / "result.txt").exists()
