import copy
import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from huesteer import InputError, cli, design, schematic, size, spice, tree
from huesteer.models import Models

ROOT = Path(__file__).parent.parent
PROOF = ROOT / "designs" / "dac6_unary.toml"


@pytest.fixture(scope="module")
def models():
    return Models.load()


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    plan = size.size(PROOF, workdir=folder / "spice")
    (folder / "sizing.toml").write_text(size.tomli_w.dumps(size.sizing_table(plan, PROOF)))
    return plan, folder


def proof_table():
    return tomllib.loads(PROOF.read_text())


# PROOF BLOCK

def test_proof_block_is_accepted(sized):
    plan, _ = sized
    assert set(plan.margins) == {"tt", "ss_cold", "ff_hot"}
    for corner, margin in plan.margins.items():
        assert margin["switch_drop"] < size.SWITCH_DROP_MAX, corner
        assert margin["cs_margin"] >= size.CS_MARGIN[0], corner
        assert margin["cas_margin"] >= 0, corner
        assert abs(margin["unit_error_pct"]) <= size.UNIT_ERROR_MAX_PCT, corner


def test_proof_block_device_rules(sized):
    plan, _ = sized
    devices = plan.devices
    assert devices["cs"].fingers >= 2 and devices["cs"].fingers % 2 == 0
    assert devices["cs"].fingers * devices["cs"].w >= 0.84
    assert devices["cas"].l >= 1.0
    assert size.VOV_CS_RANGE[0] <= plan.vov_cs <= size.VOV_CS_RANGE[1]
    for device in devices.values():
        assert device.w >= size.W_MIN and size.L_MIN <= device.l <= size.L_MAX


def test_unit_current_interface(sized):
    plan, _ = sized
    built, _ = plan.matching
    assert plan.copies == built.counts.copies and plan.copies % 2 == 0
    assert plan.ibn == pytest.approx(plan.copies * plan.design.lsb_current)
    assert plan.ibc == pytest.approx(2 * plan.design.lsb_current)


# SECOND SIMULATION

def second_deck(corner, netlists, vdd, vout, ibn):
    """Remote bias and one unit from the xschem netlists, with the inverter, at one corner."""
    return "\n".join([
        f"* margins at {corner.name}", spice.header(corner, vdd=vdd),
        f".include {netlists / 'dac6_unary_remote.spice'}", f".include {netlists / 'dac6_unary_unit.spice'}",
        "Vdd vdd 0 {vdd}", f"Ibn vdd ibn {ibn:g}", "Ibc vdd ibc 2u",
        "Xbias ibn ibc 0 dac6_unary_remote", "Xunit vdd ibn ibc out outb vdd 0 dac6_unary_unit",
        f"Vout out 0 {vout}", "Voutb outb 0 1.65",
        ".control", "op",
        f"let cs_margin = v(xunit.ncs) - @m.xunit.xmcsf1.m{spice.NFET}[vdsat]",
        f"let cas_margin = v(xunit.tail) - v(xunit.ncs) - @m.xunit.xmcas.m{spice.NFET}[vdsat]",
        "let switch_drop = v(out) - v(xunit.tail)",
        "let unit_current = -i(vout)",
        "print cs_margin cas_margin switch_drop unit_current", ".endc", ".end"])


def test_margins_match_a_second_simulation(sized, tmp_path):
    plan, folder = sized
    schematic.write(folder / "sizing.toml", tmp_path / "xschem", tmp_path / "netlist")
    corners = spice.corners()
    jobs = [(second_deck(corners[name], tmp_path / "netlist", plan.design.supply_min, plan.design.compliance_min,
                         plan.ibn),
             tmp_path / name, "margins") for name in size.CHECK_CORNERS]
    for name, values in zip(size.CHECK_CORNERS, spice.run_many(jobs)):
        cs, cas, drop, current = spice.require(values, ["cs_margin", "cas_margin", "switch_drop", "unit_current"], name)
        margin = plan.margins[name]
        assert cs == pytest.approx(margin["cs_margin"], abs=0.002), name
        assert cas == pytest.approx(margin["cas_margin"], abs=0.002), name
        assert drop == pytest.approx(margin["switch_drop"], rel=0.02), name
        assert current == pytest.approx(plan.design.lsb_current, rel=0.02), name


