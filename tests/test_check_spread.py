import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from huesteer import InputError, check_spread

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def write_sweep(folder, full_scale):
    folder.mkdir(parents=True, exist_ok=True)
    currents = np.linspace(0, full_scale, 64)
    text = "\n".join(f" {code:.10e}  {current:.10e} " for code, current in enumerate(currents))
    (folder / check_spread.IOUT_FILE).write_text(text + "\n")


def write_run(root, sigmas, samples=30, mean=63e-6, seed=3):
    """Sample folders whose full scale has exactly the given relative sigma at each corner."""
    rng = np.random.default_rng(seed)
    for corner, sigma in sigmas.items():
        draws = rng.standard_normal(samples)
        draws = (draws - draws.mean()) / draws.std(ddof=1)
        for index, value in enumerate(draws, start=1):
            write_sweep(root / f"{corner}_sample_{index}", mean * (1 + sigma / 100 * value))
    return root


def write_sizing(path, predicted):
    lines = ["[tree.spread.built]", "copies = 2"]
    for corner, value in predicted.items():
        lines += [f"[tree.spread.built.{corner}]", f"sigma_pct = {value}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_config(path, samples=30):
    path.write_text(f'[[spec]]\nname = "full_scale_spread"\nsamples = {samples}\ncorners = {CORNERS!r}\n'.replace("'", '"'))
    return path


# BOUND

def test_bound_is_three_standard_errors_of_a_sigma():
    assert check_spread.bound(30) == pytest.approx(3 / math.sqrt(58))
    assert check_spread.bound(30) == pytest.approx(0.394, abs=1e-3)


def test_too_few_samples_fail():
    with pytest.raises(InputError):
        check_spread.bound(2)


# ONE RUN FOLDER

def test_full_scale_is_code_63(tmp_path):
    write_sweep(tmp_path, 61.2e-6)
    assert check_spread.read_full_scale(tmp_path) == pytest.approx(61.2e-6)


@pytest.mark.parametrize("case", ["spread_truncated_iout.txt", "spread_garbled_iout.txt"])
def test_truncated_or_garbled_sweep_fails(case, tmp_path):
    shutil.copy(CASES / case, tmp_path / check_spread.IOUT_FILE)
    with pytest.raises(InputError, match=check_spread.IOUT_FILE):
        check_spread.read_full_scale(tmp_path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(InputError, match="can't read"):
        check_spread.read_full_scale(tmp_path)


def test_dead_full_scale_fails(tmp_path):
    write_sweep(tmp_path, -1e-9)
    with pytest.raises(InputError, match="code 63"):
        check_spread.read_full_scale(tmp_path)


# A WHOLE RUN

def test_missing_sample_fails(tmp_path):
    root = write_run(tmp_path / "linearity", {corner: 5.0 for corner in CORNERS})
    shutil.rmtree(root / "ss_cold_sample_17")
    with pytest.raises(InputError, match="ss_cold lacks samples 17"):
        check_spread.collect(root, CORNERS, 30)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(InputError, match="no linearity run folders"):
        check_spread.collect(tmp_path / "nothing", CORNERS, 30)


def test_measured_sigma_by_hand(tmp_path):
    root = write_run(tmp_path / "linearity", {"tt": 5.35, "ss_cold": 6.11, "ff_hot": 4.66})
    measured = check_spread.collect(root, CORNERS, 30)
    rows, _ = check_spread.compare(measured, {"tt": 5.35, "ss_cold": 6.11, "ff_hot": 4.66}, 30)
    for corner, mean, sigma, predicted, ratio, within in rows:
        assert mean == pytest.approx(63e-6) and ratio == pytest.approx(1.0) and within, corner


@pytest.mark.parametrize("ratio, within", [(1.39, True), (1.40, False), (0.61, True), (0.60, False)])
def test_ratio_just_inside_and_past_the_bound(ratio, within, tmp_path):
    root = write_run(tmp_path / "linearity", {"tt": 4.0 * ratio})
    measured = check_spread.collect(root, ["tt"], 30)
    rows, _ = check_spread.compare(measured, {"tt": 4.0}, 30)
    assert rows[0][4] == pytest.approx(ratio) and rows[0][5] is within


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    ratios = {"tt": 1.10, "ff_hot": 0.85}
    rows = [(corner, 63e-6, ratios[corner], 1.0, ratios[corner], True) for corner in order]
    assert check_spread.worst(rows) == "ff_hot"


def test_corner_without_prediction_fails(tmp_path):
    root = write_run(tmp_path / "linearity", {"tt": 4.0})
    measured = check_spread.collect(root, ["tt"], 30)
    with pytest.raises(InputError, match="no predicted sigma at tt"):
        check_spread.compare(measured, {"ss_cold": 4.0}, 30)


def test_check_run_passes_and_fails(tmp_path, capsys):
    root = write_run(tmp_path / "linearity", {"tt": 4.0, "ss_cold": 4.4, "ff_hot": 3.6})
    config = write_config(tmp_path / "config.toml")
    good = write_sizing(tmp_path / "good.toml", {"tt": 4.0, "ss_cold": 4.5, "ff_hot": 3.5})
    bad = write_sizing(tmp_path / "bad.toml", {"tt": 4.0, "ss_cold": 2.2, "ff_hot": 3.5})
    assert check_spread.check_run(good, root, config) == 0
    assert capsys.readouterr().out.strip().endswith("PASS")
    assert check_spread.check_run(bad, root, config) == 1
    assert "ss_cold outside the bound" in capsys.readouterr().out


def test_sizing_without_prediction_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[tree]\nsites = 1\n")
    with pytest.raises(InputError, match="tree.spread.built"):
        check_spread.predicted_sigma(path)


def test_config_without_the_row_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "dnl"\n')
    with pytest.raises(InputError, match="full_scale_spread"):
        check_spread.row_settings(path)


def test_project_row_settings():
    assert check_spread.row_settings() == (30, CORNERS)


# OWN MONTE CARLO DECK

def test_monte_carlo_deck_draws_every_finger_of_every_unit():
    from huesteer import spice, tree
    found = tree.tree_from_sizing(CASES / "proof_sizing.toml")
    deck = check_spread.monte_carlo_deck(found, spice.corners()["tt"], 2, 1)
    cs = found.load_devices["cs"]
    units = [line for line in deck.splitlines() if line.startswith("XU0_")]
    assert cs.fingers == 2 and len(units) == 63 * cs.fingers
    assert {line.split()[0] for line in units} == {f"XU0_{unit}F{finger}" for unit in range(63) for finger in (1, 2)}


@pytest.mark.parametrize("scale, fails", [(1.049, False), (0.951, False), (1.051, True), (0.949, True), (0.5, True)])
def test_monte_carlo_mean_must_be_the_block_full_scale(scale, fails):
    from huesteer import design
    proof = design.load(ROOT / "designs" / "dac6_unary.toml")
    values = np.full(10, 63.0 * scale)
    if fails:
        with pytest.raises(InputError, match="full scale mean"):
            check_spread.check_mean(values, proof, "tt")
    else:
        check_spread.check_mean(values, proof, "tt")


def test_monte_carlo_mean_of_nothing_fails():
    from huesteer import design
    proof = design.load(ROOT / "designs" / "dac6_unary.toml")
    with pytest.raises(InputError):
        check_spread.check_mean(np.array([]), proof, "tt")


# A GROUPED BLOCK'S RUN

def write_binary_run(root, sigma, samples=30, seed=9):
    """Binary sample folders, whose codes step by bit weights and drop at 31 to 32, with a given full-scale sigma."""
    from huesteer import grouping
    block = grouping.build("binary", 6)
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal(samples)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    for index, value in enumerate(draws, start=1):
        # B[5] is 4% short, so code 32 is below code 31
        weights = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0 * 0.96])
        currents = 63e-6 * (1 + sigma / 100 * value) * weights / weights.sum()
        codes = block.codes() @ currents
        folder = root / f"tt_sample_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        text = "\n".join(f" {code:.10e}  {current:.10e} " for code, current in enumerate(codes))
        (folder / check_spread.IOUT_FILE).write_text(text + "\n")
    return root


def test_binary_run_reads_unchanged(tmp_path):
    root = write_binary_run(tmp_path / "linearity", 4.4)
    sweep = check_spread.read_sweep(root / "tt_sample_1")
    assert sweep[32] < sweep[31]
    assert check_spread.read_full_scale(root / "tt_sample_1") == pytest.approx(sweep[63])
    measured = check_spread.collect(root, ["tt"], 30)
    rows, worst = check_spread.compare(measured, {"tt": 4.0}, 30)
    assert rows[0][1] == pytest.approx(63e-6) and rows[0][4] == pytest.approx(1.1) and rows[0][5] and worst == "tt"


def test_block_settings_come_from_its_own_configuration(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text('[design]\nname = "no_such_block"\n')
    with pytest.raises(InputError, match="no sign-off configuration signoff/no_such_block.toml"):
        check_spread.check_run(sizing, tmp_path)
    assert check_spread.row_settings(ROOT / "signoff" / "dac6_binary.toml") == \
        check_spread.row_settings(ROOT / "signoff" / "dac6_unary.toml") == (30, ["tt", "ss_cold", "ff_hot"])
