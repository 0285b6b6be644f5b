import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
import tomli_w

from huesteer import InputError, check_sigma, check_spread, cli, grouping, mismatch, order, predict
from huesteer.fullscale import device_sigma
from huesteer.models import Models
from huesteer.spice import SpiceError

CASES = Path(__file__).parent / "cases"
ROOT_LIMITS = {name: Path(__file__).parent.parent / "signoff" / f"{name}.limits.toml"
               for name in ("dac6_unary", "dac6_binary")}
CORNERS = ["tt", "ss_cold", "ff_hot"]
# gm/I_D of one finger and V_DS of M_cs, as the nominal decks give them for the proof block's unit
POINTS = {"tt": (5.40, 0.46), "ss_cold": (6.05, 0.41), "ff_hot": (4.60, 0.55)}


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
    """Predicted unit sigma at tt from POINTS, and the unit_mismatch figure it gives."""
    array = predict.read_sizing(sizing)
    sigma = check_sigma.predictions(models, array, POINTS)["tt"]
    return sigma, predict.simulate(array.grouping, sigma).unit_mismatch_pct


@pytest.fixture
def known_points(monkeypatch):
    monkeypatch.setattr(check_sigma, "operating_points", lambda sizing, workdir, corners: dict(POINTS))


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
def exact_draws(shape, seed=3):
    """Normal draws of zero mean along the last axis whose pooled sigma about those means is exactly 1."""
    draws = np.random.default_rng(seed).standard_normal(shape)
    draws -= draws.mean(axis=-1, keepdims=True)
    return draws / np.sqrt(np.sum(draws ** 2) / (draws.size - draws.size // shape[-1]))


def fake_monte_carlo(sigma, gm_over_id=5.4, scale=1.0):
    """Unit currents of every deck whose pooled sigma is exactly the one asked for, each deck on its own bias."""
    def run(*args, **kwargs):
        draws = exact_draws((check_sigma.DECKS, check_sigma.UNITS_PER_DECK))
        bias = np.array([1.0, 1.02, 0.99, 1.01])[:, None]
        return scale * 1e-6 * bias * (1 + sigma * draws), gm_over_id
    return run


@pytest.mark.parametrize("scale, passed", [(1.14, True), (1.16, False), (0.86, True), (0.84, False)])
def test_main_judges_the_own_monte_carlo(monkeypatch, known_points, sizing, models, predicted, tmp_path, scale, passed):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0] * scale))
    assert check_sigma.main(sizing, None, tmp_path, models=models) is passed


def report_with(tmp_path, value):
    text = (CASES / "check_sigma_report_measured.json").read_text().replace("2.61", repr(value))
    path = tmp_path / "report.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("scale, passed", [(1.45, True), (1.55, False), (1 / 1.45, True), (1 / 1.55, False)])
def test_main_judges_the_report(monkeypatch, known_points, sizing, models, predicted, tmp_path, scale, passed):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0]))
    report = report_with(tmp_path, round(predicted[1] * scale, 6))
    assert check_sigma.main(sizing, report, tmp_path, models=models) is passed


@pytest.mark.parametrize("case", ["check_sigma_report_open.json", "check_sigma_report_garbled.json", "absent.json"])
def test_main_fails_on_a_report_without_the_figure(monkeypatch, known_points, sizing, models, tmp_path, case, capsys):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(0.026))
    assert check_sigma.main(sizing, CASES / case, tmp_path, models=models) is False
    assert "can't be compared" in capsys.readouterr().out


def test_main_fails_when_the_own_monte_carlo_cannot_run(monkeypatch, known_points, sizing, models, tmp_path, capsys):
    def broken(*args, **kwargs):
        raise SpiceError("ngspice is not on PATH")
    monkeypatch.setattr(check_sigma, "own_monte_carlo", broken)
    assert check_sigma.main(sizing, None, tmp_path, models=models) is False
    assert "can't run: ngspice is not on PATH: FAIL" in capsys.readouterr().out


def test_main_fails_on_a_bench_off_its_bias(monkeypatch, known_points, sizing, models, predicted, tmp_path):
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
    assert f"own Monte Carlo unit sigma ({check_sigma.UNITS} units" in out and out.rstrip().endswith("PASS")
    for corner in CORNERS:
        assert f"  {corner}: V_DS" in out