def test_switch_drop_against_hand_calculation(sized, models):
    # Triode switch at the lowest output: drop = I L / (mu C_ox W (V_GS - V_TH(V_SB)))
    plan, _ = sized
    d = plan.design
    switch = plan.devices["sw"]
    for name in size.CHECK_CORNERS:
        overdrive = d.supply_min - d.compliance_min - size.vth_body(models, "nfet", name, switch.l, d.compliance_min)
        hand = d.lsb_current * switch.l / (models.mu_cox("nfet", name, switch.l) * switch.w * overdrive)
        assert plan.margins[name]["switch_drop"] == pytest.approx(hand, rel=0.35), name


def test_unit_full_scale_estimate_against_simulation(sized):
    # The g_ds equations and the ngspice sweep agree within a factor of 2
    plan, _ = sized
    for name in size.CHECK_CORNERS:
        estimate = plan.estimate["fs_change_pct"][name]
        simulated = plan.margins[name]["fs_change_pct"]
        assert 0.5 < estimate / simulated < 2.0, name


# BOUNDS

def with_values(compliance_min=None, supply_min=None):
    table = copy.deepcopy(proof_table())
    if compliance_min is not None:
        table["compliance"]["min"] = round(compliance_min, 4)
    if supply_min is not None:
        table["supply"]["min"] = round(supply_min, 4)
        table["compliance"]["max"] = min(table["compliance"]["max"], round(supply_min, 4))
    return design.parse(table)


def test_compliance_just_past_the_stack_fails(models):
    floor = size.compliance_floor(models, design.load(PROOF))
    with pytest.raises(InputError, match=r"compliance.min = .* is below what the stack needs"):
        size.size_equations(with_values(compliance_min=floor - 0.005), models)


def test_compliance_just_inside_the_stack_passes(models):
    floor = size.compliance_floor(models, design.load(PROOF))
    plan = size.size_equations(with_values(compliance_min=floor + 0.005), models)
    assert plan.estimate["stack_need_v"] <= floor + 0.005


def test_supply_just_past_the_switch_fails(models):
    floor = size.supply_floor(models, design.load(PROOF))
    with pytest.raises(InputError, match=r"supply.min = .* can't turn the on switch on"):
        size.size_equations(with_values(supply_min=floor - 0.005), models)


def test_supply_just_inside_the_switch_passes(models):
    floor = size.supply_floor(models, design.load(PROOF))
    plan = size.size_equations(with_values(supply_min=floor + 0.005), models)
    assert plan.devices["sw"].w <= size.W_SWITCH_MAX


# NOTHING WRITTEN ON FAILURE

def test_missing_design_writes_nothing(tmp_path, capsys):
    assert cli.main(["size", str(tmp_path / "absent.toml"), "--output", str(tmp_path / "out")]) == 1
    assert "can't read the design input" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_design_writes_nothing(tmp_path, capsys):
    garbled = ROOT / "tests" / "cases" / "design_garbled.toml"
    assert cli.main(["size", str(garbled), "--output", str(tmp_path / "out")]) == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missed_margin_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "scan_bias_diode", lambda plan, workdir: None)
    monkeypatch.setattr(size, "confirm", lambda plan, workdir: ["ss_cold: M_cs is 90 mV above its edge, under 150 mV"])
    with pytest.raises(InputError, match="nothing written"):
        size.main(PROOF, tmp_path / "out")
    assert not (tmp_path / "out" / "sizing.toml").exists()


# MARGIN WINDOW

def result(cs_margin):
    return {"cs_margin": cs_margin}


@pytest.mark.parametrize("margins, expected", [
    ((0.175, 0.160, 0.190), 0.0),
    ((0.149, 0.175, 0.175), pytest.approx(0.001)),
    ((0.175, 0.149, 0.175), pytest.approx(0.001)),
    ((0.201, 0.175, 0.175), pytest.approx(0.001)),
    ((0.175, 0.175, 0.201), pytest.approx(0.001)),
    ((0.140, 0.205, 0.175), pytest.approx(0.010)),
    ((0.205, 0.140, 0.175), pytest.approx(0.010)),
])
def test_margin_window_takes_the_worst_corner(margins, expected):
    assert size.badness([result(m) for m in margins]) == expected


