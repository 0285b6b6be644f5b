from pathlib import Path

import numpy as np
import pytest

from huesteer import InputError, fit, spice
from huesteer.models import Models
from huesteer.spice import SpiceError

CASES = Path(__file__).parent / "cases"
LENGTH = 4.0
W_OVER_L = fit.WIDTH / LENGTH


@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    """The nfet at tt and one length, simulated once for the whole module."""
    corner = spice.corners()["tt"]
    sweeps = fit.sweep("nfet", corner, tmp_path_factory.mktemp("fit"), lengths=(LENGTH,))
    return sweeps, fit.characterise(sweeps)


# CHECKS AGAINST THE SWEEP DATA BY HAND
def test_square_law_matches_two_point_hand_calculation(reduced):
    sweeps, table = reduced
    vth = table["vth"][0][0]
    current = sweeps.current[0, 0]
    low = int(np.argmin(np.abs(sweeps.vgs - (vth + 0.3))))
    high = int(np.argmin(np.abs(sweeps.vgs - (vth + 0.7))))
    slope = (np.sqrt(current[high]) - np.sqrt(current[low])) / (sweeps.vgs[high] - sweeps.vgs[low])
    hand_vth = sweeps.vgs[low] - np.sqrt(current[low]) / slope
    hand_mu_cox = 2 * slope ** 2 / W_OVER_L
    assert vth == pytest.approx(hand_vth, abs=0.01)
    assert table["mu_cox"][0] == pytest.approx(hand_mu_cox, rel=0.05)
    assert 0.6 < vth < 1.0 and 3e-5 < table["mu_cox"][0] < 3e-4


def test_body_effect_raises_the_threshold(reduced):
    _, table = reduced
    row = table["vth"][0]
    assert list(row) == sorted(row)
    assert 0.1 < row[-1] - row[0] < 0.4


def test_gm_over_id_matches_slope_of_log_current(reduced):
    sweeps, table = reduced
    current = sweeps.current[0, 0]
    k = int(np.argmin(np.abs(current - 1e-6)))
    hand = (np.log(current[k + 1]) - np.log(current[k - 1])) / (sweeps.vgs[k + 1] - sweeps.vgs[k - 1])
    density = current[k] / W_OVER_L
    assert np.interp(density, table["density"], table["gm_over_id"][0]) == pytest.approx(hand, rel=0.03)


def test_overdrive_matches_the_sweep(reduced):
    sweeps, table = reduced
    density = 1e-6 / W_OVER_L
    gate = np.interp(1e-6, sweeps.current[0, 0], sweeps.vgs)
    overdrive = np.interp(density, table["density"], table["vov"][0])
    assert overdrive == pytest.approx(gate - table["vth"][0][0], abs=0.005)
    assert gate == pytest.approx(sweeps.vgs_unit[0], abs=0.005)


@pytest.mark.parametrize("vds", [0.3, 1.65])
def test_gds_over_id_matches_slope_of_output_current(reduced, vds):
    sweeps, table = reduced
    k = int(np.argmin(np.abs(sweeps.vds - vds)))
    current = sweeps.output_current[0]
    hand = (current[k + 1] - current[k - 1]) / (sweeps.vds[k + 1] - sweeps.vds[k - 1]) / current[k]
    assert np.interp(vds, table["vds"], table["gds_over_id"][0]) == pytest.approx(hand, rel=0.03)


def test_bias_search_reaches_the_unit_current(reduced):
    sweeps, _ = reduced
    k = int(np.argmin(np.abs(sweeps.vds - fit.DRAIN)))
    assert sweeps.output_current[0, k] == pytest.approx(1e-6, rel=1e-3)


# SQUARE-LAW FIT ON A KNOWN CURVE
def square_law_sweep(top=3.0, vth=0.8, mu_cox=1e-4):
    vgs = np.round(np.arange(0.0, top + 1e-9, 0.01), 6)
    current = 0.5 * mu_cox * W_OVER_L * np.maximum(vgs - vth, 0) ** 2 + 1e-12 * np.exp(vgs)
    return vgs, current