# REMOTE STACKS
def test_eight_copies_bias_the_own_monte_carlo(tmp_path):
    sizing = CASES / "sizing_eight_copies.toml"
    assert check_sigma.bias_currents(sizing) == (8e-6, 2e-6)
    currents, _ = check_sigma.own_monte_carlo(sizing, tmp_path, units=8, decks=1)
    assert currents.shape == (1, 8)
    assert currents.mean() == pytest.approx(1e-6, rel=0.05)
    netlist = (tmp_path / "netlist" / "dac6_unary_remote.spice").read_text()
    assert sum(1 for line in netlist.splitlines() if line.startswith("XMCS")) == 16


@pytest.mark.parametrize("ibn", [2e-6, 9e-6])
def test_bias_current_off_the_copies_fails(tmp_path, ibn):
    table = tomllib.loads((CASES / "sizing_eight_copies.toml").read_text())
    table["design"]["ibn"] = ibn
    path = tmp_path / "sizing.toml"
    path.write_text(tomli_w.dumps(table))
    with pytest.raises(InputError, match="the remote bias holds 8 stacks"):
        check_sigma.bias_currents(path)


# OWN MONTE CARLO SIZE
def test_own_monte_carlo_has_a_standard_error_of_two_percent():
    assert check_spread.standard_error(check_sigma.UNITS - check_sigma.DECKS + 1) <= 0.02
    assert check_spread.standard_error(check_sigma.UNITS - check_sigma.DECKS) > 0.0199
    assert check_sigma.UNITS == check_sigma.DECKS * check_sigma.UNITS_PER_DECK == 1256


def test_deck_bias_cancels_in_the_own_monte_carlo():
    draws = exact_draws((4, 300))
    currents = np.array([1.0, 1.05, 0.97, 1.02])[:, None] * (1 + 0.024 * draws)
    assert check_sigma.pooled_deck_sigma(currents) == pytest.approx(0.024, rel=1e-3)
    assert np.std(currents, ddof=1) / currents.mean() > 0.03


# PREDICTION
def test_prediction_by_hand(models, sizing):
    # 5.40 1/V times the per-pair A_VT over sqrt(2 W L) of both fingers; the nfet's negative intercept is left out
    array = predict.read_sizing(sizing)
    a_vt = mismatch.coefficients()["nfet"].a_vt
    assert mismatch.coefficients()["nfet"].a_beta < 0
    hand = 5.40 * a_vt / math.sqrt(2 * 0.84 * 4.27)
    assert check_sigma.predictions(models, array, POINTS)["tt"] == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(0.02379, rel=1e-3)


def test_sizer_leaves_out_a_negative_intercept(models):
    gm_over_id = models.gm_over_id("nfet", "tt", 4.27, 1e-6 * 4.27 / 0.84)
    hand = gm_over_id * mismatch.coefficients()["nfet"].a_vt / math.sqrt(2 * 0.84 * 4.27)
    assert mismatch.unit_sigma(models, "tt", 0.84, 4.27, 1e-6) == pytest.approx(hand, rel=1e-9)


def test_positive_intercept_still_counts():
    table = {"nfet": mismatch.Coefficients(a_vt=0.0118, a_beta=0.0125)}
    assert device_sigma(table, "nfet", 5.4, 0.84, 4.27) == pytest.approx(
        math.hypot(5.4 * 0.0118, 0.0125) / math.sqrt(2 * 0.84 * 4.27))


def test_operating_points_at_every_corner(sizing, tmp_path):
    points = check_sigma.operating_points(sizing, tmp_path, CORNERS)
    gm_over_id = {corner: points[corner][0] for corner in CORNERS}
    assert 5.0 < gm_over_id["tt"] < 5.8
    # the slow cold corner runs nearer weak inversion, the fast hot corner further from it
    assert gm_over_id["ss_cold"] > gm_over_id["tt"] > gm_over_id["ff_hot"]
    assert all(0.3 < vds < 0.8 for _, vds in points.values())


