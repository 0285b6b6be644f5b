import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from huesteer import InputError, design, fit, mismatch, size
from huesteer.models import Models
from huesteer.spice import SpiceError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MODELS = ROOT / "models" / "g5v0d10v5.toml"
KIT = {"nfet": 8.2e-3, "pfet": 12e-3}  # sw_mm_vth0 of each device, per device, V um


@pytest.fixture(scope="module")
def models():
    return Models.load()


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(MODELS.read_text())["mismatch"]


# COMMITTED FIT AGAINST THE KIT
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_kit_declares_the_expected_threshold_mismatch(kind):
    assert mismatch.kit_declared(kind) == pytest.approx(KIT[kind])


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_fitted_a_vt_per_device_matches_the_kit(kind, committed):
    table = committed[kind]
    per_device = table["a_vt_pair"] / math.sqrt(2)
    assert per_device == pytest.approx(KIT[kind], rel=0.15)
    assert table["a_vt_device"] == pytest.approx(per_device, rel=1e-3)
    low, high = table["a_vt_pair_interval"]
    assert low < table["a_vt_pair"] < high


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_fitted_a_beta_is_consistent_with_none(kind, committed):
    # The kit shifts only the threshold, so the intercept must be small beside the threshold term
    table = committed[kind]
    low, high = table["a_beta_interval"]
    assert low <= 0 <= high
    assert abs(table["a_beta"]) < 0.5 * min(table["gm_over_id"]) * table["a_vt_pair"]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_plan_of_the_committed_fit(kind, committed):
    table = committed[kind]
    assert table["pairs"] >= 200
    assert len(set(zip(table["width"], table["length"]))) >= 4
    assert len(set(table["overdrive"])) >= 3


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gm_over_id_of_the_pairs_matches_the_models_table(kind, committed):
    # second source for gm/I_D: the DC tables at the density that the pairs ran at, W = 0.84 um points
    table = committed[kind]
    for width, own, tabulated in zip(table["width"], table["gm_over_id"], table["gm_over_id_table"]):
        if width == 0.84:
            assert own == pytest.approx(tabulated, rel=0.05)


def test_models_file_marks_the_mismatch_section_as_generated():
    text = MODELS.read_text()
    before, section = mismatch.split(text)
    assert section.startswith(mismatch.MARKER) and "huesteer fit --mismatch" in section.splitlines()[0]
    assert "[mismatch.nfet]" in section and "[mismatch.nfet]" not in before


# REDUCED LIVE FIT
@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    output = folder / "models.toml"
    shutil.copy(MODELS, output)
    fits = mismatch.run(output=output, workdir=folder / "work", kinds=("nfet",), pairs=30,
                        geometries=((0.84, 1.0), (2.0, 4.0)), overdrives=(0.1, 0.4), plots=False,
                        progress=lambda text: None)
    return fits, output


def test_reduced_fit_lands_near_the_kit(reduced):
    fits, output = reduced
    assert [fit.kind for fit in fits] == ["nfet"]
    assert fits[0].a_vt_device == pytest.approx(KIT["nfet"], rel=0.4)
    assert mismatch.coefficients(output)["nfet"].a_vt == pytest.approx(fits[0].a_vt, rel=1e-3)


def test_reduced_fit_keeps_the_dc_tables(reduced):
    _, output = reduced
    written, original = tomllib.loads(output.read_text()), tomllib.loads(MODELS.read_text())
    for key in ("fit", "nfet", "pfet"):
        assert written[key] == original[key]


def test_committed_file_refuses_a_reduced_plan(tmp_path):
    with pytest.raises(InputError, match="200 pairs"):
        mismatch.run(output=MODELS, workdir=tmp_path, pairs=30, plots=False)


# FIT ON KNOWN DRAWS
def synthetic(a_vt, a_beta, pairs=3000, seed=5):
    """Pair currents with threshold and beta shifts of known sigma, at the committed plan's points."""
    rng = np.random.default_rng(seed)
    points = [mismatch.Point(w, l, vov) for w, l in mismatch.GEOMETRIES for vov in mismatch.OVERDRIVES]
    gm_over_id = np.array([2 / (point.overdrive + 0.08) for point in points])
    current = np.empty((len(points), pairs, 2))
    for index, point in enumerate(points):
        per_device = 1 / math.sqrt(2 * point.width * point.length)
        shift = rng.normal(0, a_vt * per_device, (pairs, 2))
        beta = rng.normal(0, a_beta * per_device, (pairs, 2)) if a_beta else 0
        current[index] = 1e-6 * (1 + beta) * np.exp(-gm_over_id[index] * shift)
    gm = gm_over_id[:, None, None] * current[:, :mismatch.GM_PAIRS]
    return points, current, gm


