import math
from pathlib import Path

import pytest

from huesteer import InputError
from huesteer.models import MODELS, Models

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "models_small.toml"
UNIT_DENSITY = 1e-6 / (0.84 / 4.0)


@pytest.fixture(scope="module")
def small():
    return Models.load(SMALL, corners=["tt"])


@pytest.fixture(scope="module")
def fitted():
    return Models.load(MODELS)


# LOADING
def test_committed_models_hold_every_corner_for_both_devices(fitted):
    assert set(fitted.corners()) == {"tt", "ss_cold", "ff_hot"}
    for kind in ("nfet", "pfet"):
        for corner in ("tt", "ss_cold", "ff_hot"):
            assert fitted.table(kind, corner)["lengths"][0] == 0.5
        assert {0.5, 1.0, 2.0, 4.0, 8.0} <= set(fitted.lengths(kind))


def test_committed_models_file_is_marked_generated_and_small():
    first = MODELS.read_text().splitlines()[0]
    assert "generated" in first.lower() and "huesteer fit --dc" in first
    assert MODELS.stat().st_size < 80_000


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        Models.load(tmp_path / "absent.toml")


def test_garbled_toml_fails():
    with pytest.raises(InputError, match="garbled"):
        Models.load(CASES / "models_garbled.toml", corners=["tt"])


def test_missing_corner_fails():
    with pytest.raises(InputError, match="ss_cold"):
        Models.load(SMALL, corners=["tt", "ss_cold"])


def test_spec_corners_are_required_by_default():
    with pytest.raises(InputError, match="corner"):
        Models.load(SMALL)


def without_section(text, header):
    lines = text.splitlines()
    start = lines.index(header)
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def test_missing_device_fails(tmp_path):
    path = tmp_path / "models.toml"
    path.write_text(without_section(SMALL.read_text(), "[pfet.tt]"))
    with pytest.raises(InputError, match="no pfet tables"):
        Models.load(path, corners=["tt"])


@pytest.mark.parametrize("line", ["mu_cox = [9.0e-5, 8.0e-5]", "vds = [0.2, 1.0, 2.0]"])
def test_missing_table_fails(tmp_path, line):
    text = SMALL.read_text()
    assert line in text
    path = tmp_path / "models.toml"
    path.write_text(text.replace(line, "", 1))
    with pytest.raises(InputError, match=line.split()[0]):
        Models.load(path, corners=["tt"])


def test_wrong_table_shape_fails(tmp_path):
    path = tmp_path / "models.toml"
    path.write_text(SMALL.read_text().replace("vth = [[0.70, 0.80], [0.76, 0.90]]", "vth = [[0.70, 0.80, 0.9], [0.76, 0.90, 1.0]]"))
    with pytest.raises(InputError, match="shape"):
        Models.load(path, corners=["tt"])


def test_text_in_a_table_fails(tmp_path):
    path = tmp_path / "models.toml"
    path.write_text(SMALL.read_text().replace("mu_cox = [9.0e-5, 8.0e-5]", 'mu_cox = ["fast", 8.0e-5]', 1))
    with pytest.raises(InputError, match="mu_cox"):
        Models.load(path, corners=["tt"])


def test_unknown_device_and_corner_fail(small):
    with pytest.raises(InputError, match="device"):
        small.vth("nokit", "tt", 1.0)
    with pytest.raises(InputError, match="corner"):
        small.vth("nfet", "ss_cold", 1.0)


# INTERPOLATION BY HAND
def test_vth_interpolates_in_log_length_and_linearly_in_vsb(small):
    # L = 2 um lies halfway between 1 and 4 um on a log scale, V_SB = 0.3 V halfway along its axis
    assert small.vth("nfet", "tt", 2.0, 0.3) == pytest.approx((0.75 + 0.83) / 2, abs=1e-12)
    assert small.vth("nfet", "tt", 1.0) == pytest.approx(0.70, abs=1e-12)
    assert small.vth("pfet", "tt", 4.0, 0.6) == pytest.approx(1.04, abs=1e-12)


def test_density_and_vds_tables_interpolate_by_hand(small):
    assert small.vov("nfet", "tt", 1.0, 2e-6) == pytest.approx(0.15, abs=1e-12)
    assert small.vdsat("nfet", "tt", 4.0, 3e-6) == pytest.approx(0.21, abs=1e-12)
    assert small.gm_over_id("nfet", "tt", 2.0, 1e-6) == pytest.approx(13.0, abs=1e-12)
    assert small.gds_over_id("nfet", "tt", 4.0, 0.6) == pytest.approx(0.51, abs=1e-12)
    assert small.mu_cox("pfet", "tt", 2.0) == pytest.approx(2.9e-5, rel=1e-12)
    assert small.vgs_unit("nfet", "tt", 2.0) == pytest.approx(1.025, abs=1e-12)


