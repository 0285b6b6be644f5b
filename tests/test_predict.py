import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import tomli_w

from huesteer import InputError, cli, grouping, mismatch, order, predict, size
from huesteer.models import Models

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
UNITS = order.ROWS * order.COLUMNS
ORDER = order.switching_order()
UNARY = grouping.unary(ORDER, order.ROWS, order.COLUMNS)


@pytest.fixture(scope="module")
def models():
    return Models.load()


@pytest.fixture
def sizing(tmp_path):
    """The provisional sizing with the proof block's M_cs and switching order."""
    table = tomllib.loads((CASES / "sizing_provisional.toml").read_text())
    table["device"]["cs"].update(w=0.42, fingers=2, l=4.27)
    table["array"] = {"rows": order.ROWS, "columns": order.COLUMNS,
                      "order": [list(place) for place in order.switching_order()]}
    path = tmp_path / "sizing.toml"
    path.write_text(tomli_w.dumps(table))
    return path


def row_major():
    return [(row, column) for row in range(order.ROWS) for column in range(order.COLUMNS)]


# CLOSED FORMS
def test_largest_inl_against_the_brownian_bridge():
    # E[max |B|] of a bridge over N units of sigma s is sqrt(pi/2) ln 2 s sqrt(N); 63 steps read a little lower
    sigma = 0.02
    found = predict.simulate(UNARY, sigma)
    closed = math.sqrt(math.pi / 2) * math.log(2) * sigma * math.sqrt(UNITS)
    assert found.inl.mean() == pytest.approx(closed, rel=0.12)


def test_largest_dnl_against_the_largest_of_n_normals():
    # E[max |Z_i|] over N = 63 independent normals, integrated by hand, times s sqrt(1 - 1/N)
    sigma = 0.02
    x = np.linspace(0, 8, 8001)
    inside = np.array([math.erf(value / math.sqrt(2)) for value in x])
    expected = np.trapezoid(1 - inside ** UNITS, x) * sigma * math.sqrt(1 - 1 / UNITS)
    found = predict.simulate(UNARY, sigma)
    assert found.dnl.mean() == pytest.approx(expected, rel=0.03)


def test_unit_mismatch_is_one_unit_sigma():
    found = predict.simulate(UNARY, 0.02)
    assert found.unit_mismatch_pct == pytest.approx(2.0 * math.sqrt(1 - 1 / UNITS), rel=0.03)


def test_three_sigma_statistic_by_hand():
    assert predict.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0)


def test_statistics_scale_with_unit_sigma():
    small = predict.simulate(UNARY, 0.01)
    large = predict.simulate(UNARY, 0.02)
    assert large.inl_3sigma == pytest.approx(2 * small.inl_3sigma, rel=0.02)
    assert large.dnl_3sigma == pytest.approx(2 * small.dnl_3sigma, rel=0.02)


# GRADIENTS
def test_linear_gradient_along_a_line_by_hand():
    # units 1 + g (j - c) switched in order give INL_k = -g k (N - k) / 2, largest g 31 * 32 / 2 at N = 63
    line = [(0, column) for column in range(UNITS)]
    found = predict.simulate(grouping.unary(line, 1, UNITS), 0.0, draws=2, linear=(0.0, 1e-3))
    assert found.inl[0] == pytest.approx(1e-3 * 31 * 32 / 2, rel=1e-9)
    assert found.dnl[0] == pytest.approx(1e-3 * 31, rel=1e-9)


def test_switching_order_cancels_a_linear_gradient():
    gradient = (2e-3, 2e-3)
    centred = predict.simulate(UNARY, 0.0, draws=2, linear=gradient)
    rows = predict.simulate(grouping.unary(row_major(), order.ROWS, order.COLUMNS), 0.0, draws=2, linear=gradient)
    assert centred.inl[0] < 0.2 * rows.inl[0]


def test_quadratic_gradient_by_hand():
    # a single row of three units, switched from the middle out: units 1, 1 + q, 1 + q
    found = predict.simulate(grouping.unary([(0, 1), (0, 0), (0, 2)], 1, 3), 0.0, draws=2, quadratic=0.03)
    lsb = (3 + 2 * 0.03) / 3
    assert found.inl[0] == pytest.approx(abs(1 / lsb - 1), rel=1e-9)
    assert found.dnl[0] == pytest.approx(abs(1 / lsb - 1), rel=1e-9)


