import math
import sys

import pytest

from benchdeck import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import corners  # noqa: E402
import gmid  # noqa: E402


def sweep_line(vgs, current, gm, gds, cgg, vth, vdsat):
    # wrdata writes the scale column before every vector
    return " ".join(f"{vgs} {value}" for value in (current, gm, gds, cgg, vth, vdsat))


def test_table_row_from_known_point():
    text = sweep_line(0.7, 100e-6, 1.5e-3, 30e-6, 50e-15, 0.5, 0.12)
    row = dict(zip(gmid.COLUMNS, gmid.parse(text, 0.5)[0]))
    assert row["gm_id"] == pytest.approx(15.0)
    assert row["id_per_w"] == pytest.approx(100e-6 / gmid.WIDTH)
    assert row["ft_hz"] == pytest.approx(1.5e-3 / (2 * math.pi * 50e-15))
    assert row["gm_gds"] == pytest.approx(50.0)
    assert row["vgs"] == pytest.approx(0.7) and row["vdsat"] == pytest.approx(0.12)


def test_negative_sweep_of_a_pfet_reads_as_magnitudes():
    text = sweep_line(-1.1, 200e-6, 2e-3, 20e-6, 80e-15, -0.95, -0.2)
    row = dict(zip(gmid.COLUMNS, gmid.parse(text, 0.5)[0]))
    assert row["vgs"] == pytest.approx(1.1) and row["vth"] == pytest.approx(0.95) and row["vdsat"] == pytest.approx(0.2)
    assert row["gm_id"] == pytest.approx(10.0)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        gmid.parse("0.1 2e-6 0.1\n", 0.5)
    with pytest.raises(ValueError):
        gmid.parse("", 0.5)


def test_sweep_with_no_conducting_point_fails():
    with pytest.raises(ValueError):
        gmid.parse(sweep_line(0.0, 0.0, 0.0, 0.0, 1e-15, 0.5, 0.04), 0.5)


def test_corner_header_follows_the_limits():
    found = corners.corners()
    assert {"typical", "slow_cold", "slow_hot", "fast_hot"} <= set(found)
    text = corners.header(found["slow_cold"])
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.71" in text
    assert "res_high__cap_high.spice" in text


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        corners.header(corners.corners()["typical"])


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        corners.corners(path)


def test_corner_header_with_a_seed_switches_mismatch_on():
    typical = corners.corners()["typical"]
    plain, seeded = corners.header(typical), corners.header(typical, seed=7)
    assert "MC_MM_SWITCH=0" in plain and ".option seed" not in plain
    assert "MC_MM_SWITCH=1" in seeded and ".option seed=7" in seeded
