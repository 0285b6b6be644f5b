import importlib.util
import re
from pathlib import Path

import numpy
import pytest

from huesteer import spice
from huesteer.tree import parts, read_tree

ROOT = Path(__file__).parent.parent
UNITS = 63


def default_step(text):
    """The deck with its tran line's largest step dropped, for the stand-ins' ideal edges."""
    return re.sub(r"(?m)^(tran \S+ \S+) 0 \S+$", r"\1", text)


def ideal_deck(bench, stand_in):
    """A bench with the tree and the array replaced by ideal elements whose figures are known by hand."""
    text = default_step((ROOT / "benches" / f"{bench}.sp").read_text())
    lines = text.splitlines()
    kept = []
    for line in lines:
        # The nodeset seeds name the tree's nets, so they go with the tree
        tree_seed = re.search(r"\bseed_", line)
        if re.match(r"(?i)^(xtree|xdac|b?iref)\b", line) or tree_seed or (line.startswith("+") and kept and kept[-1] is None):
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


def test_linearity_fails_on_a_sweep_cut_short(tmp_path):
    deck = ideal_linearity_deck([1.0] * UNITS).replace("dc Vcode 0 63 1", "dc Vcode 0 62 1")
    values = spice.run(deck, tmp_path, "linearity")
    assert "the sweep holds 63 codes of 64" in (tmp_path / "linearity.out").read_text()
    with pytest.raises(spice.SpiceError, match="dnl_lsb"):
        spice.require(values, ["dnl_lsb", "inl_lsb", "unit_error_pct", "fs_ua"], "linearity")


# FULL-SCALE BENCHES

def test_supply_measurement_by_hand(tmp_path):
    # 1%/V over 0.6 V is 0.6% of the 63 uA at 3.3 V; the stand-in load draws 10 uA from VDD
    stand_in = ["Bdac out 0 I = 63u * (1 + 0.01 * (v(vdd) - 3.3))", "Bload vdd 0 I = 10u"]
    values = spice.run(ideal_deck("supply", stand_in), tmp_path, "supply")
    fs, idd, error, change = spice.require(values, ["fs_ua", "idd_ua", "idd_error_pct", "fs_change_pct"], "supply")
    assert fs == pytest.approx(63.0, rel=1e-4)
    assert idd == pytest.approx(10.0, rel=1e-4)
    assert error == pytest.approx(100 * (10 - 43) / 43, rel=1e-4)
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


# SETTLING

# Peak of the step minus its 10 ns RC copy, at the end of the bench's 0.2 ns edge, over VDD
KICK_PEAK = 10 / 0.2 * (1 - numpy.exp(-0.2 / 10))


def settling_stand_in(out_ns, outb_ns, vbn_mv=(0, 0), vbc_mv=(0, 0), bias=True):
    """IOUT follows the step through one pole and IOUTB the complement through another. VBN and VBC move by the
    given amounts (rising edge, falling edge) at the peak of a 10 ns kick."""
    lines = [f"Rout step out_pole {out_ns}k", "Cout out_pole 0 1p",
             f"Routb step outb_pole {outb_ns}k", "Coutb outb_pole 0 1p",
             "Bdac out 0 I = 63u * v(out_pole) / vdd",
             "Bdacb outb 0 I = 63u * (1 - v(outb_pole) / vdd)",
             "Rkick step kick 10k", "Ckick kick 0 1p"]
    if bias:
        for net, base, (rise, fall) in (("ibn", 1.134, vbn_mv), ("ibc", 1.541, vbc_mv)):
            lines.append(f"B{net} {net} 0 V = {base} + (v(step) > v(kick) ? {rise / KICK_PEAK}m : {-fall / KICK_PEAK}m)"
                         " * (v(step) - v(kick)) / vdd")
    return lines


def settling_figures(stand_in, tmp_path):
    values = spice.run(ideal_deck("settling", stand_in), tmp_path, "settling")
    names = ["rise_ns", "fall_ns", "settle_ns", "kick_vbn_mv", "kick_vbc_mv", "bias_kick_mv"]
    return dict(zip(names, spice.require(values, names, "settling")))


def hand_settling_ns(tau_ns):
    # A pole settles to 0.5 LSB of 63 in tau ln(126), after half of the 0.2 ns edge
    return tau_ns * numpy.log(126) + 0.1


