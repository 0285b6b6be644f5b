import math

import pytest

from huesteer import InputError, fullscale
from huesteer.mismatch import Coefficients
from huesteer.spice import Device

TABLE = {"nfet": Coefficients(a_vt=0.0118, a_beta=-0.0125), "pfet": Coefficients(a_vt=0.0172, a_beta=0.0223)}
CURRENTS = {"n": 1e-6, "p": 2e-6, "cs": 1e-6}
CASCODES = {"nc": Device("nfet", 1.0, 1.0), "pc": Device("pfet", 2.0, 1.0), "cas": Device("nfet", 0.84, 1.0)}
CS = Device("nfet", 0.84, 4.27)
BASE = {"n": Device("nfet", 1.0, 2.5), "p": Device("pfet", 2.0, 2.0), "cs": CS, "input": 4, "ibc": 1}


class FlatModels:
    """gm/I_D of each kind fixed at each corner, so every sigma follows by hand."""

    GM = {"nfet": {"tt": 8.0, "ss_cold": 9.6, "ff_hot": 6.5}, "pfet": {"tt": 6.2, "ss_cold": 6.8, "ff_hot": 5.6}}

    def gm_over_id(self, kind, corner, length, density):
        return self.GM[kind][corner]


def lengths_from(base, longest=16.0):
    """L in proportion to W, as at a fixed overdrive, up to longest."""
    def length(width):
        found = round(width * base.l / base.w, 2)
        return found if found <= longest else None
    return length


LENGTHS = {"n": lengths_from(BASE["n"]), "p": lengths_from(BASE["p"])}


def counts(**changes):
    values = dict(input=4, main=2, diode=1, ibn=1, ibc=1, copies=2, units=63)
    values.update(changes)
    return fullscale.Counts(**values)


# ONE DEVICE AND THE STAGES BY HAND

def test_negative_beta_intercept_counts_as_zero():
    # 8 x 11.8 mV um per pair over sqrt(2) and sqrt(1 x 4 um2)
    assert fullscale.device_sigma(TABLE, "nfet", 8.0, 1.0, 4.0) == pytest.approx(8 * 0.0118 / math.sqrt(2) / 2)


def test_positive_beta_intercept_adds():
    expected = math.hypot(6.0 * 0.0172, 0.0223) / math.sqrt(2) / 2
    assert fullscale.device_sigma(TABLE, "pfet", 6.0, 2.0, 2.0) == pytest.approx(expected)


@pytest.mark.parametrize("gm, w, l", [(0.0, 1, 1), (5, 0, 1), (5, 1, -1)])
def test_device_outside_saturation_fails(gm, w, l):
    with pytest.raises(InputError):
        fullscale.device_sigma(TABLE, "nfet", gm, w, l)


def test_missing_kind_fails():
    with pytest.raises(InputError, match="mismatch.pfet"):
        fullscale.device_sigma({"nfet": TABLE["nfet"]}, "pfet", 6.0, 2.0, 2.0)


def test_stages_by_hand():
    # The first tree: a 4:2 NMOS split, a 1:1 PMOS mirror and two remote copies against 63 units
    found = fullscale.terms(0.04, 0.039, 0.0256, counts())
    assert found["nmos_split"] == pytest.approx(0.04 * math.sqrt(0.25 + 0.5))
    assert found["pmos_mirror"] == pytest.approx(0.039 * math.sqrt(2))
    assert found["remote_copies"] == pytest.approx(0.0256 * math.sqrt(0.5 + 1 / 63))


def test_spread_counts_the_mean_by_size():
    low = fullscale.Spread("tt", {"a": 0.01}, {}, mean_pct=-0.4)
    high = fullscale.Spread("tt", {"a": 0.01}, {}, mean_pct=0.4)
    assert low.spread_pct == pytest.approx(3.4) and high.spread_pct == pytest.approx(3.4)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    widths = {"tt": 0.010, "ss_cold": 0.012}
    spreads = {corner: fullscale.Spread(corner, {"a": widths[corner]}, {}) for corner in order}
    assert fullscale.worst_corner(spreads) == "ss_cold"


def test_worst_corner_of_nothing_fails():
    with pytest.raises(InputError):
        fullscale.worst_corner({})


# PICK

# The flat stand-in models can't reach the sizer's own aim, so the pick is tried at 4%
AIM = 4.0

def test_pick_meets_the_aim_at_every_corner():
    choice = fullscale.pick(FlatModels(), TABLE, BASE, CURRENTS, CASCODES, 1e-6, 63, LENGTHS, aim=AIM)
    assert all(value.spread_pct <= AIM + 1e-9 for value in choice.spreads.values())
    assert choice.worst == "ss_cold"
    assert choice.counts.copies % 2 == 0 and choice.counts.ibn == choice.counts.copies // 2
    assert choice.counts.main == 2 * choice.counts.diode


