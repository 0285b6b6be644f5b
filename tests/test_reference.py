import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from huesteer import InputError, check_implants, reference
from huesteer.models import Models
from huesteer.reference_layout import segment_length
from huesteer.layout import LayoutError
from huesteer.schematic import subcircuits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZED = CASES / "reference_sizing.toml"
DESIGN = CASES / "reference_design.toml"


@pytest.fixture(scope="module")
def models():
    return Models.load()


def write(tmp_path, text, name="case.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def design_text(iref="4.0e-6", low="3.0", nominal="3.3", high="3.6", extra="", resistor='"generic_po"'):
    kind = f"resistor = {resistor}\n" if resistor else ""
    return (f'name = "beta_reference"\niref = {iref}\n{kind}{extra}\n[supply]\nnominal = {nominal}\nmin = {low}\n'
            f"max = {high}\n")


# DESIGN INPUT

def test_design_input_reads():
    design = reference.read_design(DESIGN)
    assert (design.iref, design.supply_min, design.supply_nominal, design.supply_max) == (4e-6, 3.0, 3.3, 3.6)
    assert design.kind is reference.RESISTORS["generic_po"]


def test_design_input_takes_every_resistor_kind(tmp_path):
    for name in reference.RESISTORS:
        assert reference.read_design(write(tmp_path, design_text(resistor=f'"{name}"'))).kind.name == name


@pytest.mark.parametrize("resistor, says", [
    ("", "resistor is missing"),
    ('"generic_pd"', "resistor 'generic_pd' is not one of"),
    ('"high_po"', "resistor 'high_po' is not one of"),
    ("1", "resistor 1 is not one of"),
])
def test_design_input_refuses_a_missing_or_unknown_resistor(tmp_path, resistor, says):
    with pytest.raises(InputError, match=says):
        reference.read_design(write(tmp_path, design_text(resistor=resistor)))


@pytest.mark.parametrize("iref", ["0.49e-6", "50.1e-6", '"4u"', "true"])
def test_design_input_refuses_a_current_out_of_range(tmp_path, iref):
    with pytest.raises(InputError, match="iref"):
        reference.read_design(write(tmp_path, design_text(iref=iref)))


@pytest.mark.parametrize("iref", ["0.5e-6", "50e-6"])
def test_design_input_takes_a_current_at_its_limits(tmp_path, iref):
    assert reference.read_design(write(tmp_path, design_text(iref=iref))).iref == float(iref)


def test_design_input_refuses_a_supply_past_the_rating(tmp_path):
    with pytest.raises(InputError, match="supply.max"):
        reference.read_design(write(tmp_path, design_text(high="5.51")))


def test_design_input_refuses_supplies_out_of_order(tmp_path):
    with pytest.raises(InputError, match="min <= nominal <= max"):
        reference.read_design(write(tmp_path, design_text(low="3.4")))


def test_design_input_refuses_an_unknown_key(tmp_path):
    with pytest.raises(InputError, match="unknown key"):
        reference.read_design(write(tmp_path, design_text(extra="ratio = 2")))


def test_design_input_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(InputError, match="can't read"):
        reference.read_design(CASES / "reference_design_garbled.toml")
    with pytest.raises(InputError, match="not found"):
        reference.read_design(tmp_path / "missing.toml")


# SIZING FILE

def test_sizing_reads():
    ratio, kind, length, devices = reference.read_reference(SIZED)
    assert ratio == 2 and kind.name == "generic_po" and length == 1356.2
    assert set(devices) == set(reference.ROLES)
    assert devices["nb"].w == 20 and devices["nb"].l == 2


@pytest.mark.parametrize("old, new, says", [
    ('[reference.device.pd]\nkind = "pfet"', '[reference.device.pd]\nkind = "nfet"', "kind"),
    ("[reference.device.s2]\nkind = \"pfet\"\nw = 0.42", "[reference.device.s2]\nkind = \"pfet\"\nw = 0.41", "below the kit"),
    ("l = 4.45", "l = 4.455", "off the 10 nm grid"),
    ("ratio = 2", "ratio = 17", "ratio"),
    ("ratio = 2", "ratio = 0", "ratio"),
    ('kind = "generic_po"', 'kind = "xhigh_po_0p35"', "is not one of"),
    ("w = 0.33\n", "w = 0.35\n", "w = 0.35, but generic_po is drawn with 0.33"),
    ("segments = 34", "segments = 8", "segments = 8, but generic_po is drawn with 34"),
    ("l = 1356.2", "l = 65.07", "outside the 65.08 um to 1500 um"),
    ("l = 1356.2", "l = 1500.01", "outside the 65.08 um to 1500 um"),
    ("l = 1356.2", 'l = "1356.2"', "not a length"),
    ("l = 1356.2", "l = nan", "not a length"),
    ("[reference.device.s3]", "[reference.device.s9]", "s3] is missing"),
])
def test_sizing_refuses_a_bad_entry(tmp_path, old, new, says):
    text = SIZED.read_text()
    assert old in text
    with pytest.raises(InputError, match=says):
        reference.read_reference(write(tmp_path, text.replace(old, new, 1)))


@pytest.mark.parametrize("length", ["65.08", "1500"])
def test_sizing_takes_a_resistor_at_its_limits(tmp_path, length):
    text = SIZED.read_text().replace("l = 1356.2", f"l = {length}", 1)
    assert reference.read_reference(write(tmp_path, text))[2] == float(length)


def test_sizing_refuses_a_missing_resistor_table(tmp_path):
    text = SIZED.read_text().replace("[reference.resistor]", "[reference.resistance]", 1)
    with pytest.raises(InputError, match="no \\[reference.resistor\\] table"):
        reference.read_reference(write(tmp_path, text))


def test_sizing_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(InputError, match="not valid TOML"):
        text = SIZED.read_text()
        reference.read_reference(write(tmp_path, text[:text.index("ratio = ") + 7]))
    with pytest.raises(InputError, match="no \\[reference\\]"):
        reference.read_reference(write(tmp_path, "[design]\nname = 'beta_reference'\n"))


# TOPOLOGY

def test_parts_hold_the_pair_and_the_start_up():
    names = [part.name for part in reference.parts(3)]
    assert [name for name in names if name.startswith("MN2_")] == ["MN2_1", "MN2_2", "MN2_3"]
    assert {"MS1", "MS2", "MS3", "MS4"} <= set(names)
    assert not {part.name for part in reference.parts(2, start_up=False)} & {"MS1", "MS2", "MS3", "MS4"}
    pull = next(part for part in reference.parts() if part.name == "MS2")
    assert (pull.source, pull.gate, pull.body) == ("VGP", "VGN", "VDD")


# EQUATIONS

def test_current_meets_the_resistor(models):
    resistance = 240e3
    current = reference.solve_current(models, "tt", resistance)
    vr = reference.resistor_voltage(models, "tt", current)[0]
    assert vr == pytest.approx(current * resistance, rel=1e-4)


def test_current_falls_with_resistance_and_the_voltage_rises_with_current(models):
    assert reference.solve_current(models, "tt", 260e3) < reference.solve_current(models, "tt", 220e3)
    low, high = (reference.resistor_voltage(models, "tt", current)[0] for current in (3e-6, 5e-6))
    assert low < high


def test_voltage_of_the_lower_diode_falls_from_cold_slow_to_hot_fast(models):
    assert reference.resistor_voltage(models, "ff_hot", 4e-6)[1] < reference.resistor_voltage(models, "ss_cold", 4e-6)[1]


# JUDGING

def sized(iref=4e-6, sat=0.1, change=0.1, start_up=1e-12):
    found = reference.Reference(reference.Design(4e-6, 3.0, 3.3, 3.6, "generic_po"), {}, 1356.2)
    corners = [reference.Corner("tt", "tt", 3.3, 27, "nom", "tt")]
    found.confirmed["tt"] = {"iref": iref, "sat_mpa": sat, "sat_mn2_1": 0.2, "supply_change_pct": change,
                             "start_up": start_up}
    return found, corners


@pytest.mark.parametrize("values, says", [
    ({"iref": 4e-6 * 1.301}, "past +-30.0%"),
    ({"iref": 4e-6 * 0.699}, "past +-30.0%"),
    ({"sat": 0.0499}, "MPA is 50 mV above its edge"),
    ({"change": 0.2501}, "over the supply range"),
    ({"start_up": 4.01e-9}, "start-up devices"),
])
def test_judge_refuses_a_value_just_past_each_bound(values, says):
    found, corners = sized(**values)
    failures = reference.judge(found, corners)
    assert len(failures) == 1 and says in failures[0]


def test_judge_passes_values_just_inside_every_bound():
    found, corners = sized(iref=4e-6 * 1.299, sat=0.0501, change=0.2499, start_up=3.99e-9 * 1.299)
    assert reference.judge(found, corners) == []
    found, corners = sized(iref=4e-6 * 0.701)
    assert reference.judge(found, corners) == []


def test_judge_names_the_least_margin_in_either_order():
    found, corners = sized()
    found.confirmed["tt"].update(sat_mpa=0.2, sat_mn2_1=0.04)
    assert [failure.split(" is ")[0] for failure in reference.judge(found, corners)] == ["tt: MN2_1"]
    found.confirmed["tt"].update(sat_mpa=0.04, sat_mn2_1=0.2)
    assert [failure.split(" is ")[0] for failure in reference.judge(found, corners)] == ["tt: MPA"]


def test_crossing_notes_name_a_value_just_past_each_bound():
    found, corners = sized(iref=4e-6 * 1.301, sat=0.0499)
    notes = reference.crossing_notes(found, corners)
    assert notes == ["crossing tt: IREF is +30.1% from 4 uA", "crossing tt: MPA is 50 mV above its edge, under 50 mV"]
    found, corners = sized(iref=4e-6 * 0.699)
    assert reference.crossing_notes(found, corners) == ["crossing tt: IREF is -30.1% from 4 uA"]
    found, corners = sized(iref=4e-6 * 1.299, sat=0.0501)
    assert reference.crossing_notes(found, corners) == []


def test_crossing_notes_name_every_device_under_its_margin_in_either_order():
    for first, second in ((0.04, 0.03), (0.03, 0.04)):
        found, corners = sized()
        found.confirmed["tt"].update(sat_mpa=first, sat_mn2_1=second)
        notes = reference.crossing_notes(found, corners)
        assert [note.split(" is ")[0] for note in notes] == ["crossing tt: MN2_1", "crossing tt: MPA"]


def test_crossing_notes_fail_without_a_result():
    found, corners = sized()
    del found.confirmed["tt"]
    with pytest.raises(KeyError):
        reference.crossing_notes(found, corners)


def test_corners_come_from_the_locked_limits(tmp_path):
    names = [corner.name for corner in reference.locked_corners()]
    assert sorted(names) == ["ff_hot", "ss_cold", "tt"]
    assert {corner.name: corner.res for corner in reference.locked_corners()}["ss_cold"] == "high"
    text = (ROOT / "signoff" / "beta_reference.limits.toml").read_text().replace('name = "ff_hot"', 'name = "ff_warm"')
    with pytest.raises(InputError, match="corners"):
        reference.locked_corners(write(tmp_path, text))
    with pytest.raises(InputError, match="can't read"):
        reference.locked_corners(tmp_path / "missing.toml")


# RESISTOR IN THE DECKS

def test_resistor_instance_has_a_body_only_where_the_kind_has_one():
    generic = reference.resistor_instance(reference.RESISTORS["generic_po"], "XR1", "RS", "VSSB", 1356.2)
    assert generic == "XR1 RS VSSB sky130_fd_pr__res_generic_po W=0.33 L=1356.2 mult=1"
    high = reference.resistor_instance(reference.RESISTORS["high_po_0p35"], "XR1", "RS", "VSSB", 238.82)
    assert high == "XR1 RS VSSB VSSB sky130_fd_pr__res_high_po W=0.35 L=238.82 mult=1"


def test_resistor_deck_measures_the_design_kind():
    corner = reference.locked_corners()[0]
    deck = reference.resistor_deck(reference.RESISTORS["generic_po"], corner)
    assert "XRA a 0 sky130_fd_pr__res_generic_po W=0.33 L=10 mult=1" in deck
    assert "XRB b 0 sky130_fd_pr__res_generic_po W=0.33 L=20 mult=1" in deck


def test_length_check_holds_the_snake_at_both_ends():
    kind = reference.RESISTORS["generic_po"]
    shortest = kind.segments * reference.RESISTOR_L_MIN + kind.bend_um
    reference.check_length(kind, shortest, "case")
    reference.check_length(kind, kind.l_max, "case")
    for length in (shortest - 0.01, kind.l_max + 0.01):
        with pytest.raises(InputError, match="case needs generic_po"):
            reference.check_length(kind, length, "case")


def test_header_refuses_an_unknown_passive_corner():
    with pytest.raises(InputError, match="res = 'typical'"):
        reference.header(reference.Corner("tt", "tt", 3.3, 27, "typical", "tt"))


# LAYOUT

@pytest.mark.parametrize("name, length", [("generic_po", 1356.2), ("high_po_0p35", 238.82)])
def test_resistor_segments_add_up_to_the_sized_length(name, length):
    kind = reference.RESISTORS[name]
    assert kind.segments * segment_length(kind, length) + kind.bend_um == pytest.approx(length, abs=0.005 * kind.segments)
    shortest = kind.segments * reference.RESISTOR_L_MIN + kind.bend_um
    with pytest.raises(LayoutError, match="segments"):
        segment_length(kind, shortest - 0.01 * kind.segments)
    assert segment_length(kind, shortest) == reference.RESISTOR_L_MIN


def build(folder, *extra):
    result = subprocess.run([sys.executable, "-m", "huesteer", "reference", *extra, "--sizing", SIZED,
                             "--build", folder / "build", "--xschem", folder / "xschem",
                             "--netlist", folder / "build" / "netlist"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def test_layout_labels_the_ports_and_the_held_nets(tmp_path):
    build(tmp_path, "layout")
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "beta_reference.gds"))
    top = layout.cell("beta_reference")
    texts = set()
    for layer in (layout.layer(68, 5), layout.layer(69, 5), layout.layer(70, 5)):
        texts |= {shape.text.string for shape in top.shapes(layer).each() if shape.is_text()}
    assert {"IREF", "VDD", "VSSB", "VGA", "VGN", "VGP", "VCP", "RS", "S"} <= texts
    children = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    assert any(name.startswith("res_generic_po_l") for name in children)
    assert check_implants.judge(tmp_path / "build" / "gds" / "beta_reference.gds") == []


def test_schematic_without_start_up_drops_its_four_devices(tmp_path):
    build(tmp_path, "schematic", "--no-start-up")
    cells = subcircuits((tmp_path / "build" / "netlist" / "beta_reference.spice").read_text())
    names = [line[0] for line in cells["beta_reference"][1]]
    assert "XR1" in names and not {"XMS1", "XMS2", "XMS3", "XMS4"} & set(names)
    resistor = next(line for line in cells["beta_reference"][1] if line[0] == "XR1")
    assert resistor[1:] == ("VSSB", "RS", "sky130_fd_pr__res_generic_po", "W=0.33", "L=1356.2", "m=1")


def test_start_up_fault_patch_leaves_the_start_up_out(tmp_path):
    shutil.copytree(ROOT / "huesteer", tmp_path / "huesteer", ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / "tests" / "faults" / "start_up_removed.patch") as patch:
        result = subprocess.run(["patch", "-p1", "--force"], cwd=tmp_path, stdin=patch, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = subprocess.run([sys.executable, "-c", "from huesteer import reference; "
                            "print(' '.join(part.name for part in reference.parts()))"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert found.returncode == 0 and "MS" not in found.stdout and "MPAC" in found.stdout, found.stdout + found.stderr


# THE DAC AT THE EXTREMES

def test_extremes_pick_the_smallest_and_largest_in_either_order(tmp_path):
    for first, second in ((3.0, 5.2), (5.2, 3.0)):
        path = write(tmp_path, f"[reference.corner.a]\nngspice_ua = {first}\n[reference.corner.b]\nngspice_ua = {second}\n")
        low, high = reference.extremes(reference.read_sizing_file(path), path)
        assert low[0] == pytest.approx(3.0e-6) and high[0] == pytest.approx(5.2e-6)
        assert {low[1], high[1]} == {"a", "b"}


@pytest.mark.parametrize("text, says", [
    ("[reference]\nratio = 2\n", "no \\[reference.corner"),
    ("[reference.corner.tt]\nngspice_ua = -4.0\n", "not a current"),
    ('[reference.corner.tt]\nngspice_ua = "4"\n', "not a current"),
])
def test_extremes_refuse_missing_or_garbled_results(tmp_path, text, says):
    path = write(tmp_path, text)
    with pytest.raises(InputError, match=says):
        reference.extremes(reference.read_sizing_file(path), path)


def test_dac_check_holds_the_compliance_limit():
    assert reference.judge_dac("tt", 4e-6, 1.0, 1.0) == []
    assert "over the 1.0% of fs_compliance" in reference.judge_dac("tt", 4e-6, 1.0001, 1.0)[0]


def test_dac_check_fails_without_the_netlists(tmp_path):
    with pytest.raises(InputError, match="run make schematic first"):
        reference.check_dac(SIZED, tmp_path, tmp_path / "work")