# JUDGEMENT OF THE CONFIRMED MARGINS

GOOD = {"cs_margin": 0.175, "cas_margin": 0.2, "switch_drop": 0.004, "remote_cs_margin": 0.17,
        "remote_cas_margin": 0.5, "unit_current": 1.0e-6, "fs_change_pct": 0.1}


def judged(**changes):
    plan = size.Plan(design.load(PROOF), {}, 0.3)
    plan.margins = {name: dict(GOOD) for name in size.CHECK_CORNERS}
    plan.margins["ss_cold"].update(changes)
    return size.judge(plan), plan


@pytest.mark.parametrize("changes, message", [
    ({"cs_margin": 0.1495}, "ss_cold: M_cs is"),
    ({"cas_margin": -0.0005}, "into triode"),
    ({"switch_drop": 0.0101}, "switch drop"),
    ({"remote_cas_margin": -0.001}, "remote stack"),
    ({"remote_cs_margin": -0.001}, "remote stack"),
    ({"unit_current": 1.0201e-6}, r"\+2.01% from lsb_current"),
    ({"unit_current": 0.9799e-6}, r"-2.01% from lsb_current"),
])
def test_judge_fails_just_past_each_bound(changes, message):
    failures, _ = judged(**changes)
    assert len(failures) == 1
    assert re.search(message, failures[0])


@pytest.mark.parametrize("changes", [
    {"cs_margin": 0.1505}, {"cas_margin": 0.0005}, {"switch_drop": 0.0099},
    {"unit_current": 1.0199e-6}, {"unit_current": 0.9801e-6},
])
def test_judge_passes_just_inside_each_bound(changes):
    failures, _ = judged(**changes)
    assert failures == []


def test_judge_notes_what_misses_an_aim():
    failures, plan = judged(cs_margin=0.21, fs_change_pct=0.3)
    assert failures == []
    assert any("over the 200 mV aim" in note for note in plan.notes)
    assert any("over the 0.25% target" in note for note in plan.notes)


# FINGERS AND REMOTE STACKS

@pytest.mark.parametrize("width, fingers, finger", [
    (0.84, 2, 0.42), (0.85, 2, 0.43), (4.0, 2, 2.0), (4.02, 4, 1.01), (8.0, 4, 2.0), (8.02, 6, 1.34)])
def test_current_source_split_into_even_fingers(width, fingers, finger):
    found = size.split_fingers(spice.Device("nfet", width, 4.27))
    assert (found.fingers, found.w, found.l) == (fingers, finger, 4.27)
    assert found.fingers * found.w >= width - 1e-9


def test_sizing_writes_fingers_and_copies(sized):
    plan, folder = sized
    table = tomllib.loads((folder / "sizing.toml").read_text())
    assert table["device"]["cs"]["fingers"] == plan.devices["cs"].fingers == 2
    assert "fingers" not in table["device"]["cas"]
    assert table["remote"] == {"copies": plan.copies}
    assert table["design"]["ibn"] == pytest.approx(plan.copies * plan.design.lsb_current)
    assert schematic.read_structure(folder / "sizing.toml") == (2, plan.copies)


def test_decks_hold_every_copy_and_finger(sized):
    plan, _ = sized
    eight = dataclasses.replace(plan, copies=8)
    deck = size.stack_deck(eight, spice.corners()["tt"], [plan.devices["bc"]], True)
    names = [line.split()[0] for line in deck.splitlines() if line.startswith("XMCS")]
    assert sorted(names) == sorted([f"XMCS{copy}_0F{finger}" for copy in range(1, 9) for finger in (1, 2)]
                                   + ["XMCS_0F1", "XMCS_0F2"])
    assert f"Iibn_0 vdd ibn_0 {8 * plan.design.lsb_current:g}" in deck