def test_settling_measurement_against_a_time_constant(tmp_path):
    figures = settling_figures(settling_stand_in(10, 10), tmp_path)
    assert figures["rise_ns"] == pytest.approx(hand_settling_ns(10), rel=0.01)
    assert figures["fall_ns"] == pytest.approx(hand_settling_ns(10), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(hand_settling_ns(10), rel=0.01)


@pytest.mark.parametrize("out_ns, outb_ns", [(10, 30), (30, 10)])
def test_settling_reads_each_edge_on_its_output_and_takes_the_slower(out_ns, outb_ns, tmp_path):
    # IOUT's pole sets the rising edge and IOUTB's the falling one, so reading one output for both edges shows
    figures = settling_figures(settling_stand_in(out_ns, outb_ns), tmp_path)
    assert figures["rise_ns"] == pytest.approx(hand_settling_ns(out_ns), rel=0.01)
    assert figures["fall_ns"] == pytest.approx(hand_settling_ns(outb_ns), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(hand_settling_ns(max(out_ns, outb_ns)), rel=0.01)


def test_settling_holds_just_inside_the_first_half_of_the_phase(tmp_path):
    tau = 480 / numpy.log(126)
    figures = settling_figures(settling_stand_in(tau, 10), tmp_path)
    assert figures["rise_ns"] == pytest.approx(480.1, rel=0.01)


@pytest.mark.parametrize("out_ns, outb_ns", [(520 / numpy.log(126), 10), (10, 520 / numpy.log(126)), (300, 300)])
def test_settling_fails_when_an_edge_settles_late_in_its_phase(out_ns, outb_ns, tmp_path):
    # The final value is read from 800 ns after the edge, and a settled point past 500 ns is refused
    with pytest.raises(spice.SpiceError, match="rise_end|fall_end"):
        settling_figures(settling_stand_in(out_ns, outb_ns), tmp_path)


def test_settling_fails_without_current_on_ioutb(tmp_path):
    # The first bench read both edges on IOUT, which carries nothing at code 0
    stand_in = [line for line in settling_stand_in(10, 10) if not line.startswith("Bdacb")]
    with pytest.raises(spice.SpiceError, match="fall_last"):
        settling_figures(stand_in, tmp_path)


def test_settling_fails_without_the_bias_nets(tmp_path):
    with pytest.raises(spice.SpiceError, match="ibn"):
        settling_figures(settling_stand_in(10, 10, bias=False), tmp_path)


@pytest.mark.parametrize("vbn_mv, vbc_mv, kick_vbn, kick_vbc", [
    ((118, -50), (40, 227), 118, 227),
    ((-40, 227), (118, 50), 227, 118),
])
def test_bias_kick_takes_the_larger_edge_and_net(vbn_mv, vbc_mv, kick_vbn, kick_vbc, tmp_path):
    figures = settling_figures(settling_stand_in(10, 10, vbn_mv, vbc_mv), tmp_path)
    assert figures["kick_vbn_mv"] == pytest.approx(kick_vbn, rel=2e-3)
    assert figures["kick_vbc_mv"] == pytest.approx(kick_vbc, rel=2e-3)
    assert figures["bias_kick_mv"] == pytest.approx(max(kick_vbn, kick_vbc), rel=2e-3)


# TREE RAMP

def ramp_stand_in(ibn_ua, ibc_ua):
    # The tree's branches follow VDD up the ramp and hold their values from 3.0 V
    return [f"Bibn vdd ibn I = {ibn_ua}u * min(1, v(vdd) / 3.0)",
            f"Bibc vdd ibc I = {ibc_ua}u * min(1, v(vdd) / 3.0)",
            ".subckt dac6_unary_remote IBN IBC VSS", "Rn IBN VSS 20k", "Rc IBC VSS 200k", ".ends"]


@pytest.mark.parametrize("ibn_ua, ibc_ua, error", [(26.26, 1.94, 3.0), (25.22, 2.02, 3.0), (26.78, 1.98, 3.0)])
def test_ramp_takes_the_larger_error_of_ibn_and_ibc(ibn_ua, ibc_ua, error, tmp_path):
    values = spice.run(ideal_deck("tree_ramp", ramp_stand_in(ibn_ua, ibc_ua)), tmp_path, "tree_ramp")
    names = ["ramp_ibn_ua", "ramp_ibc_ua", "ibn_error_pct", "ibc_error_pct", "ramp_error_pct"]
    ibn, ibc, ibn_error, ibc_error, worst = spice.require(values, names, "tree_ramp")
    assert (ibn, ibc) == (pytest.approx(ibn_ua, rel=1e-4), pytest.approx(ibc_ua, rel=1e-4))
    assert ibn_error == pytest.approx(100 * abs(ibn_ua / 26 - 1), abs=1e-3)
    assert ibc_error == pytest.approx(100 * abs(ibc_ua / 2 - 1), abs=1e-3)
    assert worst == pytest.approx(error, abs=1e-3)


def test_ramp_feeds_iref_from_the_ramping_supply():
    deck = (ROOT / "benches" / "tree_ramp.sp").read_text()
    sources = [line for line in deck.splitlines() if re.match(r"(?i)^[vib]\w*\s", line)]
    assert not [line for line in sources if re.match(r"(?i)^v\w*\s+\w+\s+0\s+\{vdd\}", line)]
    (iref,) = [line for line in sources if re.search(r"(?i)\biref\b", line.split("I =")[0])]
    assert iref.split()[1:3] == ["vdd", "iref"]


# TIME STEP, the settling bench on the schematic netlists of the build at tt

NETLISTS = ROOT / "build" / "netlist"
STEP = "tran 0.1n 2100n 0 1n"
HALF_STEP = "tran 0.05n 2100n 0 0.5n"


@pytest.fixture(scope="module")
def step_pair(tmp_path_factory):
    paths = [NETLISTS / f"{cell}.spice" for cell in ("dac6_unary_unit", "dac6_unary_remote", "dac6_unary", "dac6_unary_tree")]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"run `make all` first: {', '.join(missing)}"
    bench = (ROOT / "benches" / "settling.sp").read_text()
    assert bench.count(STEP) == 1
    header = spice.header(spice.corners()["tt"]) + "".join(f".include {path}\n" for path in paths)
    folder = tmp_path_factory.mktemp("settling_step")
    jobs = [(f"* settling at tt, {step}\n" + header + bench.replace(STEP, step), folder / name, "settling")
            for step, name in ((STEP, "full"), (HALF_STEP, "half"))]
    return spice.run_many(jobs)


@pytest.mark.parametrize("name", ["settle_ns", "fall_ns", "rise_ns"])
def test_settling_moves_less_than_5_percent_with_half_the_time_step(step_pair, name):
    full, half = [spice.require(values, [name], f"settling, {step}")[0]
                  for values, step in zip(step_pair, (STEP, HALF_STEP))]
    assert half == pytest.approx(full, rel=0.05)


# DESIGN CURRENTS TYPED INTO THE BENCHES

PROOF = ROOT / "tests" / "cases" / "proof_sizing.toml"
BUILT = ROOT / "build" / "dac6_unary" / "sizing.toml"


def proof_currents(path=PROOF):
    import tomllib
    table = tomllib.loads(path.read_text())
    return {"ibn": table["design"]["ibn"] * 1e6, "ibc": table["design"]["ibc"] * 1e6,
            "iref": table["design"]["iref"] * 1e6, "tree": table["tree"]["supply_hand"] * 1e6}


def typed(bench, pattern):
    found = re.findall(pattern, (ROOT / "benches" / f"{bench}.sp").read_text())
    assert len(found) == 1, f"{bench}: {len(found)} matches of {pattern}"
    return found[0]


def hand_sum(bench):
    terms = typed(bench, r"(?m)^let hand_ua = ([0-9. +]+)$")
    return sum(float(term) for term in terms.split("+"))


def test_benches_hold_the_proof_block_currents():
    currents = proof_currents()
    assert float(typed("unit", r"(?m)^Ibn vdd ibn ([0-9.]+)u$")) == pytest.approx(currents["ibn"])
    assert float(typed("unit", r"(?m)^Ibc vdd ibc ([0-9.]+)u$")) == pytest.approx(currents["ibc"])
    assert float(typed("tree_ramp", r"ibn_end / ([0-9.]+)u")) == pytest.approx(currents["ibn"])
    assert float(typed("tree_ramp", r"ibc_end / ([0-9.]+)u")) == pytest.approx(currents["ibc"])
    assert hand_sum("tree") == pytest.approx(currents["tree"])
    assert hand_sum("supply") == pytest.approx(currents["iref"] + currents["tree"])


def test_tree_rows_hold_the_proof_block_currents():
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "dac6_unary.toml").read_text())["spec"]}
    currents = proof_currents()
    for row, current in (("tree_ibn", currents["ibn"]), ("tree_ibc", currents["ibc"])):
        assert (rows[row]["min"], rows[row]["max"]) == (pytest.approx(0.98 * current), pytest.approx(1.02 * current))


def test_proof_case_is_the_built_sizing():
    # The benches are typed for the proof case, so the build must size the same currents
    assert BUILT.is_file(), f"{BUILT} is missing: run make first"
    assert proof_currents(BUILT) == proof_currents()