# POOLED CODE STEPS
def write_unit_run(root, sigmas, samples=30, seed=5):
    """Sample folders whose code steps have exactly the given pooled unit sigma (%) at each corner.

    Every sample carries its own common factor, as its remote copies would give it, and a current at code 0.
    """
    rng = np.random.default_rng(seed)
    for corner, sigma in sigmas.items():
        steps = 1 + sigma / 100 * exact_draws((samples, 63), seed=seed)
        for index, row in enumerate(steps, start=1):
            gain = 1e-6 * (1 + 0.03 * rng.standard_normal())
            currents = 2e-9 + gain * np.concatenate([[0.0], np.cumsum(row)])
            folder = root / f"{corner}_sample_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            text = "\n".join(f" {code:.10e}  {current:.10e} " for code, current in enumerate(currents))
            (folder / check_spread.IOUT_FILE).write_text(text + "\n")
    return root


def test_pooled_sigma_by_hand():
    # two samples of four codes; the LSB of each is its mean step
    sweeps = [[0.0, 1.1, 2.0, 3.0], [5.0, 7.0, 9.2, 11.0]]
    errors = [0.1 / 1.0, -0.1 / 1.0, 0.0, 0.0 / 2, 0.2 / 2, -0.2 / 2]
    sigma, steps = check_sigma.pooled_sigma(sweeps)
    assert steps == 6
    assert sigma == pytest.approx(math.sqrt(sum(e ** 2 for e in errors) / 4))


def test_endpoint_lsb_costs_one_degree_of_freedom_a_sample():
    # 2,000 samples of independent units: the pooled sigma must not read 1/63 low in variance
    rng = np.random.default_rng(11)
    steps = 1 + 0.025 * rng.standard_normal((2000, 63))
    sweeps = np.concatenate([np.zeros((2000, 1)), np.cumsum(steps, axis=1)], axis=1)
    sigma, _ = check_sigma.pooled_sigma(sweeps)
    assert sigma == pytest.approx(0.025, rel=0.006)


def test_pooled_run_reads_every_corner(tmp_path):
    root = write_unit_run(tmp_path / "linearity", {"tt": 2.37, "ss_cold": 2.80, "ff_hot": 1.96})
    found = check_sigma.pooled_run(root)
    assert list(found) == CORNERS
    for corner, value in {"tt": 2.37, "ss_cold": 2.80, "ff_hot": 1.96}.items():
        assert found[corner][0] * 100 == pytest.approx(value, rel=1e-6)
        assert found[corner][1] == 1890


@pytest.mark.parametrize("first, second, worst", [(1.08, 0.95, "tt"), (0.95, 1.08, "ss_cold"),
                                                   (0.93, 1.04, "tt"), (1.04, 0.93, "ss_cold")])
def test_worst_corner_is_furthest_from_one(first, second, worst):
    found = {"tt": check_sigma.within("tt", 2.0 * first, 2.0, 0.1),
             "ss_cold": check_sigma.within("ss_cold", 2.0 * second, 2.0, 0.1),
             "ff_hot": check_sigma.within("ff_hot", 2.0, 2.0, 0.1)}
    assert check_sigma.worst(found) == worst


def test_worst_of_no_corner_fails():
    with pytest.raises(InputError):
        check_sigma.worst({})


def pooled_case(tmp_path, predicted, corner, ratio, models, sizing):
    array = predict.read_sizing(sizing)
    sigmas = check_sigma.predictions(models, array, POINTS)
    measured = {name: 100 * value * (ratio if name == corner else 1.0) for name, value in sigmas.items()}
    return write_unit_run(tmp_path / "linearity", measured)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ratio, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_main_judges_the_pooled_sigma(monkeypatch, known_points, sizing, models, predicted, tmp_path, corner, ratio,
                                      passed, capsys):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0]))
    folder = pooled_case(tmp_path, predicted, corner, ratio, models, sizing)
    assert check_sigma.main(sizing, None, tmp_path, models=models, folder=folder) is passed
    out = capsys.readouterr().out
    assert f"worst corner {corner}" in out
    assert all(f"pooled code steps at {name} (1890 steps)" in out for name in CORNERS)


