import importlib.util
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from huesteer import block, budget, spice
from huesteer.tree import parts, read_tree
from test_benches import KICK_PEAK, hand_settling_ns, ideal_deck

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches" / "dac6_binary"
SIZING = ROOT / "tests" / "cases" / "binary_sizing.toml"
BUILT = ROOT / "build" / "dac6_binary" / "sizing.toml"
CONFIG = ROOT / "signoff" / "dac6_binary.toml"
BITS = 6
CODES = 2 ** BITS
UNITS = CODES - 1
BIT_UNITS = [2 ** bit for bit in range(BITS)]


def binary_deck(bench, stand_in):
    return ideal_deck(f"dac6_binary/{bench}", stand_in)


def writer():
    spec = importlib.util.spec_from_file_location("write_benches", ROOT / "benches" / "write_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# LINEARITY

def test_linearity_deck_is_its_writers():
    assert (BENCHES / "linearity.sp").read_text() == writer().linearity("dac6_binary")


def test_linearity_seeds_every_net_of_the_tree():
    outer = {"IREF": "iref", "IBN": "ibn", "IBC": "ibc"}
    nets = {outer.get(net, f"xtree.{net.lower()}")
            for part in parts(1, read_tree(SIZING)[1])
            for net in (part.drain, part.gate, part.source)
            if net not in ("VDD", "VSSB")}
    assert sorted(writer().TREE_NETS) == sorted(nets)


def ideal_linearity_deck(currents):
    """The linearity bench with bit k sinking currents[k] uA while its input is high."""
    return binary_deck("linearity", [f"Bu{bit} out 0 I = {current:.9g}u * v(b{bit}) / vdd"
                                     for bit, current in enumerate(currents)])


def hand_figures(currents):
    codes = numpy.arange(CODES)
    on = (codes[:, None] >> numpy.arange(BITS)[None, :]) & 1
    current = on @ numpy.array(currents, float)
    lsb = (current[-1] - current[0]) / UNITS
    dnl = numpy.abs(numpy.diff(current) / lsb - 1).max()
    inl = numpy.abs((current - current[0]) / lsb - codes).max()
    unit = 100 * ((current[1] - current[0]) / lsb - 1)
    return dnl, inl, unit, current[-1]


@pytest.mark.parametrize("case, currents", [
    ("one unit of bit 5 at half", [1, 2, 4, 8, 16, 31.5]),
    ("bit 0 at 1.5 units", [1.5, 2, 4, 8, 16, 32]),
    ("every bit off by its own amount", [1.01, 1.98, 4.05, 7.9, 16.2, 31.7]),
    ("bit 4 high and bit 5 low", [1, 2, 4, 8, 16.3, 31.6]),
])
def test_linearity_measurement_against_hand_figures(case, currents, tmp_path):
    values = spice.run(ideal_linearity_deck(currents), tmp_path, "linearity")
    dnl, inl, unit, full = spice.require(values, ["dnl_lsb", "inl_lsb", "unit_error_pct", "fs_ua"], case)
    hand = hand_figures(currents)
    assert dnl == pytest.approx(hand[0], rel=1e-3, abs=1e-4)
    assert inl == pytest.approx(hand[1], rel=1e-3, abs=1e-4)
    assert unit == pytest.approx(hand[2], rel=1e-3, abs=1e-3)
    assert full == pytest.approx(hand[3], rel=1e-5)


def test_half_unit_of_bit_5_by_hand(tmp_path):
    # LSB = 62.5/63, and the step from 31 to 32 is half a unit
    values = spice.run(ideal_linearity_deck([1, 2, 4, 8, 16, 31.5]), tmp_path, "linearity")
    assert values["dnl_lsb"] == pytest.approx(1 - 0.5 * 63 / 62.5, rel=1e-4)
    assert values["fs_ua"] == pytest.approx(62.5, rel=1e-6)


def test_unit_error_is_the_unit_of_bit_0_by_hand(tmp_path):
    values = spice.run(ideal_linearity_deck([1.5, 2, 4, 8, 16, 32]), tmp_path, "linearity")
    assert values["unit_error_pct"] == pytest.approx(100 * (1.5 * 63 / 63.5 - 1), rel=1e-4)


def test_drivers_are_the_bits_of_every_code(tmp_path):
    # Bit k sinks 2^k uA, so the current at every code is the code in uA only if each B[k] is bit k
    spice.run(ideal_linearity_deck(BIT_UNITS), tmp_path, "linearity")
    table = numpy.loadtxt(tmp_path / "linearity_iout.txt")
    assert table.shape == (CODES, 2)
    assert numpy.allclose(table[:, 1] * 1e6, numpy.arange(CODES), rtol=0, atol=1e-6)


def test_linearity_deck_prints_a_count_for_every_code(tmp_path):
    spice.run(ideal_linearity_deck(BIT_UNITS), tmp_path / "run", name="run")
    counts, fallbacks = budget.code_iterations(tmp_path / "run" / "run.out")
    assert len(counts) == budget.CODES
    assert all(1 <= count <= budget.ITERATION_LIMIT for count in counts)
    assert fallbacks == []


def test_linearity_fails_on_a_sweep_cut_short(tmp_path):
    deck = ideal_linearity_deck(BIT_UNITS).replace("dc Vcode 0 63 1", "dc Vcode 0 62 1")
    values = spice.run(deck, tmp_path, "linearity")
    assert "the sweep holds 63 codes of 64" in (tmp_path / "linearity.out").read_text()
    with pytest.raises(spice.SpiceError, match="dnl_lsb"):
        spice.require(values, ["dnl_lsb", "inl_lsb", "unit_error_pct", "fs_ua"], "linearity")


# FULL-SCALE BENCHES

def test_supply_measurement_by_hand(tmp_path):
    # 1%/V over 0.6 V is 0.6% of 63 uA; the stand-in load draws 10 uA against the 4 + 37 uA by hand
    stand_in = ["Bdac out 0 I = 63u * (1 + 0.01 * (v(vdd) - 3.3))", "Bload vdd 0 I = 10u"]
    values = spice.run(binary_deck("supply", stand_in), tmp_path, "supply")
    fs, idd, error, change = spice.require(values, ["fs_ua", "idd_ua", "idd_error_pct", "fs_change_pct"], "supply")
    assert fs == pytest.approx(63.0, rel=1e-4)
    assert idd == pytest.approx(10.0, rel=1e-4)
    assert error == pytest.approx(100 * (10 - 41) / 41, rel=1e-4)
    assert change == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("sign, up, down", [(-1, -0.3, 0.7), (1, 0.7, -0.3)])
def test_ground_measurement_takes_the_larger_side(sign, up, down, tmp_path):
    stand_in = [f"Bdac out 0 I = 63u * (1 + {sign} * 0.5 * v(vss) + 20 * v(vss) * v(vss))"]
    values = spice.run(binary_deck("ground", stand_in), tmp_path, "ground")
    assert values["up_pct"] == pytest.approx(up, abs=1e-4)
    assert values["down_pct"] == pytest.approx(down, abs=1e-4)
    assert values["fs_change_pct"] == pytest.approx(0.7, abs=1e-4)


def test_compliance_measurement_by_hand(tmp_path):
    stand_in = ["Bdac out 0 I = 63u * (1 + 0.002 * (v(out) - 1.65))"]
    values = spice.run(binary_deck("compliance", stand_in), tmp_path, "compliance")
    assert values["fs_change_pct"] == pytest.approx(0.2 * 1.7, rel=1e-3)


# SETTLING AND THE MAJOR CARRY

CARRY_UP, CARRY_DOWN = 2400, 2700    # ns
GLITCH_DELAY = 2                      # ns from the edge to the start of a stand-in glitch


def triangle(start_ns, peak_ua, width_ns):
    return f"{start_ns}n 0 {start_ns + width_ns / 2}n {peak_ua}u {start_ns + width_ns}n 0"


def carry_stand_in(low_ns=0.5, high_ns=0.5, up=(0, 1), down=(0, 1), vbn_mv=(0, 0), vbc_mv=(0, 0), bias=True):
    """B[4:0] (31 units) follow their step through one pole and B[5] (32 units) through another, on IOUT and
    on IOUTB. A triangle of (peak uA, width ns) is added to IOUT after each carry edge, and VBN and VBC move
    by the given amounts (rising edge, falling edge) at the peak of a 10 ns kick."""
    lines = [f"Rlow low low_pole {low_ns}k", "Clow low_pole 0 1p", f"Rhigh high high_pole {high_ns}k", "Chigh high_pole 0 1p",
             "Bdac out 0 I = (31u * v(low_pole) + 32u * v(high_pole)) / vdd",
             "Bdacb outb 0 I = 63u - (31u * v(low_pole) + 32u * v(high_pole)) / vdd",
             f"Iglitch out 0 PWL(0 0 {triangle(CARRY_UP + GLITCH_DELAY, *up)} {triangle(CARRY_DOWN + GLITCH_DELAY, *down)})",
             "Rkick low kick 10k", "Ckick kick 0 1p"]
    if bias:
        for net, base, (rise, fall) in (("ibn", 1.125, vbn_mv), ("ibc", 1.590, vbc_mv)):
            lines.append(f"B{net} {net} 0 V = {base} + (v(low) > v(kick) ? {rise / KICK_PEAK}m : {-fall / KICK_PEAK}m)"
                         " * (v(low) - v(kick)) / vdd")
    return lines


FIGURES = ["rise_ns", "fall_ns", "settle_ns", "kick_vbn_mv", "kick_vbc_mv", "bias_kick_mv", "rise_area_lsb_ns",
           "fall_area_lsb_ns", "carry_up_ns", "carry_down_ns", "glitch_up_lsb", "glitch_down_lsb", "glitch_peak_lsb", "glitch_up_lsb_ns",
           "glitch_down_lsb_ns", "glitch_area_lsb_ns"]


def settling_figures(stand_in, tmp_path):
    values = spice.run(binary_deck("settling", stand_in), tmp_path, "settling")
    return dict(zip(FIGURES, spice.require(values, FIGURES, "settling")))


def pole_area(tau_ns):
    # A pole driven by the 0.2 ns ramp lags a step at the start of the ramp by tau plus half the ramp
    return tau_ns + 0.1


def test_full_scale_edges_against_a_time_constant(tmp_path):
    figures = settling_figures(carry_stand_in(), tmp_path)
    assert figures["rise_ns"] == pytest.approx(hand_settling_ns(0.5), rel=0.02)
    assert figures["fall_ns"] == pytest.approx(hand_settling_ns(0.5), rel=0.02)
    assert figures["rise_area_lsb_ns"] == pytest.approx(-63 * pole_area(0.5), rel=0.01)
    assert figures["fall_area_lsb_ns"] == pytest.approx(63 * pole_area(0.5), rel=0.01)


def test_carry_of_equal_poles_is_one_unit_late(tmp_path):
    # 31 units leave and 32 arrive through the same pole, so IOUT lags its final value by one unit's pole
    figures = settling_figures(carry_stand_in(), tmp_path)
    assert figures["glitch_up_lsb_ns"] == pytest.approx(-pole_area(0.5), rel=0.02)
    assert figures["glitch_down_lsb_ns"] == pytest.approx(pole_area(0.5), rel=0.02)
    assert figures["glitch_area_lsb_ns"] == pytest.approx(pole_area(0.5), rel=0.02)
    assert figures["glitch_up_lsb"] == pytest.approx(1.0, rel=0.05)
    assert figures["glitch_up_lsb_ns"] == pytest.approx((31 * figures["fall_area_lsb_ns"]
                                                         + 32 * figures["rise_area_lsb_ns"]) / 63, abs=0.03)


def test_carry_drives_bit_5_apart_from_the_rest(tmp_path):
    # A slow B[5] leaves IOUT short by 32 units' lag after the upward carry and over by as much after the downward one
    figures = settling_figures(carry_stand_in(low_ns=0.5, high_ns=2), tmp_path)
    hand = 31 * pole_area(0.5) - 32 * pole_area(2)
    assert figures["glitch_up_lsb_ns"] == pytest.approx(hand, rel=0.01)
    assert figures["glitch_down_lsb_ns"] == pytest.approx(-hand, rel=0.01)


@pytest.mark.parametrize("up, down", [((6, 10), (20, 1)), ((20, 1), (6, 10)), ((-6, 10), (-20, 1))])
def test_glitch_takes_the_larger_peak_and_area_in_both_orders(up, down, tmp_path):
    figures = settling_figures(carry_stand_in(up=up, down=down), tmp_path)
    up_area = up[0] * up[1] / 2 - pole_area(0.5)
    down_area = down[0] * down[1] / 2 + pole_area(0.5)
    assert figures["glitch_up_lsb_ns"] == pytest.approx(up_area, abs=0.02)
    assert figures["glitch_down_lsb_ns"] == pytest.approx(down_area, abs=0.02)
    assert figures["glitch_area_lsb_ns"] == pytest.approx(max(abs(up_area), abs(down_area)), abs=0.02)
    assert figures["glitch_up_lsb"] == pytest.approx(abs(up[0]), abs=0.05)
    assert figures["glitch_down_lsb"] == pytest.approx(abs(down[0]), abs=0.05)
    assert figures["glitch_peak_lsb"] == pytest.approx(20, abs=0.05)


def test_glitch_counts_in_lsb_of_the_full_scale_step(tmp_path):
    # The same triangles on a DAC of 2 uA units are half as many LSB
    stand_in = [line.replace("31u", "62u").replace("32u", "64u").replace("63u", "126u")
                for line in carry_stand_in(up=(20, 1), down=(6, 10))]
    figures = settling_figures(stand_in, tmp_path)
    assert figures["glitch_up_lsb"] == pytest.approx(10, abs=0.05)
    assert figures["glitch_down_lsb_ns"] == pytest.approx(15 + pole_area(0.5), abs=0.02)


def test_carry_settling_against_a_time_constant(tmp_path):
    # One unit's lag through the pole, after half of the 0.2 ns edge, falls to 0.5 LSB in tau ln 2
    figures = settling_figures(carry_stand_in(), tmp_path)
    assert figures["carry_up_ns"] == pytest.approx(0.5 * numpy.log(2) + 0.1, rel=0.02)
    assert figures["carry_down_ns"] == pytest.approx(0.5 * numpy.log(2) + 0.1, rel=0.02)


@pytest.mark.parametrize("up, down, late", [((2, 280), (0, 1), "up_end"), ((0, 1), (2, 280), "down_end")])
def test_carry_fails_when_it_settles_late(up, down, late, tmp_path):
    with pytest.raises(spice.SpiceError, match=late):
        settling_figures(carry_stand_in(up=up, down=down), tmp_path)


def test_carry_fails_on_a_run_cut_short(tmp_path):
    deck = binary_deck("settling", carry_stand_in()).replace("tran 0.1n 3000n", "tran 0.1n 2100n")
    with pytest.raises(spice.SpiceError, match="up_last|up_end"):
        spice.run(deck, tmp_path, "settling")


def test_settling_fails_without_the_bias_nets(tmp_path):
    with pytest.raises(spice.SpiceError, match="ibn"):
        settling_figures(carry_stand_in(bias=False), tmp_path)


@pytest.mark.parametrize("vbn_mv, vbc_mv, kick_vbn, kick_vbc", [
    ((118, -50), (40, 227), 118, 227),
    ((-40, 227), (118, 50), 227, 118),
])
def test_bias_kick_takes_the_larger_edge_and_net(vbn_mv, vbc_mv, kick_vbn, kick_vbc, tmp_path):
    figures = settling_figures(carry_stand_in(vbn_mv=vbn_mv, vbc_mv=vbc_mv), tmp_path)
    assert figures["kick_vbn_mv"] == pytest.approx(kick_vbn, rel=2e-3)
    assert figures["kick_vbc_mv"] == pytest.approx(kick_vbc, rel=2e-3)
    assert figures["bias_kick_mv"] == pytest.approx(max(kick_vbn, kick_vbc), rel=2e-3)


def pwl_points(deck, source):
    (line,) = [line for line in deck.splitlines() if line.split()[:1] == [source]]
    values = re.search(r"PWL\((.*)\)", line)[1].split()
    return list(zip(values[0::2], values[1::2]))


def test_carry_edges_share_their_times():
    deck = (BENCHES / "settling.sp").read_text()
    low, high = dict(pwl_points(deck, "Vlow")), dict(pwl_points(deck, "Vhigh"))
    for start, end in (("2400n", "2400.2n"), ("2700n", "2700.2n")):
        assert (low[start], low[end]) == tuple(reversed((high[start], high[end])))
    assert {value for value in low.values()} == {"0", "{vdd}"}
    xdac = [line for line in deck.splitlines() if line.startswith("Xdac")][0].split()
    assert xdac[1:7] == ["low"] * 5 + ["high"]


# RAMP

def ramp_stand_in(ibn_ua, ibc_ua):
    return [f"Bibn vdd ibn I = {ibn_ua}u * min(1, v(vdd) / 3.0)",
            f"Bibc vdd ibc I = {ibc_ua}u * min(1, v(vdd) / 3.0)",
            ".subckt dac6_binary_remote IBN IBC VSS", "Rn IBN VSS 20k", "Rc IBC VSS 200k", ".ends"]


@pytest.mark.parametrize("ibn_ua, ibc_ua, error", [(26.26, 1.94, 3.0), (25.22, 2.02, 3.0), (26.78, 1.98, 3.0)])
def test_ramp_takes_the_larger_error_of_ibn_and_ibc(ibn_ua, ibc_ua, error, tmp_path):
    values = spice.run(binary_deck("tree_ramp", ramp_stand_in(ibn_ua, ibc_ua)), tmp_path, "tree_ramp")
    names = ["ramp_ibn_ua", "ramp_ibc_ua", "ibn_error_pct", "ibc_error_pct", "ramp_error_pct"]
    ibn, ibc, ibn_error, ibc_error, worst = spice.require(values, names, "tree_ramp")
    assert (ibn, ibc) == (pytest.approx(ibn_ua, rel=1e-4), pytest.approx(ibc_ua, rel=1e-4))
    assert ibn_error == pytest.approx(100 * abs(ibn_ua / 26 - 1), abs=1e-3)
    assert ibc_error == pytest.approx(100 * abs(ibc_ua / 2 - 1), abs=1e-3)
    assert worst == pytest.approx(error, abs=1e-3)


# DESIGN CURRENTS TYPED INTO THE BENCHES AND ROWS

def sizing_currents(path=SIZING):
    table = tomllib.loads(path.read_text())
    return {"ibn": table["design"]["ibn"] * 1e6, "ibc": table["design"]["ibc"] * 1e6,
            "iref": table["design"]["iref"] * 1e6, "tree": table["tree"]["supply_hand"] * 1e6,
            "copies": table["remote"]["copies"]}


def typed(bench, pattern):
    found = re.findall(pattern, (BENCHES / f"{bench}.sp").read_text())
    assert len(found) == 1, f"{bench}: {len(found)} matches of {pattern}"
    return found[0]


def hand_sum(bench):
    terms = typed(bench, r"(?m)^let hand_ua = ([0-9. +]+)$")
    return sum(float(term) for term in terms.split("+"))


def test_benches_hold_the_binary_block_currents():
    currents = sizing_currents()
    assert currents["ibn"] == pytest.approx(currents["copies"])
    assert float(typed("unit", r"(?m)^Ibn vdd ibn ([0-9.]+)u$")) == pytest.approx(currents["ibn"])
    assert int(typed("unit", r"one unit current for each of the (\d+) remote copies")) == currents["copies"]
    assert float(typed("unit", r"(?m)^Ibc vdd ibc ([0-9.]+)u$")) == pytest.approx(currents["ibc"])
    assert float(typed("tree_ramp", r"ibn_end / ([0-9.]+)u")) == pytest.approx(currents["ibn"])
    assert float(typed("tree_ramp", r"ibc_end / ([0-9.]+)u")) == pytest.approx(currents["ibc"])
    assert hand_sum("tree") == pytest.approx(currents["tree"])
    assert hand_sum("supply") == pytest.approx(currents["iref"] + currents["tree"])


def configuration():
    return tomllib.loads(CONFIG.read_text())


def test_tree_rows_hold_the_binary_block_currents():
    rows = {row["name"]: row for row in configuration()["spec"]}
    currents = sizing_currents()
    for row, current in (("tree_ibn", currents["ibn"]), ("tree_ibc", currents["ibc"])):
        assert (rows[row]["min"], rows[row]["max"]) == (pytest.approx(0.98 * current), pytest.approx(1.02 * current))
    assert f"({currents['tree']:g} uA)" in rows["tree_supply_current"]["about"]


def test_configuration_cells_are_the_blocks():
    found = block.read(SIZING)
    cells = {cell["name"]: cell["ports"] for cell in configuration()["cell"]}
    outputs = ["IBN", "IBC", "IOUT", "IOUTB", "VDD", "VSS"]
    assert cells == {found.cells["unit"]: "T VBN VBC IOUT IOUTB VDD VSS",
                     found.cells["remote"]: "IBN IBC VSS",
                     found.cells["array"]: list(found.grouping.inputs) + outputs,
                     found.cells["tree"]: "IREF IBN IBC VDD VSSB"}
    assert [found.grouping.weight(index) for index in range(BITS)] == BIT_UNITS


def test_binary_case_is_the_built_sizing():
    # The benches are typed for the case, so the build must size the same currents
    assert BUILT.is_file(), f"{BUILT} is missing: run make first"
    assert sizing_currents(BUILT) == sizing_currents()


# MAJOR CARRY ON THE SCHEMATIC NETLISTS OF THE BUILD, at tt

NETLISTS = ROOT / "build" / "netlist"


@pytest.fixture(scope="module")
def carry_run(tmp_path_factory):
    found = block.read(SIZING)
    paths = [NETLISTS / f"{found.cells[role]}.spice" for role in ("unit", "remote", "array", "tree")]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"run `make all` first: {', '.join(missing)}"
    header = spice.header(spice.corners(ROOT / "signoff" / "dac6_binary.limits.toml")["tt"])
    deck = ("* settling of dac6_binary at tt\n" + header + "".join(f".include {path}\n" for path in paths)
            + (BENCHES / "settling.sp").read_text())
    values = spice.run(deck, tmp_path_factory.mktemp("carry"), "settling")
    return dict(zip(FIGURES, spice.require(values, FIGURES, "settling at tt")))


@pytest.mark.parametrize("edge, leaving, arriving", [("up", 31, 32), ("down", 32, 31)])
def test_carry_glitch_against_the_full_scale_edges(carry_run, edge, leaving, arriving):
    # Every unit that leaves IOUT at the carry gives the area of one unit of the full-scale falling edge, and
    # every unit that arrives that of one unit of the rising edge
    hand = (leaving * carry_run["fall_area_lsb_ns"] + arriving * carry_run["rise_area_lsb_ns"]) / UNITS
    assert carry_run[f"glitch_{edge}_lsb_ns"] == pytest.approx(hand, rel=0.1)
