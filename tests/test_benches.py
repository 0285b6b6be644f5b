import importlib.util
import re
from pathlib import Path

import numpy
import pytest

from huesteer import spice
from huesteer.tree import parts, read_tree

ROOT = Path(__file__).parent.parent
UNITS = 63


def ideal_deck(bench, stand_in):
    """A bench with the tree and the array replaced by ideal elements whose figures are known by hand."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines()
    kept = []
    for line in lines:
        # The nodeset seeds name the tree's nets, so they go with the tree
        tree_seed = re.search(r"\bseed_", line)
        if re.match(r"(?i)^(xtree|xdac|iref)\b", line) or tree_seed or (line.startswith("+") and kept and kept[-1] is None):
            kept.append(None)
            continue
        kept.append(line)
    kept = [line for line in kept if line is not None]
    at = kept.index(".control")
    return "\n".join([kept[0], ".param vdd=3.3"] + kept[1:at] + stand_in + kept[at:]) + "\n"


def ideal_linearity_deck(weights):
    return ideal_deck("linearity", [f"Bu{k} out 0 I = {weight:.9g}u * v(t{k}) / vdd" for k, weight in enumerate(weights)])


def linearity_writer():
    spec = importlib.util.spec_from_file_location("write_linearity", ROOT / "benches" / "write_linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_linearity_deck_is_its_writers():
    assert (ROOT / "benches" / "linearity.sp").read_text() == linearity_writer().deck()


def test_linearity_seeds_every_net_of_the_tree():
    outer = {"IREF": "iref", "IBN": "ibn", "IBC": "ibc"}
    nets = {outer.get(net, f"xtree.{net.lower()}")
            for part in parts(1, read_tree(ROOT / "tests" / "cases" / "tree_sizing.toml")[1])
            for net in (part.drain, part.gate, part.source)
            if net not in ("VDD", "VSSB")}
    assert sorted(linearity_writer().TREE_NETS) == sorted(nets)


def hand_figures(weights):
    current = numpy.concatenate([[0.0], numpy.cumsum(weights)])
    lsb = (current[-1] - current[0]) / UNITS
    dnl = numpy.abs(numpy.diff(current) / lsb - 1).max()
    inl = numpy.abs((current - current[0]) / lsb - numpy.arange(UNITS + 1)).max()
    unit = 100 * ((current[32] - current[31]) / lsb - 1)
    return dnl, inl, unit, current[63]


@pytest.mark.parametrize("case, weights", [
    ("one unit 1.5 times", [1.5 if k == 31 else 1.0 for k in range(UNITS)]),
    ("one unit at half", [0.5 if k == 10 else 1.0 for k in range(UNITS)]),
    ("linear gradient", [1.0 + 0.004 * (k - 31) for k in range(UNITS)]),
])
def test_linearity_measurement_against_hand_figures(case, weights, tmp_path):
    values = spice.run(ideal_linearity_deck(weights), tmp_path, "linearity")
    dnl, inl, unit, full = spice.require(values, ["dnl_lsb", "inl_lsb", "unit_error_pct", "fs_ua"], case)
    hand = hand_figures(weights)
    assert dnl == pytest.approx(hand[0], rel=1e-3, abs=1e-4)
    assert inl == pytest.approx(hand[1], rel=1e-3, abs=1e-4)
    assert unit == pytest.approx(hand[2], rel=1e-3, abs=1e-3)
    assert full == pytest.approx(hand[3], rel=1e-5)


def test_one_large_unit_by_hand(tmp_path):
    # Unit 31 at 1.5: LSB = 63.5/63, so DNL at code 32 is 1.5/(63.5/63) - 1
    weights = [1.5 if k == 31 else 1.0 for k in range(UNITS)]
    values = spice.run(ideal_linearity_deck(weights), tmp_path, "linearity")
    assert values["dnl_lsb"] == pytest.approx(1.5 * 63 / 63.5 - 1, rel=1e-3)
    assert values["unit_error_pct"] == pytest.approx(100 * (1.5 * 63 / 63.5 - 1), rel=1e-3)
    assert values["fs_ua"] == pytest.approx(63.5, rel=1e-5)


# FULL-SCALE BENCHES

def test_supply_measurement_by_hand(tmp_path):
    # 1%/V over 0.6 V is 0.6% of the 63 uA at 3.3 V; the stand-in load draws 10 uA from VDD
    stand_in = ["Bdac out 0 I = 63u * (1 + 0.01 * (v(vdd) - 3.3))", "Bload vdd 0 I = 10u"]
    values = spice.run(ideal_deck("supply", stand_in), tmp_path, "supply")
    fs, idd, error, change = spice.require(values, ["fs_ua", "idd_ua", "idd_error_pct", "fs_change_pct"], "supply")
    assert fs == pytest.approx(63.0, rel=1e-4)
    assert idd == pytest.approx(10.0, rel=1e-4)
    assert error == pytest.approx(100 * (10 - 19) / 19, rel=1e-4)
    assert change == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("sign, up, down", [(-1, -0.3, 0.7), (1, 0.7, -0.3)])
def test_ground_measurement_takes_the_larger_side(sign, up, down, tmp_path):
    # 0.5%/10 mV first order plus 0.2% second order, in both senses
    stand_in = [f"Bdac out 0 I = 63u * (1 + {sign} * 0.5 * v(vss) + 20 * v(vss) * v(vss))"]
    values = spice.run(ideal_deck("ground", stand_in), tmp_path, "ground")
    assert values["up_pct"] == pytest.approx(up, abs=1e-4)
    assert values["down_pct"] == pytest.approx(down, abs=1e-4)
    assert values["fs_change_pct"] == pytest.approx(0.7, abs=1e-4)


def test_compliance_measurement_by_hand(tmp_path):
    stand_in = ["Bdac out 0 I = 63u * (1 + 0.002 * (v(out) - 1.65))"]
    values = spice.run(ideal_deck("compliance", stand_in), tmp_path, "compliance")
    assert values["fs_change_pct"] == pytest.approx(0.2 * 1.7, rel=1e-3)


def test_settling_measurement_against_a_time_constant(tmp_path):
    # A 10 ns pole settles to 0.5 LSB of 63 in tau ln(126), about 48 ns after the 0.2 ns edge
    stand_in = ["Rfilter step filtered 1k", "Cfilter filtered 0 10p", "Bdac out 0 I = 63u * v(filtered) / vdd"]
    values = spice.run(ideal_deck("settling", stand_in), tmp_path, "settling")
    expected = 10 * numpy.log(126) + 0.1
    assert values["rise_ns"] == pytest.approx(expected, rel=0.03)
    assert values["fall_ns"] == pytest.approx(expected, rel=0.03)
    assert values["settle_ns"] == pytest.approx(max(values["rise_ns"], values["fall_ns"]))


@pytest.mark.parametrize("rise_k, fall_k", [(1, 3), (3, 1)])
def test_settling_takes_the_slower_edge(rise_k, fall_k, tmp_path):
    stand_in = [f"Bfilter step filtered I = (v(step) - v(filtered)) / (v(step) > 1.65 ? {rise_k}k : {fall_k}k)",
                "Cfilter filtered 0 10p", "Bdac out 0 I = 63u * v(filtered) / vdd"]
    values = spice.run(ideal_deck("settling", stand_in), tmp_path, "settling")
    assert values["rise_ns"] == pytest.approx(10 * rise_k * numpy.log(126), rel=0.05)
    assert values["fall_ns"] == pytest.approx(10 * fall_k * numpy.log(126), rel=0.05)
    assert values["settle_ns"] == pytest.approx(10 * max(rise_k, fall_k) * numpy.log(126), rel=0.05)
