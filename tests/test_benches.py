import numpy
import pytest

from huesteer import spice
from bench_cases import NETLISTS, ROOT, UNARY, BenchCases, hand_settling_ns

UNITS = 63


class TestDac6Unary(BenchCases):
    block = UNARY

    @pytest.mark.parametrize("case, weights", [
        ("one unit 1.5 times", [1.5 if k == 31 else 1.0 for k in range(UNITS)]),
        ("one unit at half", [0.5 if k == 10 else 1.0 for k in range(UNITS)]),
        ("linear gradient", [1.0 + 0.004 * (k - 31) for k in range(UNITS)]),
    ])
    def test_linearity_measurement_against_hand_figures(self, case, weights, tmp_path):
        self.linearity_against_hand_figures(case, weights, tmp_path)


def test_one_large_unit_by_hand(tmp_path):
    # Unit 31 at 1.5: LSB = 63.5/63, so DNL at code 32 is 1.5/(63.5/63) - 1
    weights = [1.5 if k == 31 else 1.0 for k in range(UNITS)]
    values = spice.run(UNARY.linearity_deck(weights), tmp_path, "linearity")
    assert values["dnl_lsb"] == pytest.approx(1.5 * 63 / 63.5 - 1, rel=1e-3)
    assert values["unit_error_pct"] == pytest.approx(100 * (1.5 * 63 / 63.5 - 1), rel=1e-3)
    assert values["fs_ua"] == pytest.approx(63.5, rel=1e-5)


# SETTLING

def stand_in(out_ns, outb_ns):
    return UNARY.settling_stand_in(out_ns=out_ns, outb_ns=outb_ns)


def test_settling_measurement_against_a_time_constant(tmp_path):
    figures = UNARY.settling_figures(stand_in(10, 10), tmp_path)
    assert figures["rise_ns"] == pytest.approx(hand_settling_ns(10), rel=0.01)
    assert figures["fall_ns"] == pytest.approx(hand_settling_ns(10), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(hand_settling_ns(10), rel=0.01)


@pytest.mark.parametrize("out_ns, outb_ns", [(10, 30), (30, 10)])
def test_settling_reads_each_edge_on_its_output_and_takes_the_slower(out_ns, outb_ns, tmp_path):
    # IOUT's pole sets the rising edge and IOUTB's the falling one, so reading one output for both edges shows
    figures = UNARY.settling_figures(stand_in(out_ns, outb_ns), tmp_path)
    assert figures["rise_ns"] == pytest.approx(hand_settling_ns(out_ns), rel=0.01)
    assert figures["fall_ns"] == pytest.approx(hand_settling_ns(outb_ns), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(hand_settling_ns(max(out_ns, outb_ns)), rel=0.01)


def test_settling_holds_just_inside_the_first_half_of_the_phase(tmp_path):
    figures = UNARY.settling_figures(stand_in(480 / numpy.log(126), 10), tmp_path)
    assert figures["rise_ns"] == pytest.approx(480.1, rel=0.01)


@pytest.mark.parametrize("out_ns, outb_ns", [(520 / numpy.log(126), 10), (10, 520 / numpy.log(126)), (300, 300)])
def test_settling_fails_when_an_edge_settles_late_in_its_phase(out_ns, outb_ns, tmp_path):
    # The final value is read from 800 ns after the edge, and a settled point past 500 ns is refused
    with pytest.raises(spice.SpiceError, match="rise_end|fall_end"):
        UNARY.settling_figures(stand_in(out_ns, outb_ns), tmp_path)


def test_settling_fails_without_current_on_ioutb(tmp_path):
    # The first bench read both edges on IOUT, which carries nothing at code 0
    lines = [line for line in stand_in(10, 10) if not line.startswith("Bdacb")]
    with pytest.raises(spice.SpiceError, match="fall_last"):
        UNARY.settling_figures(lines, tmp_path)


# TIME STEP, the settling bench on the schematic netlists of the build at tt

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