def test_pick_takes_the_smallest_devices_that_meet_the_aim():
    choice = fullscale.pick(FlatModels(), TABLE, BASE, CURRENTS, CASCODES, 1e-6, 63, LENGTHS, aim=AIM)
    smaller_p = Device("pfet", round(choice.p.w - fullscale.WIDTH_STEP, 2),
                       LENGTHS["p"](round(choice.p.w - fullscale.WIDTH_STEP, 2)))
    devices = {"n": choice.n, "p": smaller_p, "cs": CS}
    mean = {corner: fullscale.MEAN_ALLOWANCE_PCT for corner in fullscale.CORNERS}
    spreads = {corner: fullscale.spread(FlatModels(), TABLE, corner, devices, CURRENTS, choice.counts,
                                        mean_pct=mean[corner]) for corner in fullscale.CORNERS}
    assert max(value.spread_pct for value in spreads.values()) > AIM


def test_pick_fails_just_past_what_the_lengths_allow():
    # With N capped at 2 the remote copies alone give 3 x 3.06% x sqrt(1/2 + 1/63) at ss_cold
    unit = fullscale.device_sigma(TABLE, "nfet", 9.6, CS.w, CS.l)
    floor = 300 * unit * math.sqrt(0.5 + 1 / 63) + fullscale.MEAN_ALLOWANCE_PCT
    with pytest.raises(InputError, match="no N up to 2"):
        fullscale.pick(FlatModels(), TABLE, BASE, CURRENTS, CASCODES, 1e-6, 63, LENGTHS, copies_max=2,
                       aim=floor - 0.01)


class SwappedModels(FlatModels):
    GM = {"nfet": {"tt": 9.6, "ss_cold": 8.0, "ff_hot": 6.5}, "pfet": FlatModels.GM["pfet"]}


@pytest.mark.parametrize("models, worst", [(FlatModels(), "ss_cold"), (SwappedModels(), "tt")])
def test_refusal_gives_the_floor_of_the_units_and_copies(models, worst):
    # 9.6 / V x 11.8 mV um / sqrt(2) / sqrt(0.84 x 4.27 um2) = 4.23%, and with 7 units and 32 copies
    # 3 x 4.23% x sqrt(1/32 + 1/7) + 0.5% = 5.79% at the corner of the larger gm/I_D
    unit = fullscale.device_sigma(TABLE, "nfet", 9.6, CS.w, CS.l)
    floor = 300 * unit * math.sqrt(1 / 32 + 1 / 7) + fullscale.MEAN_ALLOWANCE_PCT
    assert (100 * unit, floor) == (pytest.approx(4.23, abs=0.005), pytest.approx(5.79, abs=0.005))
    with pytest.raises(InputError, match=rf"the 7 units and 32 remote copies alone give {floor:.2f}% at {worst}, "
                                         rf"unit sigma {100 * unit:.2f}%"):
        fullscale.pick(models, TABLE, BASE, CURRENTS, CASCODES, 1e-6, 7, LENGTHS, aim=3.5)


def test_pick_meets_a_wide_aim_with_the_smallest_tree():
    choice = fullscale.pick(FlatModels(), TABLE, BASE, CURRENTS, CASCODES, 1e-6, 63, LENGTHS, aim=30.0)
    assert (choice.n, choice.p, choice.counts.copies, choice.counts.diode) == (BASE["n"], BASE["p"], 2, 1)


def test_no_length_for_the_smallest_device_fails():
    with pytest.raises(InputError, match="fitted lengths"):
        fullscale.ladder("nfet", 1.0, 0.05, lambda width: None)


def option(area, current, copies=2):
    return fullscale.Choice(counts(copies=copies), BASE["n"], BASE["p"], CS, area=area, current=current)


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_gives_up_a_little_area_for_current(reverse):
    options = [option(1000.0, 30e-6, 24), option(1090.0, 20e-6, 14), option(1200.0, 10e-6, 4)]
    if reverse:
        options.reverse()
    assert fullscale.cheapest(options).counts.copies == 14


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_keeps_the_least_area_past_the_tolerance(reverse):
    options = [option(1000.0, 30e-6, 24), option(1000 * (1 + fullscale.AREA_TOLERANCE) + 1, 10e-6, 4)]
    if reverse:
        options.reverse()
    assert fullscale.cheapest(options).counts.copies == 24


def test_with_copies_keeps_the_tree_and_widens_the_spread():
    choice = fullscale.pick(FlatModels(), TABLE, BASE, CURRENTS, CASCODES, 1e-6, 63, LENGTHS, aim=AIM)
    two = fullscale.with_copies(FlatModels(), TABLE, choice, 2, 1, CURRENTS, CASCODES)
    assert (two.n, two.p, two.counts.copies, two.counts.ibn) == (choice.n, choice.p, 2, 1)
    for corner in fullscale.CORNERS:
        assert two.spreads[corner].sigma_pct > choice.spreads[corner].sigma_pct
        assert two.spreads[corner].terms["nmos_split"] == pytest.approx(choice.spreads[corner].terms["nmos_split"])


