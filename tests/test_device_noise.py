import math
import sys

import pytest

from benchdeck import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import device_noise  # noqa: E402

THERMAL = 4 * device_noise.BOLTZMANN * 300.15 * 2e-3


def printed(density_10meg, density_1g, gm=2e-3, current=125e-6):
    return f"id = {current}\ngm = {gm}\ndensity_10meg = {density_10meg}\ndensity_1g = {density_1g}\n"


def test_known_noise_factor_and_flicker_share():
    values = device_noise.parse(printed(math.sqrt(3 * THERMAL), math.sqrt(1.5 * THERMAL)))
    result = device_noise.figures(values, 27)
    assert result["gamma"] == pytest.approx(1.5, rel=1e-3)
    assert result["flicker_share"] == pytest.approx(0.5, rel=1e-3)
    assert result["gm_id"] == pytest.approx(16.0)
    assert result["vn_nv"] == pytest.approx(math.sqrt(3 * THERMAL) / 2e-3 * 1e9)


def test_flicker_share_uses_the_right_frequency():
    values = device_noise.parse(printed(math.sqrt(1.5 * THERMAL), math.sqrt(3 * THERMAL)))
    result = device_noise.figures(values, 27)
    assert result["gamma"] == pytest.approx(3.0, rel=1e-3)
    assert result["flicker_share"] == 0.0


def test_missing_density_fails():
    with pytest.raises(ValueError, match="printed no density_1g"):
        device_noise.parse("id = 1e-4\ngm = 2e-3\ndensity_10meg = 1e-11\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="density_10meg = nan-ish, not a number"):
        device_noise.parse(printed("nan-ish", 1e-11))


@pytest.mark.parametrize("word", ["nan", "inf", "-nan"])
def test_value_that_is_not_finite_fails(word):
    with pytest.raises(ValueError, match=f"density_10meg = {word}"):
        device_noise.parse(printed(word, 1e-11))


def test_device_off_fails():
    with pytest.raises(ValueError):
        device_noise.figures(device_noise.parse(printed(1e-11, 1e-11, gm=0.0)), 27)