def test_square_law_recovers_a_known_curve():
    vth, mu_cox = fit.square_law(*square_law_sweep(), W_OVER_L)
    assert vth == pytest.approx(0.8, abs=1e-3)
    assert mu_cox == pytest.approx(1e-4, rel=1e-2)


def test_square_law_gives_the_same_fit_in_either_order():
    vgs, current = square_law_sweep()
    forward = fit.square_law(vgs, current, W_OVER_L)
    backward = fit.square_law(vgs[::-1], current[::-1], W_OVER_L)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_square_law_needs_the_whole_window():
    fit.square_law(*square_law_sweep(top=0.8 + 0.72), W_OVER_L)
    with pytest.raises(SpiceError, match="fewer than 5 points"):
        fit.square_law(*square_law_sweep(top=0.8 + 0.68), W_OVER_L)


def test_square_law_rejects_garbled_sweeps():
    vgs, current = square_law_sweep()
    broken = current.copy()
    broken[200] = np.nan
    with pytest.raises(SpiceError, match="non-finite"):
        fit.square_law(vgs, broken, W_OVER_L)
    bent = current.copy()
    bent[150] = bent[149] / 2
    with pytest.raises(SpiceError, match="rise strictly"):
        fit.square_law(vgs, bent, W_OVER_L)
    with pytest.raises(SpiceError, match="at least 8"):
        fit.square_law(vgs[:5], current[:5], W_OVER_L)


# TABLES FROM A SYNTHETIC DEVICE
def synthetic(vdsat=0.5):
    """Sweeps of an EKV-shaped device with a flat vdsat, enough to exercise the table checks."""
    vgs = np.round(np.arange(0.0, fit.GATE_TOP + 1e-9, fit.GATE_STEP), 6)
    thermal = 2 * 1.3 * 0.0259
    current = np.array([[2 * 1.3 * 1e-4 * W_OVER_L * 0.0259 ** 2
                         * np.log1p(np.exp((vgs - 0.8 - 0.1 * vsb) / thermal)) ** 2 for vsb in fit.SOURCE_BULK]])
    vds = np.round(np.arange(fit.OUTPUT_RANGE[0], fit.OUTPUT_RANGE[1] + 1e-9, fit.OUTPUT_STEP), 6)
    return fit.Sweeps(kind="nfet", corner=spice.corners()["tt"], lengths=(LENGTH,), source_bulk=fit.SOURCE_BULK,
                      vgs=vgs, current=current, gm=np.gradient(current[0, 0], vgs)[None, :],
                      vdsat=np.full((1, len(vgs)), vdsat), vds=vds,
                      output_current=np.full((1, len(vds)), 1e-6), gds=(1e-8 / vds)[None, :],
                      vgs_unit=np.array([1.1]))


def test_synthetic_device_fits_by_hand():
    table = fit.characterise(synthetic())
    assert table["vth"][0][0] < table["vth"][0][-1]
    assert table["gds_over_id"][0][0] == pytest.approx(1e-8 / 0.1 / 1e-6, rel=1e-9)
    assert list(table["vds"][[0, -1]]) == [0.1, 2.5]


def test_density_table_must_stay_in_saturation():
    limit = fit.DRAIN - fit.SATURATION_MARGIN
    fit.characterise(synthetic(vdsat=limit - 0.01))
    with pytest.raises(SpiceError, match="vdsat"):
        fit.characterise(synthetic(vdsat=limit + 0.01))


def test_gate_sweep_must_cover_the_density_table():
    sweeps = synthetic()
    sweeps.current = sweeps.current * 1e-3
    with pytest.raises(SpiceError, match="density table"):
        fit.characterise(sweeps)