def test_fit_recovers_a_known_threshold_mismatch():
    points, current, gm = synthetic(0.0116, 0.0)
    result = mismatch.fit_pairs("nfet", points, current, gm, bootstrap=200)
    assert result.a_vt == pytest.approx(0.0116, rel=0.05)
    assert result.a_vt_interval[0] < 0.0116 * 1.02 and result.a_vt_interval[1] > 0.0116 * 0.98
    assert abs(result.a_beta) < 0.01


def test_fit_separates_a_beta_term():
    points, current, gm = synthetic(0.0116, 0.05)
    result = mismatch.fit_pairs("nfet", points, current, gm, bootstrap=200)
    assert result.a_vt == pytest.approx(0.0116, rel=0.08)
    assert result.a_beta == pytest.approx(0.05, rel=0.3)


def test_fit_line_by_hand():
    slope, intercept = mismatch.fit_line([1.0, 2.0, 3.0], [5.0, 7.0, 9.0], [100, 100, 100])
    assert slope == pytest.approx(2.0) and intercept == pytest.approx(3.0)


def test_pair_ratio_by_hand():
    assert mismatch.pair_ratios(np.array([[1.1, 0.9]]))[0] == pytest.approx(0.2)
    assert mismatch.pair_ratios(np.array([[0.9, 1.1]]))[0] == pytest.approx(-0.2)


def test_falling_variance_fails():
    with pytest.raises(SpiceError, match="not positive"):
        mismatch.coefficients_from(-1e-4, 1e-3)


# NGSPICE OUTPUT
def printed(points=1, pairs=2):
    values, lines = {}, []
    for index in range(points):
        for pair in range(pairs):
            for side in "ab":
                name = mismatch.instance(index, pair, side)
                values[f"v{name}#branch"] = -1e-6
                lines.append(f"{mismatch.probe('nfet', name, 'gm')} = 1.0e-05")
    return values, "\n".join(lines)


def test_printed_currents_are_read():
    values, text = printed()
    current, gm = mismatch.read_probes(values, text, [mismatch.Point(1, 1, 0.1)], 2, "deck")
    assert current.shape == (1, 2, 2) and np.all(current == 1e-6) and np.all(gm == 1e-5)


def test_missing_current_fails():
    values, text = printed()
    del values["vx0_1b#branch"]
    with pytest.raises(SpiceError, match="no drain current for x0_1b"):
        mismatch.read_probes(values, text, [mismatch.Point(1, 1, 0.1)], 2, "deck")


def test_missing_gm_fails():
    values, text = printed()
    with pytest.raises(SpiceError, match="no gm"):
        mismatch.read_probes(values, text.rsplit("\n", 1)[0], [mismatch.Point(1, 1, 0.1)], 2, "deck")


def test_garbled_gm_line_fails():
    values, text = printed()
    with pytest.raises(SpiceError, match="unparsed"):
        mismatch.read_probes(values, text.replace("1.0e-05", "1.0e-05 S", 1), [mismatch.Point(1, 1, 0.1)], 2, "deck")


def test_dead_device_fails():
    values, text = printed()
    values["vx0_0a#branch"] = 0.0
    with pytest.raises(SpiceError, match="no current"):
        mismatch.read_probes(values, text, [mismatch.Point(1, 1, 0.1)], 2, "deck")


# MODELS FILE
def test_dc_refit_keeps_the_mismatch_tables(tmp_path):
    output = tmp_path / "models.toml"
    shutil.copy(MODELS, output)
    data = tomllib.loads(MODELS.read_text())
    fit.write_models({kind: data[kind] for kind in ("nfet", "pfet")}, output)
    assert tomllib.loads(output.read_text())["mismatch"] == data["mismatch"]
    assert mismatch.coefficients(output) == mismatch.coefficients(MODELS)