@pytest.mark.parametrize("damage, message", [
    ("absent", "no linearity run folders"),
    ("sample", "ff_hot lacks samples 12"),
    ("file", "can't read the sweep"),
    ("truncated", "holds 40 rows"),
    ("garbled", "line 33 is not two numbers"),
    ("binary", "can't read the sweep"),
])
def test_main_fails_on_a_damaged_run(monkeypatch, known_points, sizing, models, predicted, tmp_path, damage, message,
                                     capsys):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0]))
    folder = pooled_case(tmp_path, predicted, "tt", 1.0, models, sizing)
    sweep = folder / "ff_hot_sample_12" / check_spread.IOUT_FILE
    if damage == "absent":
        folder = tmp_path / "nothing"
    elif damage == "sample":
        shutil.rmtree(sweep.parent)
    elif damage == "file":
        sweep.unlink()
    elif damage == "truncated":
        sweep.write_text("".join(sweep.read_text().splitlines(keepends=True)[:40]))
    elif damage == "garbled":
        lines = sweep.read_text().splitlines(keepends=True)
        lines[32] = " 3.2000000000e+01  -nan(ind) \n"
        sweep.write_text("".join(lines))
    else:
        sweep.write_bytes(b"\xff\xfe\x00garbage")
    assert check_sigma.main(sizing, None, tmp_path, models=models, folder=folder) is False
    out = capsys.readouterr().out
    assert "pooled unit sigma can't be compared" in out and message in out


def test_main_without_folder_leaves_the_pooled_sigma_out(monkeypatch, known_points, sizing, models, predicted,
                                                         tmp_path, capsys):
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(predicted[0]))
    assert check_sigma.main(sizing, None, tmp_path, models=models) is True
    assert "pooled" not in capsys.readouterr().out


def test_main_fails_when_the_operating_points_cannot_run(monkeypatch, sizing, models, tmp_path, capsys):
    def broken(*args, **kwargs):
        raise SpiceError("ngspice is not on PATH")
    monkeypatch.setattr(check_sigma, "operating_points", broken)
    assert check_sigma.main(sizing, None, tmp_path, models=models) is False
    assert "no prediction: ngspice is not on PATH: FAIL" in capsys.readouterr().out


# TRIMMED SIGN-OFF RUN
RUN = CASES / "check_sigma_run"
RUN_LIMITS = CASES / "check_sigma_run_limits.toml"


def test_trimmed_run_by_hand():
    # the bench's own endpoint LSB, (I63 - I0) / 63, sample by sample
    found = check_sigma.pooled_run(RUN, RUN_LIMITS)
    for corner in CORNERS:
        total = 0.0
        for index in (1, 2, 3):
            rows = [line.split() for line in (RUN / f"{corner}_sample_{index}" / "linearity_iout.txt").read_text()
                    .splitlines() if line.strip()]
            current = [float(row[1]) for row in rows]
            lsb = (current[63] - current[0]) / 63
            total += sum(((current[code + 1] - current[code]) / lsb - 1) ** 2 for code in range(63))
        assert found[corner] == (pytest.approx(math.sqrt(total / (3 * 62))), 189)
    # the same draws at every corner scale with gm/I_D, highest at ss_cold
    assert found["ss_cold"][0] > found["tt"][0] > found["ff_hot"][0]


@pytest.mark.parametrize("case, message", [("check_sigma_truncated_iout.txt", "holds 40 rows"),
                                           ("check_sigma_garbled_iout.txt", "line 33 is not two numbers")])
def test_trimmed_run_with_a_bad_sweep_fails(tmp_path, case, message):
    folder = tmp_path / "linearity"
    shutil.copytree(RUN, folder)
    shutil.copy(CASES / case, folder / "ss_cold_sample_2" / check_spread.IOUT_FILE)
    with pytest.raises(InputError, match=message):
        check_sigma.pooled_run(folder, RUN_LIMITS)


def test_trimmed_run_without_a_sample_fails(tmp_path):
    folder = tmp_path / "linearity"
    shutil.copytree(RUN, folder)
    shutil.rmtree(folder / "tt_sample_3")
    with pytest.raises(InputError, match="tt lacks samples 3"):
        check_sigma.pooled_run(folder, RUN_LIMITS)


