import importlib.util
from pathlib import Path

import pytest

from huesteer import InputError
from huesteer.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("reference_crossings", ROOT / "doc" / "beta_reference_crossings.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def falling(scale=1.0):
    """A curve that goes as 1 / R, 4 uA at 250 kohm."""
    return [scale * 1.0 / value for value in study.SWEEP]


# INTERPOLATION

def test_current_on_and_between_swept_points():
    curve = falling()
    assert study.current(curve, study.SWEEP[5]) == pytest.approx(curve[5])
    middle = (study.SWEEP[10] * study.SWEEP[11]) ** 0.5
    assert study.current(curve, middle) == pytest.approx(1.0 / middle)


@pytest.mark.parametrize("resistance", [study.SWEEP[0] * 0.999, study.SWEEP[-1] * 1.001])
def test_current_just_outside_the_sweep_fails(resistance):
    with pytest.raises(InputError, match="outside the sweep"):
        study.current(falling(), resistance)


# MARGIN

def test_margin_takes_the_nearer_bound_in_either_order():
    near_top = [5.0e-6, 3.5e-6]
    near_bottom = [2.9e-6, 4.5e-6]
    assert study.margin(near_top) == pytest.approx(5.2 / 5.0 - 1)
    assert study.margin(list(reversed(near_top))) == pytest.approx(5.2 / 5.0 - 1)
    assert study.margin(near_bottom) == pytest.approx(2.9 / 2.8 - 1)
    assert study.margin(list(reversed(near_bottom))) == pytest.approx(2.9 / 2.8 - 1)


def test_margin_just_past_each_bound_is_negative():
    assert study.margin([5.21e-6, 4.0e-6]) < 0
    assert study.margin([2.79e-6, 4.0e-6]) < 0


# CENTRING

def loop_with(curves_by_corner):
    loop = study.Loop("test", 2, study.sizer.STACK)
    return loop, {(loop.name, name): curve for name, curve in curves_by_corner.items()}


def test_centring_leaves_equal_margins():
    names = [corner.name for corner in study.CORNERS]
    loop, curves = loop_with({name: falling() for name in names})
    profile = {name: 1.0 for name in names}
    profile[names[1]], profile[names[2]] = 1.2, 0.8
    resistance, values = study.centred(curves, loop, profile)
    top, bottom = max(values.values()), min(values.values())
    assert top / bottom == pytest.approx(1.5, rel=1e-6)
    assert study.HIGH / top == pytest.approx(bottom / study.LOW, rel=1e-6)


def test_centring_fails_where_the_sweep_cannot_reach():
    names = [corner.name for corner in study.CORNERS]
    loop, curves = loop_with({name: falling(1e-3) for name in names})
    with pytest.raises(InputError, match="no R1 within the sweep"):
        study.centred(curves, loop, {name: 1.0 for name in names})


# CARD COEFFICIENTS

def test_card_factor_of_xhigh_po_follows_its_sheet_and_temperature():
    corners = {corner.name: corner for corner in study.CORNERS}
    assert study.card_factor("xhigh_po", corners["tt"]) == pytest.approx(1.0)
    hot = study.card_factor("xhigh_po", corners["ff_hot_passives_high"])
    cold = study.card_factor("xhigh_po", corners["ss_cold_passives_low"])
    assert hot < 0.8 and cold > 1.15


def test_card_factor_of_an_unknown_kind_fails():
    with pytest.raises(KeyError):
        study.card_factor("res_unknown", study.CORNERS[0])


# NGSPICE OUTPUT

def test_a_loop_that_sits_off_fails(monkeypatch):
    names = [f"iref_{index}" for index in range(len(study.SWEEP))]
    values = dict(zip(names, falling()))
    values[names[3]] = 1e-12
    monkeypatch.setattr(study, "run_many", lambda jobs: [dict(values) for _ in jobs])
    with pytest.raises(SpiceError, match="sat off"):
        study.measure_loops([study.Loop("test", 2, study.sizer.STACK)])


def test_a_loop_whose_current_does_not_fall_fails(monkeypatch):
    names = [f"iref_{index}" for index in range(len(study.SWEEP))]
    values = dict(zip(names, falling()))
    values[names[20]] = values[names[19]] * 1.01
    monkeypatch.setattr(study, "run_many", lambda jobs: [dict(values) for _ in jobs])
    with pytest.raises(SpiceError, match="does not fall"):
        study.measure_loops([study.Loop("test", 2, study.sizer.STACK)])


def test_a_missing_value_fails(monkeypatch):
    names = [f"iref_{index}" for index in range(len(study.SWEEP) - 1)]
    monkeypatch.setattr(study, "run_many", lambda jobs: [dict(zip(names, falling())) for _ in jobs])
    with pytest.raises(SpiceError, match="printed no value"):
        study.measure_loops([study.Loop("test", 2, study.sizer.STACK)])


def test_a_resistor_with_no_current_fails(monkeypatch):
    values = {f"r_{kind.name}": 240e3 for kind in study.KINDS}
    values["r_generic_pd"] = float("inf")
    monkeypatch.setattr(study, "run_many", lambda jobs: [dict(values) for _ in jobs])
    with pytest.raises(SpiceError, match="non-finite"):
        study.measure_resistors()