# UNIT LIMIT

def test_unit_budget_by_hand():
    # 1% of sigma in all within 3.5% at a 0.5% mean, 0.6% of it from the tree, 7 units and 32 copies
    assert fullscale.unit_budget(0.006, 32, 7) == pytest.approx(0.008 / math.sqrt(1 / 32 + 1 / 7))


@pytest.mark.parametrize("tree_sigma, mean", [(0.0101, 0.5), (0.0, 3.6)])
def test_unit_budget_is_nothing_past_the_aim(tree_sigma, mean):
    assert fullscale.unit_budget(tree_sigma, 32, 7, mean) == 0.0


def scaled_cs(limits, ratio):
    """M_cs whose unit sigma over the limit is ratio at the corner nearest its limit, L and W scaled together."""
    worst = max(fullscale.device_sigma(TABLE, "nfet", FlatModels.GM["nfet"][corner], CS.w, CS.l) / limits[corner]
                for corner in fullscale.CORNERS)
    factor = worst / ratio
    return Device("nfet", CS.w * factor, CS.l * factor)


@pytest.mark.parametrize("ratio", [1 - 1e-4, 1 + 1e-4])
def test_pick_holds_the_aim_just_inside_the_unit_limit_and_refuses_just_past(ratio):
    limits = fullscale.unit_limit(FlatModels(), TABLE, BASE, CURRENTS, 1e-6, 7, LENGTHS, aim=AIM)
    base = dict(BASE, cs=scaled_cs(limits, ratio))
    if ratio > 1:
        with pytest.raises(InputError, match=rf"no N up to 32 .* within {AIM}% at every corner"):
            fullscale.pick(FlatModels(), TABLE, base, CURRENTS, CASCODES, 1e-6, 7, LENGTHS, aim=AIM)
        return
    choice = fullscale.pick(FlatModels(), TABLE, base, CURRENTS, CASCODES, 1e-6, 7, LENGTHS, aim=AIM)
    assert (choice.counts.copies, choice.counts.diode) == (32, max(fullscale.DIODE_UNITS))
    assert max(value.spread_pct for value in choice.spreads.values()) <= AIM


def test_unit_limit_falls_with_fewer_copies():
    many = fullscale.unit_limit(FlatModels(), TABLE, BASE, CURRENTS, 1e-6, 7, LENGTHS, aim=AIM)
    few = fullscale.unit_limit(FlatModels(), TABLE, BASE, CURRENTS, 1e-6, 7, LENGTHS, aim=AIM, copies_max=8)
    assert all(few[corner] < many[corner] for corner in fullscale.CORNERS)


def tree_floor():
    """|mean| + 3 sigma of the largest tree with no unit mismatch, at its worst corner."""
    rungs = {role: fullscale.ladder(BASE[role].kind, BASE[role].w, fullscale.WIDTH_STEP, LENGTHS[role])[-1]
             for role in ("n", "p")}
    counts = fullscale.Counts(input=4, main=8, diode=4, ibn=16, ibc=1, copies=32, units=7)
    return max(fullscale.MEAN_ALLOWANCE_PCT + 300 * fullscale.rss(fullscale.terms(
        fullscale.device_sigma(TABLE, "nfet", FlatModels.GM["nfet"][corner], rungs["n"].w, rungs["n"].l),
        fullscale.device_sigma(TABLE, "pfet", FlatModels.GM["pfet"][corner], rungs["p"].w, rungs["p"].l), 0.0,
        counts)) for corner in fullscale.CORNERS)


def test_unit_limit_of_a_tree_just_past_the_aim_fails():
    floor = tree_floor()
    with pytest.raises(InputError, match=rf"the bias tree alone, .* gives {floor:.2f}% .* at ss_cold, past the"):
        fullscale.unit_limit(FlatModels(), TABLE, BASE, CURRENTS, 1e-6, 7, LENGTHS, aim=floor - 0.001)


def test_unit_limit_of_a_tree_just_inside_the_aim_is_small():
    limits = fullscale.unit_limit(FlatModels(), TABLE, BASE, CURRENTS, 1e-6, 7, LENGTHS, aim=tree_floor() + 0.001)
    assert 0 < limits["ss_cold"] < 0.001


def test_unit_limit_without_a_whole_pmos_unit_of_copies_fails():
    with pytest.raises(InputError, match="no N up to 1"):
        fullscale.unit_limit(FlatModels(), TABLE, BASE, CURRENTS, 1e-6, 7, LENGTHS, aim=AIM, copies_max=1)