@pytest.mark.parametrize("fingers", ["two", 0, 1.5])
def test_garbled_finger_count_fails(tmp_path, fingers):
    table = tomllib.loads((CASES / "sizing_eight_copies.toml").read_text())
    table["device"]["cs"]["fingers"] = fingers
    path = tmp_path / "sizing.toml"
    path.write_text(tomli_w.dumps(table))
    with pytest.raises(InputError, match="fingers must be"):
        check_sigma.operating_points(path, tmp_path, CORNERS)


def test_sample_without_an_lsb_fails():
    with pytest.raises(InputError, match="no positive LSB"):
        check_sigma.pooled_sigma([np.linspace(0, 63e-6, 64), np.full(64, 1e-9)])


# GROUPED BLOCKS
def grouped_sizing(path, architecture, unary_bits=None):
    """The proof block's M_cs in a binary or segmented grouping, named after the block whose limits it takes."""
    table = tomllib.loads((CASES / "sizing_provisional.toml").read_text())
    table["device"]["cs"].update(w=0.42, fingers=2, l=4.27)
    table["design"]["name"] = "dac6_binary" if architecture == "binary" else "dac6_segmented"
    table["array"] = grouping.table(grouping.build(architecture, 6, unary_bits))
    path.write_text(tomli_w.dumps(table))
    return path


@pytest.fixture(scope="module")
def binary_sizing(tmp_path_factory):
    return grouped_sizing(tmp_path_factory.mktemp("binary") / "sizing.toml", "binary")


def write_group_run(root, block, sigmas, samples=30, seed=7):
    """Sample folders whose group currents have exactly the given pooled unit sigma (%) at each corner."""
    weights = np.array([block.weight(index) for index in range(len(block.inputs))], float)
    across = np.sqrt(weights) / np.linalg.norm(np.sqrt(weights))
    rng = np.random.default_rng(seed)
    for corner, sigma in sigmas.items():
        # errors of each sample are made orthogonal to sqrt(weights), so the sample's mean unit is exactly its gain
        draws = rng.standard_normal((samples, len(weights)))
        draws -= (draws @ across)[:, None] * across
        draws /= math.sqrt(np.sum(draws ** 2) / (draws.size - samples))
        for index, row in enumerate(draws, start=1):
            gain = 1e-6 * (1 + 0.03 * rng.standard_normal())
            currents = gain * (weights + sigma / 100 * np.sqrt(weights) * row)
            codes = 2e-9 + block.codes() @ currents
            folder = root / f"{corner}_sample_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            text = "\n".join(f" {code:.10e}  {current:.10e} " for code, current in enumerate(codes))
            (folder / check_spread.IOUT_FILE).write_text(text + "\n")
    return root


