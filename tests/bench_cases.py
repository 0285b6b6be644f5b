import importlib.util
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from huesteer import budget, spice
from huesteer.block import read as read_block
from huesteer.tree import parts, read_tree

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "netlist"
CODES = 64
UNITS = CODES - 1
LINEARITY_FIGURES = ["dnl_lsb", "inl_lsb", "unit_error_pct", "fs_ua"]
OUTPUTS = ["IBN", "IBC", "IOUT", "IOUTB", "VDD", "VSS"]

# Peak of the step minus its 10 ns RC copy, at the end of the bench's 0.2 ns edge, over VDD
KICK_PEAK = 10 / 0.2 * (1 - numpy.exp(-0.2 / 10))

CARRY_UP, CARRY_DOWN = 2400, 2700  # ns
GLITCH_DELAY = 2                    # ns from the edge to the start of a stand-in glitch


# DECKS WITH IDEAL STAND-INS

def default_step(text):
    """The deck with its tran line's largest step dropped, for the stand-ins' ideal edges."""
    return re.sub(r"(?m)^(tran \S+ \S+) 0 \S+$", r"\1", text)


def ideal_deck(path, stand_in):
    """A bench with the tree and the array replaced by ideal elements whose figures are known by hand."""
    lines = default_step(path.read_text()).splitlines()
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