def test_dc_refit_refuses_an_unmarked_mismatch_table(tmp_path):
    output = tmp_path / "models.toml"
    shutil.copy(CASES / "mismatch_unmarked.toml", output)
    with pytest.raises(InputError, match="can't be kept"):
        fit.write_models({}, output)


@pytest.mark.parametrize("case, message", [
    ("mismatch_missing.toml", "no \\[mismatch\\] tables"),
    ("mismatch_garbled.toml", "must be a number"),
    ("mismatch_negative.toml", "not positive"),
    ("absent.toml", "not found"),
])
def test_bad_mismatch_tables_fail(case, message):
    with pytest.raises(InputError, match=message):
        mismatch.coefficients(CASES / case)


# UNIT SIGMA
def test_unit_sigma_against_the_kit_by_hand(models):
    # one device: gm/I_D times the kit's per-device sw_mm_vth0 over sqrt(W L)
    w, l = 0.84, 4.27
    gm_over_id = models.gm_over_id("nfet", "tt", l, 1e-6 * l / w)
    hand = gm_over_id * KIT["nfet"] / math.sqrt(w * l)
    assert mismatch.unit_sigma(models, "tt", w, l, 1e-6) == pytest.approx(hand, rel=0.05)


def test_unit_sigma_falls_with_area(models):
    small = mismatch.unit_sigma(models, "tt", 0.84, 4.0, 1e-6)
    large = mismatch.unit_sigma(models, "tt", 1.68, 8.0, 1e-6)
    assert large == pytest.approx(small / 2, rel=0.05)


def test_grow_meets_the_target_at_the_same_density(models):
    w, l = 0.84, 4.27
    start = mismatch.unit_sigma(models, "tt", w, l, 1e-6)
    width, length, sigma = mismatch.grow(models, "tt", w, l, 1e-6, start / 2)
    assert sigma <= start / 2
    assert width >= 0.84 and round(length * 100) == pytest.approx(length * 100, abs=1e-9)
    assert length / width == pytest.approx(l / w, rel=0.01)
    # one grid step narrower misses the target
    narrower = width - 0.01
    assert mismatch.unit_sigma(models, "tt", narrower, round(narrower * l / w, 2), 1e-6) > start / 2


def test_grow_keeps_a_size_that_already_meets_the_target(models):
    start = mismatch.unit_sigma(models, "tt", 0.84, 4.27, 1e-6)
    assert mismatch.grow(models, "tt", 0.84, 4.27, 1e-6, start * 1.01) == (0.84, 4.27, start)
    assert mismatch.grow(models, "tt", 0.84, 4.27, 1e-6, None) == (0.84, 4.27, start)


def test_grow_past_the_fitted_lengths_fails(models):
    with pytest.raises(InputError, match="longer than"):
        mismatch.grow(models, "tt", 0.84, 4.27, 1e-6, 0.003)


def test_sizer_grows_m_cs_for_a_tight_target(models):
    target = design.load(CASES / "mismatch_design_tight.toml")
    loose = design.load(ROOT / "designs" / "dac6_unary.toml")
    plan = size.size_equations(target, models)
    reference = size.size_equations(loose, models)
    cs, before = plan.devices["cs"], reference.devices["cs"]
    assert plan.vov_cs == reference.vov_cs
    assert cs.w > before.w and cs.l > before.l and cs.l / cs.w == pytest.approx(before.l / before.w, rel=0.01)
    assert plan.prediction["unit_sigma"] <= target.target_sigma < reference.prediction["unit_sigma"]
    assert plan.prediction["target_sigma"] == target.target_sigma
    table = size.sizing_table(plan, CASES / "mismatch_design_tight.toml")
    assert table["prediction"]["unit_sigma"] == pytest.approx(plan.prediction["unit_sigma"], rel=1e-4)


@pytest.mark.parametrize("shorter", [True, False])
def test_grow_up_to_exactly_the_longest_length(models, shorter):
    width, length, sigma = mismatch.grow(models, "tt", 0.84, 4.27, 1e-6, 0.02)
    if shorter:
        with pytest.raises(InputError, match="longer than"):
            mismatch.grow(models, "tt", 0.84, 4.27, 1e-6, 0.02, l_max=round(length - 0.01, 2))
    else:
        assert mismatch.grow(models, "tt", 0.84, 4.27, 1e-6, 0.02, l_max=length) == (width, length, sigma)
