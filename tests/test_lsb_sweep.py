import tomllib
from pathlib import Path

import pytest

from huesteer import InputError, design, size, spice

CASES = Path(__file__).parent / "cases"

# Each case holds iref at four unit currents and the remote bias at two copies, which keeps the scans short.
# N only repeats identical stacks that each carry one unit current, so the margins do not depend on it.
SWEEP = [
    ("lsb_0p1ua.toml", r"lsb_current = 1e-07 A is below what the VBC diode can bias: at W = 0.42 um and L up to 16 um"),
    ("lsb_0p5ua.toml", None),
    ("lsb_0p7ua.toml", None),
    ("lsb_1p8ua.toml", None),
    ("lsb_2p7ua.toml", None),
    ("lsb_3ua.toml", r"lsb_current = 3e-06 A: no fitted L gives V_OV = 0.2 V at W = 0.84 um"),
    ("lsb_10ua.toml", r"can't turn the on switch on .* with W <= 5.0 um"),
]

MISSES = {
    "lsb_2p7ua.toml": "M_cs grown for the full-scale spread (V_OV 0.35 V) passes the equations' diode reach at tt, "
                      "but ngspice then holds M_cs 139 mV to 145 mV above its edge with the scanned diode, under its "
                      "150 mV, so the run is refused only after the scans",
}


@pytest.fixture
def counted(monkeypatch):
    runs = []
    original = spice.run

    def run(deck, folder, name="deck"):
        runs.append(folder)
        return original(deck, folder, name)

    monkeypatch.setattr(spice, "run", run)
    return runs


@pytest.mark.parametrize("name, refusal", [
    pytest.param(name, refusal, marks=pytest.mark.xfail(raises=InputError, strict=True, reason=MISSES[name]))
    if name in MISSES else (name, refusal) for name, refusal in SWEEP])
def test_lsb_current_sizes_or_is_refused_up_front(name, refusal, counted, tmp_path):
    if refusal:
        with pytest.raises(InputError, match=refusal):
            size.size(CASES / name, workdir=tmp_path)
        assert counted == [], "refused only after ngspice ran"
        return
    plan = size.size(CASES / name, workdir=tmp_path)
    assert set(plan.margins) == set(size.CHECK_CORNERS)
    assert size.judge(plan) == []
    assert {key[0] for key in plan.tree.margins} == set(size.CHECK_CORNERS)
    for corner, margin in plan.margins.items():
        assert size.CS_MARGIN[0] <= margin["cs_margin"], corner
        assert abs(margin["unit_error_pct"]) <= size.UNIT_ERROR_MAX_PCT, corner


def test_sweep_spans_the_accepted_range():
    currents = sorted(design.load(CASES / name).lsb_current for name, _ in SWEEP)
    assert currents[0] == pytest.approx(0.1e-6) and currents[-1] == pytest.approx(10e-6)


@pytest.mark.parametrize("current, message", [(0.099e-6, "is below 1e-07"), (10.1e-6, "is above 1e-05")])
def test_lsb_current_just_outside_the_range_fails(current, message):
    table = tomllib.loads((CASES / "lsb_0p5ua.toml").read_text())
    table.update(lsb_current=current, iref=4 * current)
    with pytest.raises(InputError, match=rf"lsb_current = .* {message}"):
        design.parse(table)
