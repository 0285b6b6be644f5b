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
BENCHES = ROOT / "benches" / "dac6_segmented"
SIZING = ROOT / "tests" / "cases" / "segmented_sizing.toml"
BUILT = ROOT / "build" / "dac6_segmented" / "sizing.toml"
CONFIG = ROOT / "signoff" / "dac6_segmented.toml"
CODES = 64
UNITS = CODES - 1
SEGMENTS = 7
SEGMENT_UNITS = 8
BINARY_BITS = 3
NETS = [f"t{j}" for j in range(SEGMENTS)] + [f"b{k}" for k in range(BINARY_BITS)]
WEIGHTS = [SEGMENT_UNITS] * SEGMENTS + [2 ** k for k in range(BINARY_BITS)]


def segmented_deck(bench, stand_in):
    return ideal_deck(f"dac6_segmented/{bench}", stand_in)


def writer():
    spec = importlib.util.spec_from_file_location("write_benches", ROOT / "benches" / "write_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def on_set(code):
    """Levels of T[6:0] and B[2:0] at a code, from the rule of the decoder outside the block."""
    return [int(code // SEGMENT_UNITS > j) for j in range(SEGMENTS)] + [code >> k & 1 for k in range(BINARY_BITS)]


# GENERATED DECKS

def test_decks_are_their_writers():
    module = writer()
    decks = module.decks("dac6_segmented", module.tree_current("dac6_segmented"))
    assert sorted(decks) == ["compliance", "ground", "linearity", "settling", "supply"]
    for bench, text in decks.items():
        assert (BENCHES / f"{bench}.sp").read_text() == text, bench


def test_binary_block_keeps_its_one_deck():
    assert list(writer().decks("dac6_binary")) == ["linearity"]


def test_linearity_seeds_every_net_of_the_tree():
    outer = {"IREF": "iref", "IBN": "ibn", "IBC": "ibc"}
    nets = {outer.get(net, f"xtree.{net.lower()}")
            for part in parts(1, read_tree(SIZING)[1])
            for net in (part.drain, part.gate, part.source)
            if net not in ("VDD", "VSSB")}
    assert sorted(writer().TREE_NETS) == sorted(nets)


def test_writer_inputs_follow_the_decoder_rule():
    found = writer().inputs("dac6_segmented")
    assert [net for _, net, _ in found] == NETS
    for code in range(CODES):
        assert [level(code) for _, _, level in found] == on_set(code), code


# LINEARITY

def ideal_linearity_deck(currents):
    """The linearity bench with each input sinking its current in uA while high."""
    return segmented_deck("linearity", [f"Bu{net} out 0 I = {current:.9g}u * v({net}) / vdd"
                                        for net, current in zip(NETS, currents)])


def hand_figures(currents):
    levels = numpy.array([on_set(code) for code in range(CODES)])
    current = levels @ numpy.array(currents, float)
    lsb = (current[-1] - current[0]) / UNITS
    dnl = numpy.abs(numpy.diff(current) / lsb - 1).max()
    inl = numpy.abs((current - current[0]) / lsb - numpy.arange(CODES)).max()
    unit = 100 * ((current[1] - current[0]) / lsb - 1)
    return dnl, inl, unit, current[-1]


def with_changes(**changes):
    currents = list(WEIGHTS)
    for net, current in changes.items():
        currents[NETS.index(net)] = current
    return currents


@pytest.mark.parametrize("case, currents", [
    ("one unit of T[3] at half", with_changes(t3=7.5)),
    ("B[0] at 1.5 units", with_changes(b0=1.5)),
    ("every input off by its own amount", [8.05, 7.92, 8.11, 7.97, 8.02, 7.9, 8.13, 1.01, 1.98, 4.05]),
    ("T[2] high and T[5] low", with_changes(t2=8.3, t5=7.6)),
    ("T[2] low and T[5] high", with_changes(t2=7.6, t5=8.3)),
])
def test_linearity_measurement_against_hand_figures(case, currents, tmp_path):
    values = spice.run(ideal_linearity_deck(currents), tmp_path, "linearity")
    dnl, inl, unit, full = spice.require(values, ["dnl_lsb", "inl_lsb", "unit_error_pct", "fs_ua"], case)
    hand = hand_figures(currents)
    assert dnl == pytest.approx(hand[0], rel=1e-3, abs=1e-4)
    assert inl == pytest.approx(hand[1], rel=1e-3, abs=1e-4)
    assert unit == pytest.approx(hand[2], rel=1e-3, abs=1e-3)
    assert full == pytest.approx(hand[3], rel=1e-5)


def test_half_unit_of_t3_by_hand(tmp_path):
    # LSB = 62.5/63, and the step from 31 to 32 brings 7.5 units for 7 leaving
    values = spice.run(ideal_linearity_deck(with_changes(t3=7.5)), tmp_path, "linearity")
    assert values["dnl_lsb"] == pytest.approx(1 - 0.5 * 63 / 62.5, rel=1e-4)
    assert values["fs_ua"] == pytest.approx(62.5, rel=1e-6)


def test_unit_error_is_the_unit_of_b0_by_hand(tmp_path):
    values = spice.run(ideal_linearity_deck(with_changes(b0=1.5)), tmp_path, "linearity")
    assert values["unit_error_pct"] == pytest.approx(100 * (1.5 * 63 / 63.5 - 1), rel=1e-4)


def test_linearity_fails_on_a_sweep_cut_short(tmp_path):
    deck = ideal_linearity_deck(WEIGHTS).replace("dc Vcode 0 63 1", "dc Vcode 0 62 1")
    values = spice.run(deck, tmp_path, "linearity")
    assert "the sweep holds 63 codes of 64" in (tmp_path / "linearity.out").read_text()
    with pytest.raises(spice.SpiceError, match="dnl_lsb"):
        spice.require(values, ["dnl_lsb", "inl_lsb", "unit_error_pct", "fs_ua"], "linearity")


@pytest.fixture(scope="module")
def weighted_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("weighted")
    spice.run(ideal_linearity_deck(WEIGHTS), folder, name="run")
    return folder


def test_drivers_are_the_code_at_every_point(weighted_run):
    # Each input sinks its weight in uA, so the current at every code is the code in uA only if the drivers
    # decode it as the decoder outside does
    table = numpy.loadtxt(weighted_run / "linearity_iout.txt")
    assert table.shape == (CODES, 2)
    assert numpy.allclose(table[:, 1] * 1e6, numpy.arange(CODES), rtol=0, atol=1e-6)


def test_linearity_deck_prints_a_count_for_every_code(weighted_run):
    counts, fallbacks = budget.code_iterations(weighted_run / "run.out")
    assert len(counts) == budget.CODES
    assert all(1 <= count <= budget.ITERATION_LIMIT for count in counts)
    assert fallbacks == []


# FULL-SCALE BENCHES

def full_scale_stand_in(scale):
    """The array as every input sinking its weight while high, times a factor that holds the bench's dependence."""
    return [f"Bdac out 0 I = ({' + '.join(f'{weight}u * v({net})' for net, weight in zip(NETS, WEIGHTS))}) / v(vdd)"
            f" * ({scale})"]


def test_supply_measurement_by_hand(tmp_path):
    # 1%/V over 0.6 V is 0.6% of 63 uA, only if every input follows VDD high; the load draws 10 uA against 4 + 39
    stand_in = full_scale_stand_in("1 + 0.01 * (v(vdd) - 3.3)") + ["Bload vdd 0 I = 10u"]
    values = spice.run(segmented_deck("supply", stand_in), tmp_path, "supply")
    fs, idd, error, change = spice.require(values, ["fs_ua", "idd_ua", "idd_error_pct", "fs_change_pct"], "supply")
    assert fs == pytest.approx(63.0, rel=1e-4)
    assert idd == pytest.approx(10.0, rel=1e-4)
    assert error == pytest.approx(100 * (10 - 43) / 43, rel=1e-4)
    assert change == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("sign, up, down", [(-1, -0.3, 0.7), (1, 0.7, -0.3)])
def test_ground_measurement_takes_the_larger_side(sign, up, down, tmp_path):
    stand_in = full_scale_stand_in(f"1 + {sign} * 0.5 * v(vss) + 20 * v(vss) * v(vss)")
    values = spice.run(segmented_deck("ground", stand_in), tmp_path, "ground")
    assert values["up_pct"] == pytest.approx(up, abs=1e-4)
    assert values["down_pct"] == pytest.approx(down, abs=1e-4)
    assert values["fs_change_pct"] == pytest.approx(0.7, abs=1e-4)


def test_compliance_measurement_by_hand(tmp_path):
    values = spice.run(segmented_deck("compliance", full_scale_stand_in("1 + 0.002 * (v(out) - 1.65)")),
                       tmp_path, "compliance")
    assert values["fs_change_pct"] == pytest.approx(0.2 * 1.7, rel=1e-3)


def test_full_scale_benches_hold_code_63():
    for bench in ("supply", "ground", "compliance"):
        deck = (BENCHES / f"{bench}.sp").read_text()
        assert re.search(r"(?m)^Vcode code 0 63$", deck), bench


# SETTLING AND THE SEGMENT CARRY

CARRY_UP, CARRY_DOWN = 2400, 2700    # ns
GLITCH_DELAY = 2                      # ns from the edge to the start of a stand-in glitch
LEAVING_UP, ARRIVING_UP = 7, 8        # units at code 31 to 32: B[2:0] leave, T[3] arrives


def triangle(start_ns, peak_ua, width_ns):
    return f"{start_ns}n 0 {start_ns + width_ns / 2}n {peak_ua}u {start_ns + width_ns}n 0"


def carry_stand_in(segment_ns=0.5, binary_ns=0.5, up=(0, 1), down=(0, 1), vbn_mv=(0, 0), vbc_mv=(0, 0), bias=True):
    """Every input drives its weight through a pole, the segments through one time constant and B[2:0]
    through another, on IOUT and on IOUTB. A triangle of (peak uA, width ns) is added to IOUT after each carry
    edge, and VBN and VBC move by the given amounts (rising edge, falling edge) at the peak of a 10 ns kick
    on T[6]'s full-scale edges."""
    lines = []
    for net, weight in zip(NETS, WEIGHTS):
        tau = segment_ns if net.startswith("t") else binary_ns
        lines += [f"R{net} {net} {net}_pole {tau}k", f"C{net} {net}_pole 0 1p"]
    total = " + ".join(f"{weight}u * v({net}_pole)" for net, weight in zip(NETS, WEIGHTS))
    lines += [f"Bdac out 0 I = ({total}) / vdd", f"Bdacb outb 0 I = 63u - ({total}) / vdd",
              f"Iglitch out 0 PWL(0 0 {triangle(CARRY_UP + GLITCH_DELAY, *up)} {triangle(CARRY_DOWN + GLITCH_DELAY, *down)})",
              "Rkick t6 kick 10k", "Ckick kick 0 1p"]
    if bias:
        for net, base, (rise, fall) in (("ibn", 1.125, vbn_mv), ("ibc", 1.541, vbc_mv)):
            lines.append(f"B{net} {net} 0 V = {base} + (v(t6) > v(kick) ? {rise / KICK_PEAK}m : {-fall / KICK_PEAK}m)"
                         " * (v(t6) - v(kick)) / vdd")
    return lines


FIGURES = ["rise_ns", "fall_ns", "settle_ns", "kick_vbn_mv", "kick_vbc_mv", "bias_kick_mv", "rise_area_lsb_ns",
           "fall_area_lsb_ns", "carry_up_ns", "carry_down_ns", "glitch_up_lsb", "glitch_down_lsb", "glitch_peak_lsb",
           "glitch_up_lsb_ns", "glitch_down_lsb_ns", "glitch_area_lsb_ns"]


def settling_figures(stand_in, folder):
    values = spice.run(segmented_deck("settling", stand_in), folder, "settling")
    return dict(zip(FIGURES, spice.require(values, FIGURES, "settling")))


def pole_area(tau_ns):
    # A pole driven by the 0.2 ns ramp lags a step at the start of the ramp by tau plus half the ramp
    return tau_ns + 0.1


@pytest.fixture(scope="module")
def equal_poles(tmp_path_factory):
    return settling_figures(carry_stand_in(), tmp_path_factory.mktemp("equal_poles"))


def test_full_scale_edges_against_a_time_constant(equal_poles):
    assert equal_poles["rise_ns"] == pytest.approx(hand_settling_ns(0.5), rel=0.02)
    assert equal_poles["fall_ns"] == pytest.approx(hand_settling_ns(0.5), rel=0.02)
    assert equal_poles["rise_area_lsb_ns"] == pytest.approx(-63 * pole_area(0.5), rel=0.01)
    assert equal_poles["fall_area_lsb_ns"] == pytest.approx(63 * pole_area(0.5), rel=0.01)


def test_carry_of_equal_poles_is_one_unit_late(equal_poles):
    # 7 units leave and 8 arrive through the same pole, so IOUT lags its final value by one unit's pole
    assert equal_poles["glitch_up_lsb_ns"] == pytest.approx(-pole_area(0.5), rel=0.02)
    assert equal_poles["glitch_down_lsb_ns"] == pytest.approx(pole_area(0.5), rel=0.02)
    assert equal_poles["glitch_area_lsb_ns"] == pytest.approx(pole_area(0.5), rel=0.02)
    assert equal_poles["glitch_up_lsb"] == pytest.approx(1.0, rel=0.05)
    hand = (LEAVING_UP * equal_poles["fall_area_lsb_ns"] + ARRIVING_UP * equal_poles["rise_area_lsb_ns"]) / UNITS
    assert equal_poles["glitch_up_lsb_ns"] == pytest.approx(hand, abs=0.03)


def test_carry_settling_against_a_time_constant(equal_poles):
    # One unit's lag through the pole, after half of the 0.2 ns edge, falls to 0.5 LSB in tau ln 2
    assert equal_poles["carry_up_ns"] == pytest.approx(0.5 * numpy.log(2) + 0.1, rel=0.02)
    assert equal_poles["carry_down_ns"] == pytest.approx(0.5 * numpy.log(2) + 0.1, rel=0.02)


@pytest.mark.parametrize("segment_ns, binary_ns", [(2, 0.5), (0.5, 2)])
def test_carry_moves_t3_apart_from_b(segment_ns, binary_ns, tmp_path):
    # A slow T[3] leaves IOUT short by 8 units' lag after the upward carry, a slow B[2:0] over by 7 units' lag
    figures = settling_figures(carry_stand_in(segment_ns=segment_ns, binary_ns=binary_ns), tmp_path)
    hand = LEAVING_UP * pole_area(binary_ns) - ARRIVING_UP * pole_area(segment_ns)
    assert figures["glitch_up_lsb_ns"] == pytest.approx(hand, rel=0.01)
    assert figures["glitch_down_lsb_ns"] == pytest.approx(-hand, rel=0.01)
    assert figures["glitch_area_lsb_ns"] == pytest.approx(abs(hand), rel=0.01)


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
    stand_in = [re.sub(r"\b(\d+)u \* v", lambda match: f"{2 * int(match[1])}u * v", line).replace("63u", "126u")
                for line in carry_stand_in(up=(20, 1), down=(6, 10))]
    figures = settling_figures(stand_in, tmp_path)
    assert figures["glitch_up_lsb"] == pytest.approx(10, abs=0.05)
    assert figures["glitch_down_lsb_ns"] == pytest.approx(15 + pole_area(0.5), abs=0.02)


@pytest.mark.parametrize("up, down, late", [((2, 280), (0, 1), "up_end"), ((0, 1), (2, 280), "down_end")])
def test_carry_fails_when_it_settles_late(up, down, late, tmp_path):
    with pytest.raises(spice.SpiceError, match=late):
        settling_figures(carry_stand_in(up=up, down=down), tmp_path)


def test_carry_just_inside_its_window_passes(tmp_path):
    # The triangle falls through 0.5 LSB at 0.875 of its width after its start, 142 ns after the edge
    figures = settling_figures(carry_stand_in(up=(2, 160), down=(0, 1)), tmp_path)
    assert figures["carry_up_ns"] == pytest.approx(GLITCH_DELAY + 0.875 * 160, abs=0.2)


def test_carry_just_past_its_window_fails(tmp_path):
    # 0.5 LSB is crossed 152.5 ns after the edge
    with pytest.raises(spice.SpiceError, match="down_end"):
        settling_figures(carry_stand_in(up=(0, 1), down=(2, 172)), tmp_path)


def test_carry_fails_on_a_run_cut_short(tmp_path):
    deck = segmented_deck("settling", carry_stand_in()).replace("tran 0.1n 3000n", "tran 0.1n 2100n")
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


def level_at(points, time_ns):
    """The level of a PWL input at a time that is no breakpoint, in units of the supply."""
    times = [float(time.rstrip("n")) if time != "0" else 0.0 for time, _ in points]
    levels = [1.0 if value == "{vdd}" else float(value) for _, value in points]
    return float(numpy.interp(time_ns, times, levels))


def test_settling_inputs_are_the_code_of_every_phase():
    deck = (BENCHES / "settling.sp").read_text()
    codes = {50: 0, 600: 63, 1600: 0, 2300: 31, 2600: 32, 2900: 31}
    for time_ns, code in codes.items():
        assert [level_at(pwl_points(deck, f"V{net}"), time_ns) for net in NETS] == on_set(code), time_ns


def test_carry_edges_share_their_times():
    deck = (BENCHES / "settling.sp").read_text()
    points = {net: dict(pwl_points(deck, f"V{net}")) for net in NETS}
    for start, end in (("2400n", "2400.2n"), ("2700n", "2700.2n")):
        moving = {net for net, net_points in points.items() if start in net_points}
        assert moving == {"t3", "b0", "b1", "b2"}
        assert all(end in points[net] for net in moving)
        for net in ("b0", "b1", "b2"):
            assert (points[net][start], points[net][end]) == tuple(reversed((points["t3"][start], points["t3"][end])))
    xdac = [line for line in deck.splitlines() if line.startswith("Xdac")][0].split()
    assert xdac[1:11] == NETS


# RAMP

def ramp_stand_in(ibn_ua, ibc_ua):
    return [f"Bibn vdd ibn I = {ibn_ua}u * min(1, v(vdd) / 3.0)",
            f"Bibc vdd ibc I = {ibc_ua}u * min(1, v(vdd) / 3.0)",
            ".subckt dac6_segmented_remote IBN IBC VSS", "Rn IBN VSS 20k", "Rc IBC VSS 200k", ".ends"]


@pytest.mark.parametrize("ibn_ua, ibc_ua, error", [(26.26, 1.94, 3.0), (25.22, 2.02, 3.0), (26.78, 1.98, 3.0)])
def test_ramp_takes_the_larger_error_of_ibn_and_ibc(ibn_ua, ibc_ua, error, tmp_path):
    values = spice.run(segmented_deck("tree_ramp", ramp_stand_in(ibn_ua, ibc_ua)), tmp_path, "tree_ramp")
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
            "copies": table["remote"]["copies"],
            "main": table["tree"]["split"]["main"] * table["tree"]["unit_n"] * 1e6}


def typed(bench, pattern):
    found = re.findall(pattern, (BENCHES / f"{bench}.sp").read_text())
    assert len(found) == 1, f"{bench}: {len(found)} matches of {pattern}"
    return found[0]


def hand_sum(bench):
    terms = typed(bench, r"(?m)^let hand_ua = ([0-9. +]+)$")
    return sum(float(term) for term in terms.split("+"))


def test_benches_hold_the_segmented_block_currents():
    currents = sizing_currents()
    assert currents["ibn"] == pytest.approx(currents["copies"])
    assert float(typed("unit", r"(?m)^Ibn vdd ibn ([0-9.]+)u$")) == pytest.approx(currents["ibn"])
    assert int(typed("unit", r"one unit current for each of the (\d+) remote copies")) == currents["copies"]
    assert float(typed("unit", r"(?m)^Ibc vdd ibc ([0-9.]+)u$")) == pytest.approx(currents["ibc"])
    assert float(typed("tree_ramp", r"ibn_end / ([0-9.]+)u")) == pytest.approx(currents["ibn"])
    assert float(typed("tree_ramp", r"ibc_end / ([0-9.]+)u")) == pytest.approx(currents["ibc"])
    assert float(typed("tree", r"\* main leg ([0-9.]+) uA")) == pytest.approx(currents["main"])
    assert hand_sum("tree") == pytest.approx(currents["tree"])
    assert hand_sum("supply") == pytest.approx(currents["iref"] + currents["tree"])
    assert float(typed("supply", r"the tree draws ([0-9.]+) uA by hand")) == pytest.approx(currents["tree"])
    for bench in ("linearity", "supply", "ground", "compliance", "settling", "tree"):
        assert float(typed(bench, r"(?m)^I(?:ref vdd|ref vref) iref ([0-9.]+)u$")) == pytest.approx(currents["iref"])


def configuration():
    return tomllib.loads(CONFIG.read_text())


def test_tree_rows_hold_the_segmented_block_currents():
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
    assert list(found.grouping.inputs) == [f"T[{j}]" for j in range(SEGMENTS)] + [f"B[{k}]" for k in range(BINARY_BITS)]
    assert [found.grouping.weight(index) for index in range(len(NETS))] == WEIGHTS


def test_halved_unit_lands_on_t3():
    # The fault halves the 32nd unit in input order, which code 32 turns on with the rest of T[3]
    found = block.read(SIZING)
    owners = [pin for pin, group in zip(found.grouping.inputs, found.grouping.groups) for _ in group]
    assert owners[31] == "T[3]"


def test_segmented_case_is_the_built_sizing():
    # The benches are typed for the case, so the build must size the same currents
    assert BUILT.is_file(), f"{BUILT} is missing: run make first"
    assert sizing_currents(BUILT) == sizing_currents()


# SEGMENT CARRY ON THE SCHEMATIC NETLISTS OF THE BUILD, at tt

NETLISTS = ROOT / "build" / "netlist"


@pytest.fixture(scope="module")
def carry_run(tmp_path_factory):
    found = block.read(SIZING)
    paths = [NETLISTS / f"{found.cells[role]}.spice" for role in ("unit", "remote", "array", "tree")]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"run `make all` first: {', '.join(missing)}"
    header = spice.header(spice.corners(ROOT / "signoff" / "dac6_segmented.limits.toml")["tt"])
    deck = ("* settling of dac6_segmented at tt\n" + header + "".join(f".include {path}\n" for path in paths)
            + (BENCHES / "settling.sp").read_text())
    values = spice.run(deck, tmp_path_factory.mktemp("carry"), "settling")
    return dict(zip(FIGURES, spice.require(values, FIGURES, "settling at tt")))


@pytest.mark.parametrize("edge, leaving, arriving", [("up", LEAVING_UP, ARRIVING_UP), ("down", ARRIVING_UP, LEAVING_UP)])
def test_carry_glitch_against_the_full_scale_edges(carry_run, edge, leaving, arriving):
    # Every unit that leaves IOUT at the carry gives the area of one unit of the full-scale falling edge, and
    # every unit that arrives that of one unit of the rising edge. The 24 units of T[2:0] stay on and feel the
    # bias kick of the carry's 15, which the estimate leaves out, so it is held to 15%; swapping the edges
    # would move the estimate by a factor of two.
    hand = (leaving * carry_run["fall_area_lsb_ns"] + arriving * carry_run["rise_area_lsb_ns"]) / UNITS
    swapped = (arriving * carry_run["fall_area_lsb_ns"] + leaving * carry_run["rise_area_lsb_ns"]) / UNITS
    assert carry_run[f"glitch_{edge}_lsb_ns"] == pytest.approx(hand, rel=0.15)
    assert carry_run[f"glitch_{edge}_lsb_ns"] != pytest.approx(swapped, rel=0.3)