def test_eight_copies_keep_the_unit_current(sized, tmp_path):
    # Each stack takes one unit current, so the unit and its margins stay where two copies put them
    plan, _ = sized
    eight = dataclasses.replace(plan, copies=8, margins={}, notes=[])
    results = size.simulate(eight, [plan.devices["bc"]], True, tmp_path, "copies")
    for name in size.CHECK_CORNERS:
        found, before = results[name][0], plan.margins[name]
        assert found["unit_current"] == pytest.approx(plan.design.lsb_current, rel=size.UNIT_ERROR_MAX_PCT / 100), name
        assert found["unit_current"] == pytest.approx(before["unit_current"], rel=0.002), name
        assert found["cs_margin"] == pytest.approx(before["cs_margin"], abs=0.003), name


def test_instances_repeat_each_finger():
    lines = spice.Device("nfet", 0.42, 4.27, fingers=2).instances("XMCS_0", "ncs", "vbn", "0", "0")
    assert [line.split()[0] for line in lines] == ["XMCS_0F1", "XMCS_0F2"]
    assert {tuple(line.split()[1:]) for line in lines} == {
        ("ncs", "vbn", "0", "0", spice.NFET, "W=0.42", "L=4.27", "nf=1", "m=1")}
    assert spice.Device("nfet", 0.84, 1.0).instances("XMCAS", "d", "g", "s", "b") == [
        spice.Device("nfet", 0.84, 1.0).instance("XMCAS", "d", "g", "s", "b")]


# FS_COMPLIANCE ROW

def test_judge_refuses_past_the_fs_compliance_row():
    failures, _ = judged(fs_change_pct=1.001)
    assert len(failures) == 1
    assert re.search(r"ss_cold: one unit moves 1.001% over the compliance range, over the 1% of the fs_compliance row",
                     failures[0])


def test_judge_notes_just_inside_the_fs_compliance_row():
    failures, plan = judged(fs_change_pct=0.999)
    assert failures == []
    assert any("0.999% over the compliance range, over the 0.25% target" in note for note in plan.notes)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("worst, refused", [(1.001, True), (0.999, False)])