def load_writer(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kick_lines(net, levels, vbn_mv, vbc_mv):
    """VBN and VBC moved by the given amounts (rising edge, falling edge) at the peak of a 10 ns kick on net."""
    lines = []
    for bias, base, (rise, fall) in (("ibn", levels[0], vbn_mv), ("ibc", levels[1], vbc_mv)):
        lines.append(f"B{bias} {bias} 0 V = {base} + (v({net}) > v(kick) ? {rise / KICK_PEAK}m : {-fall / KICK_PEAK}m)"
                     f" * (v({net}) - v(kick)) / vdd")
    return lines


def triangle(start_ns, peak_ua, width_ns):
    return f"{start_ns}n 0 {start_ns + width_ns / 2}n {peak_ua}u {start_ns + width_ns}n 0"


def hand_settling_ns(tau_ns):
    # A pole settles to 0.5 LSB of 63 in tau ln(126), after half of the 0.2 ns edge
    return tau_ns * numpy.log(126) + 0.1


def pole_area(tau_ns):
    # A pole driven by the 0.2 ns ramp lags a step at the start of the ramp by tau plus half the ramp
    return tau_ns + 0.1


def pwl_points(deck, source):
    (line,) = [line for line in deck.splitlines() if line.split()[:1] == [source]]
    values = re.search(r"PWL\((.*)\)", line)[1].split()
    return list(zip(values[0::2], values[1::2]))


# BLOCKS

class Block:
    """A block's benches, the inputs its linearity deck drives and the stand-ins of its settling deck."""
    name = ""
    folder = ROOT / "benches"
    case = CASES / "proof_sizing.toml"  # the sizing the benches are typed for
    tree_case = CASES / "tree_sizing.toml"
    nets = []                           # linearity deck, in port order
    weights = []
    unit_code = 1                       # the code whose step the deck reads as unit_error_pct
    supply_hand_ua = 0.0
    bias_levels = (1.125, 1.541)        # V on IBN and IBC
    figures = ["rise_ns", "fall_ns", "settle_ns", "kick_vbn_mv", "kick_vbc_mv", "bias_kick_mv"]

    @property
    def built(self):
        return ROOT / "build" / self.name / "sizing.toml"

    @property
    def configuration(self):
        return ROOT / "signoff" / f"{self.name}.toml"

    def deck(self, bench, stand_in):
        return ideal_deck(self.folder / f"{bench}.sp", stand_in)

    def with_changes(self, **changes):
        currents = list(self.weights)
        for net, current in changes.items():
            currents[self.nets.index(net)] = current
        return currents

    # LINEARITY
    def linearity_deck(self, currents):
        """The linearity bench with each input sinking its current in uA while high."""
        return self.deck("linearity", [f"Bu{net} out 0 I = {current:.9g}u * v({net}) / vdd"
                                       for net, current in zip(self.nets, currents)])

    def hand_figures(self, currents):
        levels = numpy.array([self.on_set(code) for code in range(CODES)])
        current = levels @ numpy.array(currents, float)
        lsb = (current[-1] - current[0]) / UNITS
        dnl = numpy.abs(numpy.diff(current) / lsb - 1).max()
        inl = numpy.abs((current - current[0]) / lsb - numpy.arange(CODES)).max()
        unit = 100 * ((current[self.unit_code] - current[self.unit_code - 1]) / lsb - 1)
        return dnl, inl, unit, current[-1]

    # FULL SCALE
    def full_scale_stand_in(self, scale):
        return [f"Bdac out 0 I = 63u * ({scale})"]

    # SETTLING
    def settling_figures(self, stand_in, folder):
        values = spice.run(self.deck("settling", stand_in), folder, "settling")
        return dict(zip(self.figures, spice.require(values, self.figures, "settling")))

    def netlist_figures(self, folder):
        """The settling deck on the schematic netlists of the build at tt."""
        found = read_block(self.case)
        paths = [NETLISTS / f"{found.cells[role]}.spice" for role in ("unit", "remote", "array", "tree")]
        missing = [str(path) for path in paths if not path.is_file()]
        assert not missing, f"run `make all` first: {', '.join(missing)}"
        header = spice.header(spice.corners(ROOT / "signoff" / f"{self.name}.limits.toml")["tt"])
        deck = (f"* settling of {self.name} at tt\n" + header + "".join(f".include {path}\n" for path in paths)
                + (self.folder / "settling.sp").read_text())
        values = spice.run(deck, folder, "settling")
        return dict(zip(self.figures, spice.require(values, self.figures, "settling at tt")))

    # RAMP
    def ramp_stand_in(self, ibn_ua, ibc_ua):
        # The tree's branches follow VDD up the ramp and hold their values from 3.0 V
        return [f"Bibn vdd ibn I = {ibn_ua}u * min(1, v(vdd) / 3.0)",
                f"Bibc vdd ibc I = {ibc_ua}u * min(1, v(vdd) / 3.0)",
                f".subckt {self.name}_remote IBN IBC VSS", "Rn IBN VSS 20k", "Rc IBC VSS 200k", ".ends"]

    # CURRENTS TYPED INTO THE BENCHES
    def currents(self, path=None):
        table = tomllib.loads((path or self.case).read_text())
        return {"ibn": table["design"]["ibn"] * 1e6, "ibc": table["design"]["ibc"] * 1e6,
                "iref": table["design"]["iref"] * 1e6, "tree": table["tree"]["supply_hand"] * 1e6,
                "copies": table["remote"]["copies"],
                "main": table["tree"]["split"]["main"] * table["tree"]["unit_n"] * 1e6}

    def typed(self, bench, pattern):
        found = re.findall(pattern, (self.folder / f"{bench}.sp").read_text())
        assert len(found) == 1, f"{self.name} {bench}: {len(found)} matches of {pattern}"
        return found[0]

    def hand_sum(self, bench):
        terms = self.typed(bench, r"(?m)^let hand_ua = ([0-9. +]+)$")
        return sum(float(term) for term in terms.split("+"))


class Unary(Block):
    name = "dac6_unary"
    nets = [f"t{k}" for k in range(UNITS)]
    weights = [1.0] * UNITS
    pins = [f"T[{k}]" for k in range(UNITS)]
    unit_code = 32
    supply_hand_ua = 43
    bias_levels = (1.134, 1.541)

    def on_set(self, code):
        return [int(code > k) for k in range(UNITS)]

    def generated_decks(self):
        return {"linearity": load_writer("write_linearity").deck()}

    def tree_nets(self):
        return load_writer("write_linearity").TREE_NETS

    def settling_stand_in(self, vbn_mv=(0, 0), vbc_mv=(0, 0), bias=True, out_ns=10, outb_ns=10):
        """IOUT follows the step through one pole and IOUTB the complement through another."""
        lines = [f"Rout step out_pole {out_ns}k", "Cout out_pole 0 1p",
                 f"Routb step outb_pole {outb_ns}k", "Coutb outb_pole 0 1p",
                 "Bdac out 0 I = 63u * v(out_pole) / vdd",
                 "Bdacb outb 0 I = 63u * (1 - v(outb_pole) / vdd)",
                 "Rkick step kick 10k", "Ckick kick 0 1p"]
        return lines + (kick_lines("step", self.bias_levels, vbn_mv, vbc_mv) if bias else [])


class Carry(Block):
    """A block whose settling deck adds a carry from code 31 to 32 and back, where one group of inputs leaves
    IOUT as another arrives."""
    figures = Block.figures + ["rise_area_lsb_ns", "fall_area_lsb_ns", "carry_up_ns", "carry_down_ns",
                               "glitch_up_lsb", "glitch_down_lsb", "glitch_peak_lsb", "glitch_up_lsb_ns",
                               "glitch_down_lsb_ns", "glitch_area_lsb_ns"]
    drivers = []             # settling deck: net, units, whether it shares the pole of the arriving group
    kick_net = ""
    carry_input = ""         # the input that arrives at code 32
    leaving_up = arriving_up = 0

    def generated_decks(self):
        return {"linearity": load_writer("write_benches").linearity(self.name)}

    def tree_nets(self):
        return load_writer("write_benches").TREE_NETS

    def settling_stand_in(self, vbn_mv=(0, 0), vbc_mv=(0, 0), bias=True, arriving_ns=0.5, leaving_ns=0.5,
                          up=(0, 1), down=(0, 1), unit_ua=1):
        """Every driver's units follow it through a pole, on IOUT and on IOUTB. A triangle of (peak uA,
        width ns) is added to IOUT after each carry edge."""
        lines = []
        for net, _, arriving in self.drivers:
            lines += [f"R{net} {net} {net}_pole {arriving_ns if arriving else leaving_ns}k", f"C{net} {net}_pole 0 1p"]
        total = " + ".join(f"{units * unit_ua}u * v({net}_pole)" for net, units, _ in self.drivers)
        lines += [f"Bdac out 0 I = ({total}) / vdd", f"Bdacb outb 0 I = {UNITS * unit_ua}u - ({total}) / vdd",
                  f"Iglitch out 0 PWL(0 0 {triangle(CARRY_UP + GLITCH_DELAY, *up)} {triangle(CARRY_DOWN + GLITCH_DELAY, *down)})",
                  f"Rkick {self.kick_net} kick 10k", "Ckick kick 0 1p"]
        return lines + (kick_lines(self.kick_net, self.bias_levels, vbn_mv, vbc_mv) if bias else [])


class Binary(Carry):
    name = "dac6_binary"
    folder = ROOT / "benches" / "dac6_binary"
    case = tree_case = CASES / "binary_sizing.toml"
    nets = [f"b{bit}" for bit in range(6)]
    weights = [2 ** bit for bit in range(6)]
    pins = [f"B[{bit}]" for bit in range(6)]
    supply_hand_ua = 41
    bias_levels = (1.125, 1.590)
    drivers = [("low", 31, False), ("high", 32, True)]  # B[4:0] and B[5]
    kick_net = "low"
    carry_input = "b5"
    leaving_up, arriving_up = 31, 32

    def on_set(self, code):
        return [code >> bit & 1 for bit in range(6)]


class Segmented(Carry):
    name = "dac6_segmented"
    folder = ROOT / "benches" / "dac6_segmented"
    case = tree_case = CASES / "segmented_sizing.toml"
    nets = [f"t{j}" for j in range(7)] + [f"b{k}" for k in range(3)]
    weights = [8] * 7 + [2 ** k for k in range(3)]
    pins = [f"T[{j}]" for j in range(7)] + [f"B[{k}]" for k in range(3)]
    supply_hand_ua = 43
    drivers = [(net, weight, net.startswith("t")) for net, weight in zip(nets, weights)]
    kick_net = "t6"                # full-scale edges only
    carry_input = "t3"
    leaving_up, arriving_up = 7, 8  # B[2:0] leave, T[3] arrives

    def on_set(self, code):
        """Levels of T[6:0] and B[2:0] at a code, from the rule of the decoder outside the block."""
        return [int(code // 8 > j) for j in range(7)] + [code >> k & 1 for k in range(3)]

    def generated_decks(self):
        writer = load_writer("write_benches")
        return writer.decks(self.name, writer.tree_current(self.name))

    def full_scale_stand_in(self, scale):
        # Every input sinks its weight while high, so a driver that misses VDD shows
        total = " + ".join(f"{weight}u * v({net})" for net, weight in zip(self.nets, self.weights))
        return [f"Bdac out 0 I = ({total}) / v(vdd) * ({scale})"]


UNARY, BINARY, SEGMENTED = Unary(), Binary(), Segmented()


# CASES OF EVERY BLOCK

class BenchCases:
    block = None
    decks = ["linearity"]  # the decks a writer owns

    def test_decks_are_their_writers(self):
        decks = self.block.generated_decks()
        assert sorted(decks) == sorted(self.decks)
        for bench, text in decks.items():
            assert (self.block.folder / f"{bench}.sp").read_text() == text, bench

    def test_linearity_seeds_every_net_of_the_tree(self):
        outer = {"IREF": "iref", "IBN": "ibn", "IBC": "ibc"}
        nets = {outer.get(net, f"xtree.{net.lower()}")
                for part in parts(1, read_tree(self.block.tree_case)[1])
                for net in (part.drain, part.gate, part.source)
                if net not in ("VDD", "VSSB")}
        assert sorted(self.block.tree_nets()) == sorted(nets)

    def linearity_against_hand_figures(self, case, currents, folder):
        values = spice.run(self.block.linearity_deck(currents), folder, "linearity")
        dnl, inl, unit, full = spice.require(values, LINEARITY_FIGURES, case)
        hand = self.block.hand_figures(currents)
        assert dnl == pytest.approx(hand[0], rel=1e-3, abs=1e-4)
        assert inl == pytest.approx(hand[1], rel=1e-3, abs=1e-4)
        assert unit == pytest.approx(hand[2], rel=1e-3, abs=1e-3)
        assert full == pytest.approx(hand[3], rel=1e-5)

    def test_linearity_fails_on_a_sweep_cut_short(self, tmp_path):
        deck = self.block.linearity_deck(self.block.weights).replace("dc Vcode 0 63 1", "dc Vcode 0 62 1")
        values = spice.run(deck, tmp_path, "linearity")
        assert "the sweep holds 63 codes of 64" in (tmp_path / "linearity.out").read_text()
        with pytest.raises(spice.SpiceError, match="dnl_lsb"):
            spice.require(values, LINEARITY_FIGURES, "linearity")

    @pytest.fixture(scope="class")
    @classmethod
    def weighted_run(cls, tmp_path_factory):
        folder = tmp_path_factory.mktemp("weighted")
        spice.run(cls.block.linearity_deck(cls.block.weights), folder, name="run")
        return folder

    def test_drivers_are_the_code_at_every_point(self, weighted_run):
        # Each input sinks its weight in uA, so the current at every code is the code in uA only if the drivers
        # decode it as the decoder outside does
        table = numpy.loadtxt(weighted_run / "linearity_iout.txt")
        assert table.shape == (CODES, 2)
        assert numpy.allclose(table[:, 1] * 1e6, numpy.arange(CODES), rtol=0, atol=1e-6)

    def test_linearity_deck_prints_a_count_for_every_code(self, weighted_run):
        counts, fallbacks = budget.code_iterations(weighted_run / "run.out")
        assert len(counts) == budget.CODES
        assert all(1 <= count <= budget.ITERATION_LIMIT for count in counts)
        assert fallbacks == []

    # FULL-SCALE BENCHES
    def test_supply_measurement_by_hand(self, tmp_path):
        # 1%/V over 0.6 V is 0.6% of 63 uA; the stand-in load draws 10 uA against the hand sum with IREF
        stand_in = self.block.full_scale_stand_in("1 + 0.01 * (v(vdd) - 3.3)") + ["Bload vdd 0 I = 10u"]
        values = spice.run(self.block.deck("supply", stand_in), tmp_path, "supply")
        fs, idd, error, change = spice.require(values, ["fs_ua", "idd_ua", "idd_error_pct", "fs_change_pct"], "supply")
        hand = self.block.supply_hand_ua
        assert fs == pytest.approx(63.0, rel=1e-4)
        assert idd == pytest.approx(10.0, rel=1e-4)
        assert error == pytest.approx(100 * (10 - hand) / hand, rel=1e-4)
        assert change == pytest.approx(0.6, rel=1e-3)

    @pytest.mark.parametrize("sign, up, down", [(-1, -0.3, 0.7), (1, 0.7, -0.3)])
    def test_ground_measurement_takes_the_larger_side(self, sign, up, down, tmp_path):
        # 0.5%/10 mV first order plus 0.2% second order, in both senses
        stand_in = self.block.full_scale_stand_in(f"1 + {sign} * 0.5 * v(vss) + 20 * v(vss) * v(vss)")
        values = spice.run(self.block.deck("ground", stand_in), tmp_path, "ground")
        assert values["up_pct"] == pytest.approx(up, abs=1e-4)
        assert values["down_pct"] == pytest.approx(down, abs=1e-4)
        assert values["fs_change_pct"] == pytest.approx(0.7, abs=1e-4)

    def test_compliance_measurement_by_hand(self, tmp_path):
        stand_in = self.block.full_scale_stand_in("1 + 0.002 * (v(out) - 1.65)")
        values = spice.run(self.block.deck("compliance", stand_in), tmp_path, "compliance")
        assert values["fs_change_pct"] == pytest.approx(0.2 * 1.7, rel=1e-3)

    # SETTLING
    def test_settling_fails_without_the_bias_nets(self, tmp_path):
        with pytest.raises(spice.SpiceError, match="ibn"):
            self.block.settling_figures(self.block.settling_stand_in(bias=False), tmp_path)

    @pytest.mark.parametrize("vbn_mv, vbc_mv, kick_vbn, kick_vbc", [
        ((118, -50), (40, 227), 118, 227),
        ((-40, 227), (118, 50), 227, 118),
    ])
    def test_bias_kick_takes_the_larger_edge_and_net(self, vbn_mv, vbc_mv, kick_vbn, kick_vbc, tmp_path):
        figures = self.block.settling_figures(self.block.settling_stand_in(vbn_mv, vbc_mv), tmp_path)
        assert figures["kick_vbn_mv"] == pytest.approx(kick_vbn, rel=2e-3)
        assert figures["kick_vbc_mv"] == pytest.approx(kick_vbc, rel=2e-3)
        assert figures["bias_kick_mv"] == pytest.approx(max(kick_vbn, kick_vbc), rel=2e-3)

    # RAMP
    @pytest.mark.parametrize("ibn_ua, ibc_ua, error", [(26.26, 1.94, 3.0), (25.22, 2.02, 3.0), (26.78, 1.98, 3.0)])
    def test_ramp_takes_the_larger_error_of_ibn_and_ibc(self, ibn_ua, ibc_ua, error, tmp_path):
        values = spice.run(self.block.deck("tree_ramp", self.block.ramp_stand_in(ibn_ua, ibc_ua)), tmp_path, "tree_ramp")
        names = ["ramp_ibn_ua", "ramp_ibc_ua", "ibn_error_pct", "ibc_error_pct", "ramp_error_pct"]
        ibn, ibc, ibn_error, ibc_error, worst = spice.require(values, names, "tree_ramp")
        assert (ibn, ibc) == (pytest.approx(ibn_ua, rel=1e-4), pytest.approx(ibc_ua, rel=1e-4))
        assert ibn_error == pytest.approx(100 * abs(ibn_ua / 26 - 1), abs=1e-3)
        assert ibc_error == pytest.approx(100 * abs(ibc_ua / 2 - 1), abs=1e-3)
        assert worst == pytest.approx(error, abs=1e-3)

    # DESIGN CURRENTS TYPED INTO THE BENCHES AND ROWS
    def test_ramp_feeds_iref_from_the_ramping_supply(self):
        deck = (self.block.folder / "tree_ramp.sp").read_text()
        sources = [line for line in deck.splitlines() if re.match(r"(?i)^[vib]\w*\s", line)]
        assert not [line for line in sources if re.match(r"(?i)^v\w*\s+\w+\s+0\s+\{vdd\}", line)]
        (iref,) = [line for line in sources if re.search(r"(?i)\biref\b", line.split("I =")[0])]
        assert iref.split()[1:3] == ["vdd", "iref"]

    def test_benches_hold_the_block_currents(self):
        found, currents = self.block, self.block.currents()
        assert currents["ibn"] == pytest.approx(currents["copies"])
        assert float(found.typed("unit", r"(?m)^Ibn vdd ibn ([0-9.]+)u$")) == pytest.approx(currents["ibn"])
        assert int(found.typed("unit", r"one unit current for each of the (\d+) remote copies")) == currents["copies"]
        assert float(found.typed("unit", r"(?m)^Ibc vdd ibc ([0-9.]+)u$")) == pytest.approx(currents["ibc"])
        assert float(found.typed("tree_ramp", r"ibn_end / ([0-9.]+)u")) == pytest.approx(currents["ibn"])
        assert float(found.typed("tree_ramp", r"ibc_end / ([0-9.]+)u")) == pytest.approx(currents["ibc"])
        assert float(found.typed("tree", r"\* main leg ([0-9.]+) uA")) == pytest.approx(currents["main"])
        assert found.hand_sum("tree") == pytest.approx(currents["tree"])
        assert found.hand_sum("supply") == pytest.approx(currents["iref"] + currents["tree"])
        assert float(found.typed("supply", r"the tree draws ([0-9.]+) uA by hand")) == pytest.approx(currents["tree"])
        for bench in ("linearity", "supply", "ground", "compliance", "settling", "tree"):
            assert float(found.typed(bench, r"(?m)^I(?:ref vdd|ref vref) iref ([0-9.]+)u$")) == pytest.approx(currents["iref"])

    def test_tree_rows_hold_the_block_currents(self):
        rows = {row["name"]: row for row in tomllib.loads(self.block.configuration.read_text())["spec"]}
        currents = self.block.currents()
        for row, current in (("tree_ibn", currents["ibn"]), ("tree_ibc", currents["ibc"])):
            assert (rows[row]["min"], rows[row]["max"]) == (pytest.approx(0.98 * current), pytest.approx(1.02 * current))
        assert f"({currents['tree']:g} uA)" in rows["tree_supply_current"]["about"]

    def test_configuration_cells_are_the_blocks(self):
        found = read_block(self.block.case)
        cells = {cell["name"]: cell["ports"] for cell in tomllib.loads(self.block.configuration.read_text())["cell"]}
        assert cells == {found.cells["unit"]: "T VBN VBC IOUT IOUTB VDD VSS",
                         found.cells["remote"]: "IBN IBC VSS",
                         found.cells["array"]: list(found.grouping.inputs) + OUTPUTS,
                         found.cells["tree"]: "IREF IBN IBC VDD VSSB"}
        assert list(found.grouping.inputs) == self.block.pins
        assert [found.grouping.weight(index) for index in range(len(self.block.pins))] == self.block.weights

    def test_case_is_the_built_sizing(self):
        # The benches are typed for the case, so the build must size the same currents
        assert self.block.built.is_file(), f"{self.block.built} is missing: run make first"
        assert self.block.currents(self.block.built) == self.block.currents()


# CASES OF EVERY BLOCK WITH A CARRY

class CarryCases(BenchCases):
    carry_tolerance = 0.1  # of the carry's area against the estimate from the full-scale edges

    def test_half_unit_at_the_carry_by_hand(self, tmp_path):
        # LSB = 62.5/63, and the step from 31 to 32 brings half a unit less than it should
        carry = self.block.carry_input
        currents = self.block.with_changes(**{carry: self.block.weights[self.block.nets.index(carry)] - 0.5})
        values = spice.run(self.block.linearity_deck(currents), tmp_path, "linearity")
        assert values["dnl_lsb"] == pytest.approx(1 - 0.5 * 63 / 62.5, rel=1e-4)
        assert values["fs_ua"] == pytest.approx(62.5, rel=1e-6)

    def test_unit_error_is_the_unit_of_b0_by_hand(self, tmp_path):
        values = spice.run(self.block.linearity_deck(self.block.with_changes(b0=1.5)), tmp_path, "linearity")
        assert values["unit_error_pct"] == pytest.approx(100 * (1.5 * 63 / 63.5 - 1), rel=1e-4)

    @pytest.fixture(scope="class")
    @classmethod
    def equal_poles(cls, tmp_path_factory):
        return cls.block.settling_figures(cls.block.settling_stand_in(), tmp_path_factory.mktemp("equal_poles"))

    def test_full_scale_edges_against_a_time_constant(self, equal_poles):
        assert equal_poles["rise_ns"] == pytest.approx(hand_settling_ns(0.5), rel=0.02)
        assert equal_poles["fall_ns"] == pytest.approx(hand_settling_ns(0.5), rel=0.02)
        assert equal_poles["rise_area_lsb_ns"] == pytest.approx(-63 * pole_area(0.5), rel=0.01)
        assert equal_poles["fall_area_lsb_ns"] == pytest.approx(63 * pole_area(0.5), rel=0.01)

    def test_carry_of_equal_poles_is_one_unit_late(self, equal_poles):
        # One more unit arrives than leaves through the same pole, so IOUT lags its final value by one unit's pole
        assert equal_poles["glitch_up_lsb_ns"] == pytest.approx(-pole_area(0.5), rel=0.02)
        assert equal_poles["glitch_down_lsb_ns"] == pytest.approx(pole_area(0.5), rel=0.02)
        assert equal_poles["glitch_area_lsb_ns"] == pytest.approx(pole_area(0.5), rel=0.02)
        assert equal_poles["glitch_up_lsb"] == pytest.approx(1.0, rel=0.05)
        hand = self.carry_estimate(equal_poles, *self.moving_units("up"))
        assert equal_poles["glitch_up_lsb_ns"] == pytest.approx(hand, abs=0.03)

    def test_carry_settling_against_a_time_constant(self, equal_poles):
        # One unit's lag through the pole, after half of the 0.2 ns edge, falls to 0.5 LSB in tau ln 2
        assert equal_poles["carry_up_ns"] == pytest.approx(0.5 * numpy.log(2) + 0.1, rel=0.02)
        assert equal_poles["carry_down_ns"] == pytest.approx(0.5 * numpy.log(2) + 0.1, rel=0.02)

    @pytest.mark.parametrize("arriving_ns, leaving_ns", [(2, 0.5), (0.5, 2)])
    def test_carry_moves_the_arriving_group_apart_from_the_leaving(self, arriving_ns, leaving_ns, tmp_path):
        # A slow arriving group leaves IOUT short by its units' lag after the upward carry, a slow leaving group
        # over by its units' lag
        stand_in = self.block.settling_stand_in(arriving_ns=arriving_ns, leaving_ns=leaving_ns)
        figures = self.block.settling_figures(stand_in, tmp_path)
        hand = self.block.leaving_up * pole_area(leaving_ns) - self.block.arriving_up * pole_area(arriving_ns)
        assert figures["glitch_up_lsb_ns"] == pytest.approx(hand, rel=0.01)
        assert figures["glitch_down_lsb_ns"] == pytest.approx(-hand, rel=0.01)
        assert figures["glitch_area_lsb_ns"] == pytest.approx(abs(hand), rel=0.01)

    @pytest.mark.parametrize("up, down", [((6, 10), (20, 1)), ((20, 1), (6, 10)), ((-6, 10), (-20, 1))])
    def test_glitch_takes_the_larger_peak_and_area_in_both_orders(self, up, down, tmp_path):
        figures = self.block.settling_figures(self.block.settling_stand_in(up=up, down=down), tmp_path)
        up_area = up[0] * up[1] / 2 - pole_area(0.5)
        down_area = down[0] * down[1] / 2 + pole_area(0.5)
        assert figures["glitch_up_lsb_ns"] == pytest.approx(up_area, abs=0.02)
        assert figures["glitch_down_lsb_ns"] == pytest.approx(down_area, abs=0.02)
        assert figures["glitch_area_lsb_ns"] == pytest.approx(max(abs(up_area), abs(down_area)), abs=0.02)
        assert figures["glitch_up_lsb"] == pytest.approx(abs(up[0]), abs=0.05)
        assert figures["glitch_down_lsb"] == pytest.approx(abs(down[0]), abs=0.05)
        assert figures["glitch_peak_lsb"] == pytest.approx(20, abs=0.05)

    def test_glitch_counts_in_lsb_of_the_full_scale_step(self, tmp_path):
        # The same triangles on a DAC of 2 uA units are half as many LSB
        figures = self.block.settling_figures(self.block.settling_stand_in(up=(20, 1), down=(6, 10), unit_ua=2), tmp_path)
        assert figures["glitch_up_lsb"] == pytest.approx(10, abs=0.05)
        assert figures["glitch_down_lsb_ns"] == pytest.approx(15 + pole_area(0.5), abs=0.02)

    @pytest.mark.parametrize("up, down, late", [((2, 280), (0, 1), "up_end"), ((0, 1), (2, 280), "down_end")])
    def test_carry_fails_when_it_settles_late(self, up, down, late, tmp_path):
        with pytest.raises(spice.SpiceError, match=late):
            self.block.settling_figures(self.block.settling_stand_in(up=up, down=down), tmp_path)

    def test_carry_just_inside_its_window_passes(self, tmp_path):
        # The triangle falls through 0.5 LSB at 0.875 of its width after its start, 142 ns after the edge
        figures = self.block.settling_figures(self.block.settling_stand_in(up=(2, 160), down=(0, 1)), tmp_path)
        assert figures["carry_up_ns"] == pytest.approx(GLITCH_DELAY + 0.875 * 160, abs=0.2)

    def test_carry_just_past_its_window_fails(self, tmp_path):
        # 0.5 LSB is crossed 152.5 ns after the edge
        with pytest.raises(spice.SpiceError, match="down_end"):
            self.block.settling_figures(self.block.settling_stand_in(up=(0, 1), down=(2, 172)), tmp_path)

    def test_carry_fails_on_a_run_cut_short(self, tmp_path):
        deck = self.block.deck("settling", self.block.settling_stand_in()).replace("tran 0.1n 3000n", "tran 0.1n 2100n")
        with pytest.raises(spice.SpiceError, match="up_last|up_end"):
            spice.run(deck, tmp_path, "settling")

    # CARRY ON THE SCHEMATIC NETLISTS OF THE BUILD, at tt
    @pytest.fixture(scope="class")
    @classmethod
    def carry_run(cls, tmp_path_factory):
        return cls.block.netlist_figures(tmp_path_factory.mktemp("carry"))

    def carry_estimate(self, carry_run, leaving, arriving):
        # Every unit that leaves IOUT at the carry gives the area of one unit of the full-scale falling edge, and
        # every unit that arrives that of one unit of the rising edge
        return (leaving * carry_run["fall_area_lsb_ns"] + arriving * carry_run["rise_area_lsb_ns"]) / UNITS

    def moving_units(self, edge):
        up = (self.block.leaving_up, self.block.arriving_up)
        return up if edge == "up" else up[::-1]

    @pytest.mark.parametrize("edge", ["up", "down"])
    def test_carry_glitch_against_the_full_scale_edges(self, carry_run, edge):
        hand = self.carry_estimate(carry_run, *self.moving_units(edge))
        assert carry_run[f"glitch_{edge}_lsb_ns"] == pytest.approx(hand, rel=self.carry_tolerance)