@pytest.mark.parametrize("query", [
    ("vth", 0.99, 0.0), ("vth", 4.01, 0.0), ("vth", 2.0, -0.01), ("vth", 2.0, 0.61),
    ("vov", 2.0, 0.99e-6), ("vov", 2.0, 5.01e-6), ("vdsat", 2.0, 5.01e-6), ("gm_over_id", 2.0, 0.99e-6),
    ("gds_over_id", 2.0, 0.19), ("gds_over_id", 2.0, 2.01), ("mu_cox", 0.99, None), ("mu_cox", 4.01, None),
])
def test_query_just_outside_the_fitted_range_fails(small, query):
    name, length, value = query
    arguments = ("nfet", "tt", length) + (() if value is None else (value,))
    with pytest.raises(InputError, match="outside the fitted range"):
        getattr(small, name)(*arguments)


@pytest.mark.parametrize("query", [("vth", 1.0, 0.6), ("vth", 4.0, 0.0), ("vov", 4.0, 5e-6), ("gds_over_id", 1.0, 2.0)])
def test_query_on_the_edge_of_the_range_passes(small, query):
    name, length, value = query
    assert math.isfinite(getattr(small, name)("nfet", "tt", length, value))


def test_garbled_query_fails(small):
    with pytest.raises(InputError):
        small.vth("nfet", "tt", "4")
    with pytest.raises(InputError):
        small.vth("nfet", "tt", 4.0, float("nan"))
    with pytest.raises(InputError):
        small.vov("nfet", "tt", -1.0, 2e-6)


# SENSE OF THE FITTED TABLES
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("length", [1.0, 4.0])
def test_gds_over_id_is_larger_near_the_edge_than_at_mid_rail(fitted, corner, length):
    assert fitted.gds_over_id("nfet", corner, length, 0.3) > 3 * fitted.gds_over_id("nfet", corner, length, 1.65)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_vth_rises_with_vsb(fitted, kind):
    for corner in fitted.corners():
        for length in (0.5, 1.0, 4.0, 8.0):
            values = [fitted.vth(kind, corner, length, vsb) for vsb in (0.0, 0.15, 0.3, 0.45, 0.6)]
            assert all(b > a + 0.01 for a, b in zip(values, values[1:]))


def test_slow_cold_threshold_above_fast_hot(fitted):
    for kind in ("nfet", "pfet"):
        assert fitted.vth(kind, "ss_cold", 4.0) > fitted.vth(kind, "tt", 4.0) > fitted.vth(kind, "ff_hot", 4.0)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_threshold_plus_overdrive_gives_the_unit_bias(fitted, kind, corner):
    # vov comes from the gate sweep and vgs_unit from the separate operating-point search
    for length in (1.0, 4.0):
        density = 1e-6 / (0.84 / length)
        gate = fitted.vth(kind, corner, length) + fitted.vov(kind, corner, length, density)
        assert gate == pytest.approx(fitted.vgs_unit(kind, corner, length), abs=0.005)


def test_nfet_carries_the_unit_current_at_the_expected_gate_voltage(fitted):
    # W/L = 0.84/4 carries 1 uA at V_GS = 1.12 V in the typical corner
    gate = fitted.vth("nfet", "tt", 4.0) + fitted.vov("nfet", "tt", 4.0, UNIT_DENSITY)
    assert gate == pytest.approx(1.12, abs=0.01)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_vdsat_below_overdrive_in_strong_inversion(fitted, kind):
    # long-channel BSIM puts vdsat near V_GS - V_TH divided by a bulk-charge factor of 1.1 to 1.6
    for corner in fitted.corners():
        density = fitted.table(kind, corner)["density"][-2]
        overdrive = fitted.vov(kind, corner, 8.0, density)
        assert overdrive > 0.4
        assert 0.5 * overdrive < fitted.vdsat(kind, corner, 8.0, density) < 0.95 * overdrive


def test_gm_over_id_falls_with_density_in_strong_inversion(fitted):
    for kind in ("nfet", "pfet"):
        values = [fitted.gm_over_id(kind, "tt", 4.0, density) for density in (1e-6, 3e-6, 1e-5)]
        assert values[0] > values[1] > values[2]
