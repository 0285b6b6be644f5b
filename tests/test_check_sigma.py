import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import tomli_w

from huesteer import InputError, check_sigma, cli, mismatch, order, predict
from huesteer.models import Models
from huesteer.spice import SpiceError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def models():
    return Models.load()


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    """The provisional sizing with the proof block's M_cs and switching order."""
    table = tomllib.loads((CASES / "sizing_provisional.toml").read_text())
    table["device"]["cs"].update(w=0.42, fingers=2, l=4.27)
    table["array"] = {"rows": order.ROWS, "columns": order.COLUMNS,
                      "order": [list(place) for place in order.switching_order()]}
    path = tmp_path_factory.mktemp("sizing") / "sizing.toml"
    path.write_text(tomli_w.dumps(table))
    return path


@pytest.fixture(scope="module")
def predicted(sizing, models):
    array = predict.read_sizing(sizing)
    sigma = mismatch.unit_sigma(models, "tt", array.width, array.length, array.lsb_current)
    return sigma, predict.simulate(array.order, array.rows, array.columns, sigma).unit_mismatch_pct


# JUDGEMENT
@pytest.mark.parametrize("ratio, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False), (1.0, True)])
def test_own_monte_carlo_tolerance(ratio, passed):
    # the prediction below the measurement (ratio above 1) and above it (ratio below 1)
    assert check_sigma.within("own", 2.0 * ratio, 2.0).passed is passed
    assert check_sigma.within("own", 2.0 * ratio, 2.0).ratio == pytest.approx(ratio)


@pytest.mark.parametrize("ratio, passed", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_report_factor(ratio, passed):
    assert check_sigma.within_factor("report", 2.5 * ratio, 2.5).passed is passed


@pytest.mark.parametrize("measured, predicted", [(0.0, 2.0), (2.0, 0.0), (-2.0, 2.0), (math.nan, 2.0), (2.0, math.inf)])
def test_unusable_values_fail(measured, predicted):
    assert not check_sigma.within("own", measured, predicted).passed


def test_comparison_prints_ratio_and_verdict():
    text = str(check_sigma.within("own Monte Carlo", 2.3, 2.0))
    assert "ratio 1.150" in text and text.endswith("pass")
    assert str(check_sigma.within("own Monte Carlo", 2.4, 2.0)).endswith("FAIL")


# SIGN-OFF REPORT
def test_extracted_figure_is_read():
    assert check_sigma.report_figure(CASES / "check_sigma_report_measured.json") == ("spec.unit_mismatch", 2.61)


def test_schematic_figure_is_read():
    found = check_sigma.report_figure(CASES / "check_sigma_report_schematic.json")
    assert found == ("spec.unit_mismatch.schematic", 2.61)


@pytest.mark.parametrize("case, message", [
    ("check_sigma_report_open.json", "no unit_mismatch figure \\(stretch row unit_mismatch, not measured"),
    ("check_sigma_report_garbled.json", "can't read the report"),
    ("check_sigma_report_text_value.json", "not a positive sigma"),
    ("check_sigma_report_zero.json", "not a positive sigma"),
    ("check_sigma_report_no_spec.json", "no spec check"),
    ("check_sigma_report_disagree.json", "among the figures"),
    ("absent.json", "no such report"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(InputError, match=message):
        check_sigma.report_figure(CASES / case)


# COMMAND, OWN MONTE CARLO REPLACED BY KNOWN CURRENTS
def fake_monte_carlo(sigma, gm_over_id=5.8, scale=1.0):
    """Unit currents whose sigma is exactly the one asked for."""
    def run(*args, **kwargs):
        draws = np.random.default_rng(3).standard_normal(check_sigma.UNITS)
        draws = (draws - draws.mean()) / draws.std(ddof=1)
        return scale * 1e-6 * (1 + sigma * draws), gm_over_id
    return run


@pytest.mark.parametrize("scale, passed", [(1.14, True), (1.16, False), (0.86, True), (0.84, False)])
def test_main_judges_the_own_monte_carlo(monkeypatch, sizing, models, predicted, tmp_path, scale, passed):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0] * scale))
    assert check_sigma.main(sizing, None, tmp_path, models=models) is passed


def report_with(tmp_path, value):
    text = (CASES / "check_sigma_report_measured.json").read_text().replace("2.61", repr(value))
    path = tmp_path / "report.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("scale, passed", [(1.45, True), (1.55, False), (1 / 1.45, True), (1 / 1.55, False)])
def test_main_judges_the_report(monkeypatch, sizing, models, predicted, tmp_path, scale, passed):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0]))
    report = report_with(tmp_path, round(predicted[1] * scale, 6))
    assert check_sigma.main(sizing, report, tmp_path, models=models) is passed