def test_group_steps_of_binary_and_segmented():
    assert check_sigma.group_steps(grouping.build("binary", 6)) == [(1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (32, 0)]
    segmented = grouping.build("segmented", 6, 3)
    assert check_sigma.group_steps(segmented) == [(8, 0), (16, 8), (24, 16), (32, 24), (40, 32), (48, 40), (56, 48),
                                                  (1, 0), (2, 0), (4, 0)]


def test_pooled_group_sigma_by_hand():
    # 3-bit binary, two samples; group currents 1.1, 1.9, 4.0 on a unit of 1, and 2.0, 4.2, 7.8 on a unit of 2
    block = grouping.build("binary", 3)
    sweeps = [block.codes() @ np.array(currents) + offset
              for currents, offset in (([1.1, 1.9, 4.0], 0.0), ([2.0, 4.2, 7.8], 0.5))]
    errors = [0.1, -0.1 / math.sqrt(2), 0.0, 0.0, 0.2 / (2 * math.sqrt(2)), -0.2 / (2 * 2)]
    sigma, count = check_sigma.pooled_group_sigma(sweeps, block)
    assert count == 6
    assert sigma == pytest.approx(math.sqrt(sum(error ** 2 for error in errors) / 4))
    assert sigma == pytest.approx(0.075)


def test_segmented_group_currents_by_hand():
    # 4 bits as 2 + 2: T[0] to T[2] of 4 units each, then B[0] and B[1]
    block = grouping.build("segmented", 4, 2)
    currents = np.array([4.4, 3.6, 4.0, 1.0, 2.0])
    sweep = 0.3 + block.codes() @ currents
    assert check_sigma.group_currents(sweep, block)[0] == pytest.approx(currents)
    errors = [0.4 / 2, -0.4 / 2, 0.0, 0.0, 0.0]
    sigma, count = check_sigma.pooled_group_sigma(sweep, block)
    assert count == 5 and sigma == pytest.approx(math.sqrt(sum(error ** 2 for error in errors) / 4))


@pytest.mark.parametrize("architecture, unary_bits, groups", [("binary", None, 6), ("segmented", 3, 10)])
def test_grouped_sigma_of_independent_units(architecture, unary_bits, groups):
    # 2,000 samples of independent units summed into their groups: no bias from the weights
    block = grouping.build(architecture, 6, unary_bits)
    rng = np.random.default_rng(13)
    units = 1 + 0.025 * rng.standard_normal((2000, 63))
    edges = np.cumsum([0] + [len(group) for group in block.groups])
    currents = np.stack([units[:, start:end].sum(axis=1) for start, end in zip(edges, edges[1:])], axis=1)
    sigma, count = check_sigma.pooled_group_sigma(currents @ block.codes().T, block)
    assert count == 2000 * groups
    assert sigma == pytest.approx(0.025, rel=0.02)


def test_group_bound_follows_the_count():
    # 30 samples of 6 groups, one degree of freedom lost a sample; 3 + 3 segmented has 10 groups
    assert check_sigma.group_bound(30 * 5) == pytest.approx(3 / math.sqrt(300))
    assert check_sigma.group_bound(30 * 5) == pytest.approx(0.173, abs=1e-3)
    assert check_sigma.group_bound(30 * 9) == pytest.approx(0.129, abs=1e-3)
    with pytest.raises(InputError):
        check_sigma.group_bound(1)


def test_sample_of_another_width_fails():
    with pytest.raises(InputError, match="holds 64 codes, not the 8"):
        check_sigma.group_currents(np.linspace(0, 63e-6, 64), grouping.build("binary", 3))


def test_grouped_sample_without_current_fails():
    with pytest.raises(InputError, match="no positive unit current"):
        check_sigma.pooled_group_sigma(np.full(64, 1e-9), grouping.build("binary", 6))


def grouped_case(tmp_path, models, sizing, ratios, seed=7):
    array = predict.read_sizing(sizing)
    sigmas = check_sigma.predictions(models, array, POINTS)
    measured = {name: 100 * value * ratios.get(name, 1.0) for name, value in sigmas.items()}
    return write_group_run(tmp_path / "linearity", array.grouping, measured, seed=seed)


def test_grouped_run_reads_every_corner(tmp_path):
    block = grouping.build("binary", 6)
    root = write_group_run(tmp_path / "linearity", block, {"tt": 2.37, "ss_cold": 2.80, "ff_hot": 1.96})
    found = check_sigma.pooled_run(root, ROOT_LIMITS["dac6_binary"], block)
    assert list(found) == CORNERS
    for corner, value in {"tt": 2.37, "ss_cold": 2.80, "ff_hot": 1.96}.items():
        assert found[corner] == (pytest.approx(value / 100, rel=1e-6), 180)


BOUND = 3 / math.sqrt(2 * 30 * 5)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ratio, passed", [(1 + BOUND - 0.001, True), (1 + BOUND + 0.001, False),
                                           (1 - BOUND + 0.001, True), (1 - BOUND - 0.001, False)])
def test_main_judges_the_grouped_sigma(monkeypatch, known_points, binary_sizing, models, tmp_path, corner, ratio,
                                       passed, capsys):
    sigma = check_sigma.predictions(models, predict.read_sizing(binary_sizing), POINTS)["tt"]
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(sigma))
    folder = grouped_case(tmp_path, models, binary_sizing, {corner: ratio})
    assert check_sigma.main(binary_sizing, None, tmp_path, models=models, folder=folder) is passed
    out = capsys.readouterr().out
    assert f"worst corner {corner}" in out
    assert all(f"pooled group currents at {name} (180 groups, 150 degrees of freedom)" in out for name in CORNERS)
    assert f"limits {1 - BOUND:.3f} to {1 + BOUND:.3f}" in out and "code steps" not in out


