import re

import numpy
import pytest

from huesteer.block import read as read_block
from bench_cases import CODES, SEGMENTED, CarryCases, load_writer, pwl_points

NETS = SEGMENTED.nets


class TestDac6Segmented(CarryCases):
    block = SEGMENTED
    decks = ["compliance", "ground", "linearity", "settling", "supply"]
    # The 24 units of T[2:0] stay on through the carry and feel the bias kick of the 15 that move, which the
    # estimate leaves out
    carry_tolerance = 0.15

    @pytest.mark.parametrize("case, currents", [
        ("one unit of T[3] at half", SEGMENTED.with_changes(t3=7.5)),
        ("B[0] at 1.5 units", SEGMENTED.with_changes(b0=1.5)),
        ("every input off by its own amount", [8.05, 7.92, 8.11, 7.97, 8.02, 7.9, 8.13, 1.01, 1.98, 4.05]),
        ("T[2] high and T[5] low", SEGMENTED.with_changes(t2=8.3, t5=7.6)),
        ("T[2] low and T[5] high", SEGMENTED.with_changes(t2=7.6, t5=8.3)),
    ])
    def test_linearity_measurement_against_hand_figures(self, case, currents, tmp_path):
        self.linearity_against_hand_figures(case, currents, tmp_path)

    @pytest.mark.parametrize("edge", ["up", "down"])
    def test_carry_glitch_is_not_the_estimate_with_the_edges_swapped(self, carry_run, edge):
        # Swapping the edges moves the estimate by a factor of two
        leaving, arriving = self.moving_units(edge)
        swapped = self.carry_estimate(carry_run, arriving, leaving)
        assert carry_run[f"glitch_{edge}_lsb_ns"] != pytest.approx(swapped, rel=0.3)


# GENERATED DECKS

def test_binary_block_keeps_its_one_deck():
    assert list(load_writer("write_benches").decks("dac6_binary")) == ["linearity"]


def test_writer_inputs_follow_the_decoder_rule():
    found = load_writer("write_benches").inputs("dac6_segmented")
    assert [net for _, net, _ in found] == NETS
    for code in range(CODES):
        assert [level(code) for _, _, level in found] == SEGMENTED.on_set(code), code


# FULL-SCALE BENCHES

def test_full_scale_benches_hold_code_63():
    for bench in ("supply", "ground", "compliance"):
        deck = (SEGMENTED.folder / f"{bench}.sp").read_text()
        assert re.search(r"(?m)^Vcode code 0 63$", deck), bench


# SETTLING AND THE SEGMENT CARRY

def level_at(points, time_ns):
    """The level of a PWL input at a time that is no breakpoint, in units of the supply."""
    times = [float(time.rstrip("n")) if time != "0" else 0.0 for time, _ in points]
    levels = [1.0 if value == "{vdd}" else float(value) for _, value in points]
    return float(numpy.interp(time_ns, times, levels))


def test_settling_inputs_are_the_code_of_every_phase():
    deck = (SEGMENTED.folder / "settling.sp").read_text()
    codes = {50: 0, 600: 63, 1600: 0, 2300: 31, 2600: 32, 2900: 31}
    for time_ns, code in codes.items():
        assert [level_at(pwl_points(deck, f"V{net}"), time_ns) for net in NETS] == SEGMENTED.on_set(code), time_ns


def test_carry_edges_share_their_times():
    deck = (SEGMENTED.folder / "settling.sp").read_text()
    points = {net: dict(pwl_points(deck, f"V{net}")) for net in NETS}
    for start, end in (("2400n", "2400.2n"), ("2700n", "2700.2n")):
        moving = {net for net, net_points in points.items() if start in net_points}
        assert moving == {"t3", "b0", "b1", "b2"}
        assert all(end in points[net] for net in moving)
        for net in ("b0", "b1", "b2"):
            assert (points[net][start], points[net][end]) == tuple(reversed((points["t3"][start], points["t3"][end])))
    xdac = [line for line in deck.splitlines() if line.startswith("Xdac")][0].split()
    assert xdac[1:11] == NETS


# CASE AND CONFIGURATION

def test_halved_unit_lands_on_t3():
    # The fault halves the 32nd unit in input order, which code 32 turns on with the rest of T[3]
    found = read_block(SEGMENTED.case)
    owners = [pin for pin, group in zip(found.grouping.inputs, found.grouping.groups) for _ in group]
    assert owners[31] == "T[3]"