@pytest.mark.parametrize("reached, worst", [([1.0009e-6, 1.002e-6], 8.0), ([1.002e-6, 1.0009e-6], 4.0)])
def test_unit_current_check_names_the_worst_length(reached, worst):
    with pytest.raises(SpiceError, match=f"L = {worst:g} um"):
        fit.check_unit(np.array(reached), (4.0, 8.0), "nfet tt")


def test_unit_current_check_limits():
    fit.check_unit(np.array([1.0009e-6, 0.9991e-6]), (4.0, 8.0), "nfet tt")
    for value in (1.0011e-6, 0.9989e-6, float("nan")):
        with pytest.raises(SpiceError):
            fit.check_unit(np.array([value]), (4.0,), "nfet tt")


# SWEEP FILES
def test_wrdata_reader_reads_named_columns():
    columns = fit.read_wrdata(CASES / "fit_wrdata_good.txt", ["t0_0", "g0"])
    assert list(columns["scale"]) == [0.0, 0.01, 0.02]
    assert columns["g0"][2] == pytest.approx(2.88e-11)


@pytest.mark.parametrize("name, message", [
    ("fit_wrdata_garbled.txt", "unparsed"), ("fit_wrdata_columns.txt", "expected columns"),
    ("fit_wrdata_short.txt", "columns, expected"), ("fit_wrdata_nan.txt", "non-finite"),
    ("fit_wrdata_absent.txt", "can't read"),
])
def test_wrdata_reader_rejects_bad_files(name, message):
    with pytest.raises(SpiceError, match=message):
        fit.read_wrdata(CASES / name, ["t0_0", "g0"])


# DECK AND FRONT END
def test_pfet_deck_runs_with_reversed_signs():
    text = fit.deck("pfet", spice.corners()["ss_cold"], lengths=(1.0,))
    assert text.startswith("* huesteer fit: pfet")
    assert "vb4 b4 0 0.6" in text and "vd d 0 -1.65" in text
    assert "dc vg 0 -4.0 -0.01" in text and "alter vgo0 dc = -$vu0" in text
    assert ".lib" in text and " ss\n" in text


def test_unknown_corner_and_device_fail(tmp_path):
    with pytest.raises(InputError, match="corner"):
        fit.run_dc(tmp_path / "models.toml", tmp_path, corners=["nocorner"], plots=False)
    with pytest.raises(InputError, match="device"):
        fit.run_dc(tmp_path / "models.toml", tmp_path, corners=["tt"], kinds=("nokit",), plots=False)


def test_models_file_round_trip(tmp_path):
    table = fit.characterise(synthetic())
    path = fit.write_models({"nfet": {"tt": table}, "pfet": {"tt": table}}, tmp_path / "models.toml")
    assert "huesteer fit --dc" in path.read_text().splitlines()[0]
    models = Models.load(path, corners=["tt"])
    assert models.vth("nfet", "tt", LENGTH) == pytest.approx(table["vth"][0][0], abs=1e-3)
    table["mu_cox"][0] = np.inf
    with pytest.raises(SpiceError, match="non-finite"):
        fit.write_models({"nfet": {"tt": table}}, tmp_path / "bad.toml")


def test_plots_are_drawn_from_the_committed_models(tmp_path):
    written = fit.plot_dc(fit.MODELS, tmp_path)
    assert [path.name for path in written] == ["fit_dc_gds.png", "fit_dc_vth.png", "fit_dc_gmid.png"]
    assert all(path.stat().st_size > 5000 for path in written)



@pytest.mark.parametrize("module, other", [("fit", "mismatch"), ("mismatch", "fit")])
def test_fit_and_mismatch_import_apart(module, other):
    # imports inside functions count too
    import ast
    tree = ast.parse((Path(fit.__file__).parent / f"{module}.py").read_text())
    names = [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names]
    names += [f"{node.module}.{alias.name}" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
              for alias in node.names]
    assert names and not [name for name in names if f"huesteer.{other}" in name]
