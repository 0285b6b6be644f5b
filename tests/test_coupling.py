import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from huesteer import cli, coupling

CASES = Path(__file__).parent / "cases"
EPSILON_0 = 8.854        # aF/um
OXIDE = 3.9


# LARGEST AND TOTAL, EITHER ORDER

@pytest.mark.parametrize("case, ibn, ibc", [
    ("coupling_first_largest.spice", "0.760 fF from the switching nets (0.750 fF from the inputs, 0.010 fF from the complements), "
                                     "largest 0.500 fF from T[0]",
     "0.750 fF from the switching nets (0.400 fF from the inputs, 0.350 fF from the complements), largest 0.400 fF from T[0]"),
    ("coupling_second_largest.spice", "0.820 fF from the switching nets (0.810 fF from the inputs, 0.010 fF from the complements), "
                                      "largest 0.510 fF from T[1]",
     "0.850 fF from the switching nets (0.400 fF from the inputs, 0.450 fF from the complements), largest 0.450 fF from xu1_tb"),
])
def test_largest_is_named_in_either_order(capsys, case, ibn, ibc):
    assert cli.main(["coupling", str(CASES / case)]) == 0
    out = capsys.readouterr().out
    assert "2 input nets and 2 complement nets" in out
    assert f"IBN: {ibn}" in out and f"IBC: {ibc}" in out


def test_capacitors_in_either_direction_are_summed():
    found, switching, _ = coupling.couplings(CASES / "coupling_first_largest.spice")
    assert switching == ["T[0]", "T[1]", "xu0_tb", "xu1_tb"]
    assert found["IBN"]["T[0]"] == pytest.approx(0.5e-15)
    assert found["IBC"]["T[1]"] == 0.0
    assert "IOUT" not in found["IBN"]


@pytest.mark.parametrize("text, value", [
    ("4.6882e-16", 4.6882e-16), ("0.07422f", 7.422e-17), ("12fF", 1.2e-14), ("1.5p", 1.5e-12), ("3", 3.0),
])
def test_capacitance_units(text, value):
    assert coupling.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0..4f", "x", "-1f", "1e400", "4fx", ""])
def test_capacitance_that_is_no_number(text):
    with pytest.raises(ValueError):
        coupling.farads(text)


# UNUSABLE NETLISTS

@pytest.mark.parametrize("case, reason", [
    ("absent.spice", "netlist not found"),
    ("coupling_garbled_value.spice", "coupling_garbled_value.spice:4: '0..4f' is not a capacitance"),
    ("coupling_short_line.spice", "coupling_short_line.spice:4: a capacitor needs two nets and a value"),
    ("coupling_no_ibc.spice", "no net IBC"),
    ("coupling_no_parasitics.spice", "no capacitor on IBN"),
    ("coupling_no_switching.spice", "no T[k], B[k] or complement net"),
])
def test_unusable_netlist_fails(capsys, case, reason):
    assert cli.main(["coupling", str(CASES / case)]) == 1
    assert reason in capsys.readouterr().err


# ONE CROSSING BY HAND

def test_one_crossing_against_a_hand_estimate(tmp_path):
    """A met3 track 0.3 um wide over a met2 rail 0.32 um wide, the geometry of a T track over VBN or VBC
    before the shield, extracted by Magic with the kit's rules."""
    track, rail = 0.30, 0.32

    # HAND ESTIMATE, aF
    # The kit's stack puts met2 at 2.0061 um, 0.36 um thick, and met3 at 2.7861 um, 0.845 um thick. Each edge of
    # either wire that crosses the other adds half of the fringe term of Sakurai and Tamaru's line over a plane.
    gap, top_thickness, bottom_thickness = 2.7861 - 2.0061 - 0.36, 0.845, 0.36
    epsilon = OXIDE * EPSILON_0
    plate = epsilon * track * rail / gap
    fringe = epsilon * 1.40 * (2 * rail * (top_thickness / gap) ** 0.222 + 2 * track * (bottom_thickness / gap) ** 0.222)
    estimate = plate + fringe
    assert 70 < estimate < 75

    # EXTRACTION
    magic = shutil.which("magic")
    assert magic, "magic not found on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), rcfile
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("crossing")
    cell.shapes(layout.layer(69, 20)).insert(db.Box(-5000, -round(rail * 500), 5000, round(rail * 500)))
    cell.shapes(layout.layer(70, 20)).insert(db.Box(-round(track * 500), -5000, round(track * 500), 5000))
    cell.shapes(layout.layer(69, 5)).insert(db.Text("IBN", db.Trans(-4000, 0)))
    cell.shapes(layout.layer(70, 5)).insert(db.Text("T[0]", db.Trans(0, -4000)))
    layout.write(str(tmp_path / "crossing.gds"))
    (tmp_path / "extract.tcl").write_text("gds read crossing.gds\nload crossing\nselect top cell\nextract all\n"
                                          "ext2spice cthresh 0\next2spice -o crossing.spice\nquit -noprompt\n")
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=120, check=True)
    pairs, _, _, _ = coupling.read(tmp_path / "crossing.spice")
    extracted = pairs[frozenset(("IBN", "T[0]"))] * 1e18
    assert 0.75 < extracted / estimate < 1.33, f"extracted {extracted:.1f} aF, estimate {estimate:.1f} aF"


def test_binary_inputs_and_complements_found_from_the_switches(tmp_path):
    # complements named after their place, found as the gates of the switches into IOUTB
    path = tmp_path / "binary.spice"
    path.write_text(
        ".subckt dac B[0] B[1] IBN IBC IOUT IOUTB VDD VSS\n"
        "X1 IOUTB net_1_2 tail1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5\n"
        "X2 net_3_4 IOUTB tail2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5\n"
        "C1 B[0] IBC 0.2f\nC2 net_1_2 IBC 0.3f\nC3 B[1] IBN 0.1f\nC4 IBN VSS 1f\nC5 IBC VSS 1f\n"
        "C6 IOUTB IBC 0.7f\n.ends\n")
    found, switching, complements = coupling.couplings(path)
    assert complements == {"net_1_2"}
    assert sorted(switching) == ["B[0]", "B[1]", "net_1_2"]
    assert found["IBC"]["B[0]"] == pytest.approx(0.2e-15) and found["IBC"]["net_1_2"] == pytest.approx(0.3e-15)