def test_main_judges_a_segmented_block(monkeypatch, known_points, models, tmp_path, capsys):
    # 3 + 3 segmented: 10 groups a sample, 270 degrees of freedom, a bound of 3 / sqrt(540)
    sizing = grouped_sizing(tmp_path / "sizing.toml", "segmented", 3)
    sigma = check_sigma.predictions(models, predict.read_sizing(sizing), POINTS)["tt"]
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(sigma))
    bound = 3 / math.sqrt(540)
    for ratio, passed in ((1 + bound - 0.001, True), (1 + bound + 0.001, False)):
        folder = grouped_case(tmp_path / f"{ratio:.4f}", models, sizing, {"ss_cold": ratio})
        assert check_sigma.main(sizing, None, tmp_path, models=models, folder=folder) is passed
        out = capsys.readouterr().out
        assert "pooled group currents at ss_cold (300 groups, 270 degrees of freedom)" in out
        assert f"limits {1 - bound:.3f} to {1 + bound:.3f}" in out


@pytest.mark.parametrize("ratios, worst", [
    ({"tt": 1.12, "ss_cold": 0.91}, "tt"), ({"tt": 0.91, "ss_cold": 1.12}, "ss_cold"),
    ({"tt": 0.88, "ff_hot": 1.10}, "tt"), ({"tt": 1.10, "ff_hot": 0.88}, "ff_hot"),
])
def test_grouped_worst_corner_in_both_orders(monkeypatch, known_points, binary_sizing, models, tmp_path, ratios, worst,
                                             capsys):
    sigma = check_sigma.predictions(models, predict.read_sizing(binary_sizing), POINTS)["tt"]
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(sigma))
    folder = grouped_case(tmp_path, models, binary_sizing, ratios)
    assert check_sigma.main(binary_sizing, None, tmp_path, models=models, folder=folder) is True
    assert f"worst corner {worst}" in capsys.readouterr().out


@pytest.mark.parametrize("damage, message", [
    ("file", "can't read the sweep"),
    ("truncated", "holds 40 rows"),
    ("garbled", "line 33 is not two numbers"),
    ("binary", "can't read the sweep"),
])
def test_main_fails_on_a_damaged_grouped_run(monkeypatch, known_points, binary_sizing, models, tmp_path, damage,
                                             message, capsys):
    sigma = check_sigma.predictions(models, predict.read_sizing(binary_sizing), POINTS)["tt"]
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(sigma))
    folder = grouped_case(tmp_path, models, binary_sizing, {})
    sweep = folder / "ss_cold_sample_4" / check_spread.IOUT_FILE
    if damage == "file":
        sweep.unlink()
    elif damage == "truncated":
        sweep.write_text("".join(sweep.read_text().splitlines(keepends=True)[:40]))
    elif damage == "garbled":
        lines = sweep.read_text().splitlines(keepends=True)
        lines[32] = " 3.2000000000e+01  -nan(ind) \n"
        sweep.write_text("".join(lines))
    else:
        sweep.write_bytes(b"\xff\xfe\x00garbage")
    assert check_sigma.main(binary_sizing, None, tmp_path, models=models, folder=folder) is False
    out = capsys.readouterr().out
    assert "pooled unit sigma can't be compared" in out and message in out


def test_grouped_block_without_limits_fails(monkeypatch, known_points, models, tmp_path, capsys):
    sizing = grouped_sizing(tmp_path / "sizing.toml", "binary")
    table = tomllib.loads(sizing.read_text())
    table["design"]["name"] = "nokit_block"
    sizing.write_text(tomli_w.dumps(table))
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(0.024))
    folder = write_group_run(tmp_path / "linearity", grouping.build("binary", 6), {"tt": 2.4})
    assert check_sigma.main(sizing, None, tmp_path, models=models, folder=folder) is False
    assert "no limits for block nokit_block" in capsys.readouterr().out


# REPORT OF A GROUPED BLOCK
def test_binary_report_figure_is_the_unit_of_bit_zero(models, binary_sizing):
    # code 1 minus code 0 turns on the one unit of B[0]; code 32 minus 31 would swing sqrt(63) units
    array = predict.read_sizing(binary_sizing)
    sigma = check_sigma.predictions(models, array, POINTS)["tt"]
    assert array.grouping.unit_code == 1
    assert predict.simulate(array.grouping, sigma).unit_mismatch_pct == pytest.approx(100 * sigma, rel=0.03)


