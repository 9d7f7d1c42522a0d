import math

import numpy as np
import pytest

from benchdeck import ROOT, run_deck

CASES = ROOT / "tests" / "cases"


def figures(bench, case):
    return run_deck(bench, CASES / f"{case}.spice")


# COMPRESSION
def two_limiters(amplitude, segments):
    """Fundamental amplitude out of the two_limiters case for a differential input amplitude."""
    phase = 2 * np.pi * np.arange(4000) / 4000
    inner = 0.1 * np.tanh(amplitude * np.sin(phase) / 0.1)
    out = 0.3 * np.tanh(0.5 * segments * inner / 0.3)
    return 2 * abs(np.mean(out * np.exp(-1j * phase)))


def compression_point(segments):
    """Input and output peak-to-peak mV where the gain is 1 dB under 0.5 N."""
    low, high = 1e-3, 1.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if two_limiters(middle, segments) / (0.5 * segments * middle) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return 2e3 * middle, 2e3 * two_limiters(middle, segments)


def test_compression_of_two_limiters():
    values, log = figures("compression", "compression/two_limiters")
    assert "Error" not in log
    for code in (1, 15):
        into, out = compression_point(code)
        assert values[f"in_code{code}_mvpp"] == pytest.approx(into, rel=0.005)
        assert values[f"out_code{code}_mvpp"] == pytest.approx(out, rel=0.005)


@pytest.mark.parametrize("case, message", [
    ("compression/linear", "not bracketed"),
    ("compression/drifting", "gain moves"),
    ("gain/dead", "no output"),
])
def test_compression_without_a_point_prints_nothing(case, message):
    values, log = figures("compression", case)
    assert message in log
    assert not values


# OFFSET
def test_offset_of_known_amplifier():
    values, log = figures("offset", "offset/known_offset")
    assert "Error" not in log
    assert values == pytest.approx({"mute_mv": 2.0, "code1_mv": 1.6, "code15_mv": -4.0}, abs=1e-4)


# SUPPLY
def test_supply_rejection_of_known_coupling():
    values, log = figures("supply", "supply/known_coupling")
    assert "Error" not in log
    for code in (1, 15):
        assert values[f"diff_code{code}_db"] == pytest.approx(20 * math.log10(0.5 * code / 0.01), abs=0.01)
        assert values[f"cm_code{code}_db"] == pytest.approx(20 * math.log10(0.5 * code / 0.015), abs=0.01)


def test_balanced_supply_coupling_reads_the_floor():
    values, log = figures("supply", "supply/balanced")
    assert "Error" not in log
    assert values["diff_code1_db"] == pytest.approx(300, abs=0.01)
    assert values["cm_code15_db"] == pytest.approx(20 * math.log10(7.5 / 0.02), abs=0.01)


def test_supply_without_gain_prints_nothing():
    values, log = figures("supply", "gain/dead")
    assert "no differential gain" in log
    assert not values


# COMMON-MODE RANGE
@pytest.mark.parametrize("case, low, high", [
    ("cmrange/window_bound", 0.56, 1.23),
    ("cmrange/floor_bound", 0.585, 1.18),
])
def test_common_mode_edges(case, low, high):
    values, log = figures("cmrange", case)
    assert "Error" not in log
    assert values["low_v"] == pytest.approx(low, abs=0.002)
    assert values["high_v"] == pytest.approx(high, abs=0.002)


@pytest.mark.parametrize("case, message", [
    ("gain/rising_bandwidth", "no edge"),
    ("gain/dead", "below 12 dB"),
])
def test_common_mode_without_edges_prints_nothing(case, message):
    values, log = figures("cmrange", case)
    assert message in log
    assert not values


# EVERY DECK
@pytest.mark.parametrize("bench", ["compression", "offset", "supply", "cmrange"])
def test_deck_with_wrong_ports_prints_nothing(bench):
    values, log = figures(bench, "gain/wrong_ports")
    assert 'Too many parameters for subcircuit type "thovra"' in log
    assert not values