def test_estimate_past_the_fs_compliance_row_is_refused(models, monkeypatch, corner, worst, refused):
    changes = {"tt": 0.6, "ss_cold": 0.5, "ff_hot": 0.7, corner: worst}
    monkeypatch.setattr(size, "fs_change_estimate", lambda models, corner, cs, cas, design: changes[corner])
    if refused:
        with pytest.raises(InputError, match=rf"1.001% full-scale change .* at {corner}, over the 1% of the "
                                             r"fs_compliance row"):
            size.size_equations(design.load(PROOF), models)
    else:
        plan = size.size_equations(design.load(PROOF), models)
        assert any("0.999% full-scale change" in note for note in plan.notes)


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "fs_supply"\nmax = 1.0\n', "0 rows named fs_compliance"),
    ('[[spec]]\nname = "fs_compliance"\nmax = "1%"\n', "not a positive number"),
    ('[[spec]]\nname = "fs_compliance"\n', "max = None"),
    ('[[spec]\nname = "fs_compliance"\n', "can't read the row fs_compliance"),
])
def test_unusable_fs_compliance_row_fails(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.spec_max("fs_compliance", limits)


def test_fs_compliance_row_read_from_the_locked_limits():
    assert spice.spec_max("fs_compliance") == 1.0


# VBC DIODE REACH

def with_current(current):
    table = copy.deepcopy(proof_table())
    table.update(lsb_current=current, iref=4 * current)
    return design.parse(table)


# Below 0.5 uA M_cs is grown for the full-scale spread, and the longer M_cs needs more of the diode
def test_current_just_past_the_diode_reach_fails(models):
    with pytest.raises(InputError, match=r"lsb_current = 4.95e-07 A is below what the VBC diode can bias: at W = 0.42 "
                                         r"um and L up to 16 um, .* 134 mV above its edge at tt, under the 150 mV"):
        size.size_equations(with_current(0.495e-6), models)


def test_current_just_inside_the_diode_reach_passes(models):
    plan = size.size_equations(with_current(0.5e-6), models)
    cs, cas = plan.devices["cs"], plan.devices["cas"]
    whole = spice.Device("nfet", cs.w * cs.fingers, cs.l)
    assert size.diode_margin(models, "tt", plan.design, whole, cas, 16.0) >= size.CS_MARGIN[0]


def test_diode_reach_against_the_scan(models):
    # The proof block's diode, from its confirmed sizing, held against the equation at tt
    proof = tomllib.loads((ROOT / "tests" / "cases" / "proof_sizing.toml").read_text())
    plan = size.size_equations(design.load(PROOF), models)
    cs, cas = plan.devices["cs"], plan.devices["cas"]
    whole = spice.Device("nfet", cs.w * cs.fingers, cs.l)
    found = size.diode_margin(models, "tt", plan.design, whole, cas, proof["device"]["bc"]["l"])
    assert found == pytest.approx(proof["margin"]["tt"]["cs_margin"], abs=0.02)


# OUTPUT FOLDER

def test_refused_run_writes_only_under_its_output(tmp_path, monkeypatch):
    folders = []

    def scan(plan, workdir):
        folders.append(Path(workdir))

    monkeypatch.setattr(size, "scan_bias_diode", scan)
    monkeypatch.setattr(size, "confirm", lambda plan, workdir: ["ss_cold: M_cs is 90 mV above its edge, under 150 mV"])
    out = tmp_path / "out"
    out.mkdir()
    for name in size.OUTPUTS:
        (out / name).write_text("from an earlier run\n")
    with pytest.raises(InputError, match="nothing written"):
        size.main(PROOF, out)
    assert folders == [out / "spice"]
    assert sorted(path.name for path in out.iterdir()) == []


def test_refused_input_removes_an_earlier_sizing(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "sizing.toml").write_text("from an earlier run\n")
    assert cli.main(["size", str(ROOT / "tests" / "cases" / "design_bits_nine.toml"), "--output", str(out)]) == 1
    assert "bits = 9" in capsys.readouterr().err
    assert not (out / "sizing.toml").exists()


# UNIT TARGET

FULL_SCALE = size.FULL_SCALE_ROW


@pytest.mark.parametrize("first, second, expected", [
    ((0.0172, "dnl"), (0.0385, FULL_SCALE), (0.0172, "dnl")),
    ((0.0385, FULL_SCALE), (0.0172, "dnl"), (0.0172, "dnl")),
    ((0.0557, "inl"), (0.0200, FULL_SCALE), (0.0200, FULL_SCALE)),
    ((0.0200, FULL_SCALE), (0.0557, "inl"), (0.0200, FULL_SCALE)),
])
def test_tighter_takes_the_smaller_target_in_both_orders(first, second, expected):
    assert size.tighter(first, second) == expected


def test_tighter_keeps_the_first_on_a_tie():
    assert size.tighter((0.02, "dnl"), (0.02, FULL_SCALE)) == (0.02, "dnl")


def test_full_scale_limit_binds_only_where_it_is_under_the_linearity_target():
    found = design.load(ROOT / "designs" / "dac6_binary.toml")
    linearity, binding = size.unit_target(found)
    targets = size.unit_targets(found, {"tt": linearity * 1.001, "ss_cold": linearity * 0.999, "ff_hot": 1.0})
    assert targets == {"tt": (linearity, binding), "ss_cold": (linearity * 0.999, FULL_SCALE),
                       "ff_hot": (linearity, binding)}


def three_bits():
    table = copy.deepcopy(proof_table())
    table.update(name="dac3_unary", bits=3)
    return design.parse(table)


@pytest.mark.parametrize("shorter", [True, False])
def test_m_cs_for_the_full_scale_target_just_past_the_longest_length_is_refused(models, monkeypatch, shorter):
    found = three_bits()
    targets = size.unit_targets(found, tree.full_scale_limits(found, models))
    start = spice.Device("nfet", size.W_CS_MIN, size.snap_up(size.length_for_vov(models, "tt", size.W_CS_MIN, 1e-6, 0.35)))
    grown, _ = size.matched(models, found, start, targets)
    monkeypatch.setattr(size, "L_MAX", round(grown.l - 0.01, 2) if shorter else grown.l)
    if shorter:
        with pytest.raises(InputError, match=r"the full_scale_spread target of .*% unit sigma at ss_cold can't be met: "
                                             r"a unit sigma of .* needs M_cs longer than"):
            size.matched(models, found, start, targets)
    else:
        assert size.matched(models, found, start, targets)[0] == grown