@pytest.mark.parametrize("scale, passed", [(1.45, True), (1.55, False), (1 / 1.45, True), (1 / 1.55, False),
                                           (math.sqrt(63), False)])
def test_main_judges_a_binary_report(monkeypatch, known_points, binary_sizing, models, tmp_path, scale, passed, capsys):
    array = predict.read_sizing(binary_sizing)
    sigma = check_sigma.predictions(models, array, POINTS)["tt"]
    monkeypatch.setattr(check_sigma, "own_monte_carlo", fake_monte_carlo(sigma))
    expected = predict.simulate(array.grouping, sigma).unit_mismatch_pct
    report = report_with(tmp_path, round(expected * scale, 6))
    assert check_sigma.main(binary_sizing, report, tmp_path, models=models) is passed
    assert "sign-off spec.unit_mismatch (code 1 minus code 0)" in capsys.readouterr().out


# DNL AND INL AGAINST THE PREDICTION
def test_sample_linearity_by_hand():
    # one sample of four codes: LSB 1, steps 1.2, 0.8, 1.0, code 1 sits 0.2 high
    dnl, inl = check_sigma.sample_linearity([[0.0, 1.2, 2.0, 3.0]])
    assert dnl[0] == pytest.approx(0.2) and inl[0] == pytest.approx(0.2)


def test_sample_linearity_is_the_statistic_of_predict():
    # the draws of predict.simulate, turned into code currents through the order, give its own figures
    unary = grouping.unary(order.switching_order(), order.ROWS, order.COLUMNS)
    rng = np.random.default_rng(4)
    cells = 1 + 0.02 * rng.standard_normal((200, order.ROWS, order.COLUMNS))
    places = np.array(order.switching_order())
    steps = cells[:, places[:, 0], places[:, 1]]
    sweeps = np.concatenate([np.zeros((200, 1)), np.cumsum(steps, axis=1)], axis=1)
    dnl, inl = check_sigma.sample_linearity(sweeps)
    found = predict.simulate(unary, 0.02, draws=200, seed=4)
    assert predict.three_sigma(dnl) == pytest.approx(found.dnl_3sigma, rel=1e-9)
    assert predict.three_sigma(inl) == pytest.approx(found.inl_3sigma, rel=1e-9)


def test_flat_sample_fails():
    with pytest.raises(InputError, match="no positive LSB"):
        check_sigma.sample_linearity([[1.0, 1.0, 1.0]])


def scaled_run(root, sigma, scale):
    """A unary run whose code currents give exactly the statistic of predict at sigma, times scale in error."""
    rng = np.random.default_rng(9)
    for corner in CORNERS:
        steps = 1 + scale * sigma * rng.standard_normal((30, 63))
        for index, row in enumerate(steps, start=1):
            folder = root / f"{corner}_sample_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            currents = 1e-6 * np.concatenate([[0.0], np.cumsum(row)])
            text = "\n".join(f" {code:.10e}  {current:.10e} " for code, current in enumerate(currents))
            (folder / check_spread.IOUT_FILE).write_text(text + "\n")
    return root


@pytest.mark.parametrize("scale, passed", [(1.0, True), (2.0, False), (0.5, False)])
def test_linearity_run_catches_a_factor_of_two(tmp_path, scale, passed):
    unary = grouping.unary(order.switching_order(), order.ROWS, order.COLUMNS)
    root = scaled_run(tmp_path / "linearity", 0.025, scale)
    found = check_sigma.linearity_run(root, check_sigma.limits_of("dac6_unary"), unary,
                                      {corner: 0.025 for corner in CORNERS})
    assert len(found) == 6 and all(comparison.unit == "LSB" for comparison in found)
    assert all(comparison.passed for comparison in found) is passed


def test_linearity_run_without_a_prediction_fails(tmp_path):
    unary = grouping.unary(order.switching_order(), order.ROWS, order.COLUMNS)
    root = scaled_run(tmp_path / "linearity", 0.025, 1.0)
    with pytest.raises(InputError, match="no prediction at ss_cold"):
        check_sigma.linearity_run(root, check_sigma.limits_of("dac6_unary"), unary, {"tt": 0.025, "ff_hot": 0.025})