@pytest.mark.parametrize("case", ["check_sigma_report_open.json", "check_sigma_report_garbled.json", "absent.json"])
def test_main_fails_on_a_report_without_the_figure(monkeypatch, sizing, models, tmp_path, case, capsys):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(0.026))
    assert check_sigma.main(sizing, CASES / case, tmp_path, models=models) is False
    assert "can't be compared" in capsys.readouterr().out


def test_main_fails_when_the_own_monte_carlo_cannot_run(monkeypatch, sizing, models, tmp_path, capsys):
    def broken(*args, **kwargs):
        raise SpiceError("ngspice is not on PATH")
    monkeypatch.setattr(check_sigma, "own_monte_carlo", broken)
    assert check_sigma.main(sizing, None, tmp_path, models=models) is False
    assert "can't run: ngspice is not on PATH: FAIL" in capsys.readouterr().out


def test_main_fails_on_a_bench_off_its_bias(monkeypatch, sizing, models, predicted, tmp_path):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0], scale=0.85))
    assert check_sigma.main(sizing, None, tmp_path, models=models) is False


def test_main_fails_on_a_garbled_sizing(tmp_path):
    assert check_sigma.main(CASES / "predict_garbled.toml", None, tmp_path) is False


def test_unread_unit_current_fails():
    values = {f"vout{index}#branch": -1e-6 for index in range(3)}
    values["cs_gm_over_id"] = 5.8
    del values["vout1#branch"]
    with pytest.raises(SpiceError, match="vout1#branch"):
        check_sigma.read_currents(values, 3, "deck")


def test_unit_without_current_fails():
    values = {f"vout{index}#branch": -1e-6 for index in range(3)}
    values.update({"vout2#branch": 1e-9, "cs_gm_over_id": 5.8})
    with pytest.raises(SpiceError, match="carry no current"):
        check_sigma.read_currents(values, 3, "deck")


# LIVE
def test_own_monte_carlo_against_the_prediction(sizing, tmp_path, capsys):
    assert cli.main(["check-sigma", "--sizing", str(sizing), "--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "own Monte Carlo unit sigma (400 units" in out and out.rstrip().endswith("PASS")


# REMOTE STACKS
def test_eight_copies_bias_the_own_monte_carlo(tmp_path):
    sizing = CASES / "sizing_eight_copies.toml"
    assert check_sigma.bias_currents(sizing) == (8e-6, 2e-6)
    currents, _ = check_sigma.own_monte_carlo(sizing, tmp_path, units=8)
    assert len(currents) == 8
    assert currents.mean() == pytest.approx(1e-6, rel=0.05)
    netlist = (tmp_path / "netlist" / "remote_bias.spice").read_text()
    assert sum(1 for line in netlist.splitlines() if line.startswith("XMCS")) == 16


@pytest.mark.parametrize("ibn", [2e-6, 9e-6])
def test_bias_current_off_the_copies_fails(tmp_path, ibn):
    table = tomllib.loads((CASES / "sizing_eight_copies.toml").read_text())
    table["design"]["ibn"] = ibn
    path = tmp_path / "sizing.toml"
    path.write_text(tomli_w.dumps(table))
    with pytest.raises(InputError, match="the remote bias holds 8 stacks"):
        check_sigma.bias_currents(path)