def test_no_gradient_by_default():
    plain = predict.simulate(UNARY, 0.02)
    zero = predict.simulate(UNARY, 0.02, linear=(0.0, 0.0), quadratic=0.0)
    assert np.array_equal(plain.inl, zero.inl)


# TARGET
def test_target_sigma_meets_the_design_targets():
    targets = predict.design_targets()
    assert targets == pytest.approx({"inl": 0.7, "dnl": 0.35})
    sigma, binding = predict.target_sigma(UNARY, targets["inl"], targets["dnl"])
    found = predict.simulate(UNARY, sigma)
    assert binding == "inl"
    assert found.inl_3sigma == pytest.approx(0.7, rel=0.01)
    assert found.dnl_3sigma < 0.35


@pytest.mark.parametrize("architecture, unary_bits, expected, binding", [
    ("unary", None, 0.0557, "inl"),
    ("binary", None, 0.0174, "dnl"),
    ("segmented", 3, 0.0278, "dnl"),
])
def test_grouping_targets(architecture, unary_bits, expected, binding):
    # the plan's statistic: 12.5 sigma_u for unary INL, 20.1 for binary DNL, 12.6 for 3 + 3 segmented DNL
    sigma, found = size.grouping_target(architecture, 6, unary_bits)
    assert sigma == pytest.approx(expected, rel=0.02) and found == binding


def test_spec_limits_are_read_from_the_limits_file(tmp_path):
    assert predict.spec_limits() == {"inl": 1.0, "dnl": 0.5}
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "dnl"\nfigure = "linearity.dnl_lsb"\nmax = 0.5\n')
    with pytest.raises(InputError, match="no limit for inl"):
        predict.spec_limits(limits)


# COMMAND
def test_main_prints_the_prediction(sizing, models, capsys):
    result = predict.main(sizing, models=models)
    out = capsys.readouterr().out
    assert result["unit_sigma"] == pytest.approx(mismatch.unit_sigma(models, "tt", 0.84, 4.27, 1e-6))
    assert "largest |INL|" in out and "largest |DNL|" in out and "unit_mismatch" in out
    assert f"{result['statistics'].inl_3sigma:.4f}" in out


def test_cli_predict_runs(sizing, capsys):
    assert cli.main(["predict", "--sizing", str(sizing)]) == 0
    assert "unit sigma" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "sizing file not found"),
    ("predict_garbled.toml", "not valid TOML"),
    ("predict_repeated_order.toml", "missing \\[\\(0, 2\\)\\]"),
    ("predict_outside_order.toml", "outside it"),
    ("predict_no_cs.toml", "no \\[device.cs\\]"),
    ("predict_text_width.toml", "w must be a positive number"),
])
def test_bad_sizing_fails(case, message):
    with pytest.raises(InputError, match=message):
        predict.read_sizing(CASES / case)


def test_cli_predict_on_a_garbled_sizing_fails(capsys):
    assert cli.main(["predict", "--sizing", str(CASES / "predict_garbled.toml")]) == 1
    assert "not valid TOML" in capsys.readouterr().err


def test_small_sizing_is_read():
    array = predict.read_sizing(CASES / "predict_line.toml")
    assert array.grouping.places() == [(0, 1), (0, 0), (0, 2)] and (array.width, array.length) == (0.84, 4.0)


def test_fingers_add_up_to_the_matching_width(sizing, tmp_path):
    assert predict.read_sizing(sizing).width == pytest.approx(0.84)
    table = tomllib.loads(sizing.read_text())
    for fingers, passed in ((4, True), (0, False), ("2", False)):
        table["device"]["cs"]["fingers"] = fingers
        path = tmp_path / f"fingers_{fingers}.toml"
        path.write_text(tomli_w.dumps(table))
        if passed:
            assert predict.read_sizing(path).width == pytest.approx(4 * 0.42)
        else:
            with pytest.raises(InputError, match="fingers must be a positive whole number"):
                predict.read_sizing(path)
