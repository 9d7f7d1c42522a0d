import math

import pytest

from benchdeck import ROOT, run_deck

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27


def figures(bench, case):
    values, log = run_deck(bench, CASES / bench / f"{case}.spice")
    return values, log


# GAIN
def test_gain_of_known_amplifier():
    values, log = figures("gain", "rising_bandwidth")
    assert "Error" not in log
    assert values["full_db"] == pytest.approx(20 * math.log10(7.5), abs=0.01)
    assert values["range_db"] == pytest.approx(20 * math.log10(15) + 0.043, abs=0.01)
    assert values["bw_min_mhz"] == pytest.approx(100.76, rel=0.01)


def test_bandwidth_minimum_taken_at_either_end():
    rising, _ = figures("gain", "rising_bandwidth")
    falling, _ = figures("gain", "falling_bandwidth")
    assert rising["bw_min_mhz"] == pytest.approx(100.76, rel=0.01)
    assert falling["bw_min_mhz"] == pytest.approx(15.64, rel=0.01)
    assert falling["full_db"] == pytest.approx(20 * math.log10(7.5) - 10 * math.log10(1 + 1.5**2), abs=0.02)


def test_dead_amplifier_fails_every_gain_row():
    values, log = figures("gain", "dead")
    assert "Error" in log
    assert values["full_db"] < 12 and values["range_db"] < 20 and values["bw_min_mhz"] < 400


def test_gain_deck_with_wrong_ports_prints_nothing():
    values, log = figures("gain", "wrong_ports")
    assert 'Too many parameters for subcircuit type "thovra"' in log
    assert not values


# STEPS
@pytest.mark.parametrize("case", ["small_then_large", "large_then_small"])
def test_step_error_is_the_largest_deviation(case):
    values, log = figures("steps", case)
    assert "Error" not in log
    assert values["error_db"] == pytest.approx(0.60, abs=0.005)


# NOISE
def test_noise_of_known_resistors():
    values, log = figures("noise", "known_resistors")
    assert "Error" not in log
    unit = 4 * BOLTZMANN * KELVIN
    assert values["full_nv"] == pytest.approx(math.sqrt(unit * 300) * 1e9, rel=0.005)
    assert values["drop_db"] == pytest.approx(10 * math.log10(22800 / 400), abs=0.02)


# POWER
def test_power_of_known_load():
    values, log = figures("power", "known_load")
    assert "Error" not in log
    assert values["full_mw"] == pytest.approx(1.8 * (1.0 + 0.05), rel=0.005)


def test_power_at_every_code_takes_the_largest_in_either_order():
    rising, log = figures("power", "rising_load")
    assert "Error" not in log
    assert rising["full_mw"] == pytest.approx(1.8 * (1.0 + 1.5 + 0.05), rel=0.005)
    assert rising["max_mw"] == pytest.approx(rising["full_mw"], rel=0.005)
    falling, log = figures("power", "falling_load")
    assert "Error" not in log
    assert falling["full_mw"] == pytest.approx(1.8 * (1.0 + 0.05), rel=0.005)
    assert falling["max_mw"] == pytest.approx(1.8 * (1.0 + 1.5 + 0.05), rel=0.005)


def test_power_deck_with_wrong_ports_prints_nothing():
    values, log = figures("power", "wrong_ports")
    assert 'Too many parameters for subcircuit type "thovra"' in log
    assert not values
