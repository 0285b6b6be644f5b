import dataclasses
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from huesteer import array, block as block_input, check_layout, cli, layout as layout_input
from huesteer.array import N_RING, P_RING, RING_GAP

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PROVISIONAL = CASES / "sizing_provisional.toml"
ORDER = [tuple(place) for place in tomllib.loads(PROVISIONAL.read_text())["array"]["order"]]
METAL3, LABEL3 = (70, 20), (70, 5)
METAL4, LABEL4 = (71, 20), (71, 5)     # T tracks and their pins
UNIT, DUMMY, HALF = "dac6_unary_unit", "dac6_unary_dummy", "dac6_unary_remote_half"


@pytest.fixture(scope="session")
def block(tmp_path_factory):
    output = tmp_path_factory.mktemp("check_layout")
    subprocess.run([sys.executable, "-m", "huesteer", "layout", "--sizing", str(PROVISIONAL), "--output", str(output)],
                   cwd=ROOT, check=True, capture_output=True)
    return output / "gds" / "dac6_unary.gds"


def judge(path, capsys, sizing=PROVISIONAL):
    passed = check_layout.main(path, sizing)
    return passed, capsys.readouterr().out


def mutated(block, tmp_path, change):
    layout = db.Layout()
    layout.read(str(block))
    change(layout, layout.top_cell())
    path = tmp_path / "mutated.gds"
    layout.write(str(path))
    return path


# MUTATION HELPERS

def grid(top):
    """{(row, column): instance} of the units and dummies, row 0 at the bottom, the dummy ring included."""
    placed = [instance for instance in top.each_inst() if instance.cell.name in (UNIT, DUMMY)]
    xs = sorted({instance.bbox().left for instance in placed})
    ys = sorted({instance.bbox().bottom for instance in placed})
    return {(ys.index(instance.bbox().bottom), xs.index(instance.bbox().left)): instance for instance in placed}


def unit_of(top, code):
    row, column = ORDER[code]
    return grid(top)[(row + 1, column + 1)]


def labels(layout, top, layer=LABEL4):
    return {shape.text.string: shape for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()}


def cut(layout, top, layer, box):
    shapes = top.shapes(layout.layer(*layer))
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)


def move(instance, dx, dy):
    instance.transform(db.Trans(dx, dy))


# CLEAN BUILD

def test_clean_block_passes(block, capsys):
    passed, out = judge(block, capsys)
    assert passed, out
    assert "63 units from their T wiring" in out and "36 dummies" in out
    assert "shield: pass, 126 switching nets" in out
    assert out.strip().splitlines()[-1].startswith("huesteer check-layout: PASS")


def test_command_exit_status(block, capsys):
    assert cli.main(["check-layout", str(block), "--sizing", str(PROVISIONAL)]) == 0
    with pytest.raises(SystemExit) as stop:
        cli.main(["check-layout", str(block.parent / "absent.gds"), "--sizing", str(PROVISIONAL)])
    assert stop.value.code == 1
    assert "GDS not found" in capsys.readouterr().out


# COMMON CENTROID

# Moving the unit of order[k] by m nm moves the centroid of the first odd code c that holds it by m (1/c - 1/63),
# so 5 nm passes for code 1 (4.92 nm) and 6 nm fails (5.90 nm), 27 nm passes for code 5 (4.97 nm) and 28 nm fails.
# A unit moved in y leaves a gap in its column's IOUT line, so only order[3], in the bottom row, is moved up.
@pytest.mark.parametrize("index, dx, dy, code", [
    (0, 5, 0, None),
    (0, 6, 0, 1),
    (0, -5, 0, None),
    (0, -6, 0, 1),
    (3, 27, 0, None),
    (3, 28, 0, 5),
    (3, 0, 27, None),
    (3, 0, 28, 5),
])
def test_unit_moved_to_the_centroid_limit(block, tmp_path, capsys, index, dx, dy, code):
    path = mutated(block, tmp_path, lambda layout, top: move(unit_of(top, index), dx, dy))
    passed, out = judge(path, capsys)
    assert passed == (code is None), out
    if code is not None:
        assert f"code {code}: on-set centroid is" in out
        assert f"code {code + 2}:" not in out


@pytest.mark.parametrize("first, fourth, code", [(4, 10, 1), (1, 20, 5)])
def test_largest_offset_is_named_either_way(block, tmp_path, capsys, first, fourth, code):
    def change(layout, top):
        units = unit_of(top, 0), unit_of(top, 3)
        move(units[0], first, 0)
        move(units[1], fourth, 0)

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert passed, out
    assert f"(code {code})" in out


def swap_labels(a, b):
    def change(layout, top):
        found = labels(layout, top)
        found[a].text_string, found[b].text_string = b, a
    return change


def test_swap_within_a_pair_passes(block, tmp_path, capsys):
    assert ORDER[1] == (6 - ORDER[2][0], 8 - ORDER[2][1])
    passed, out = judge(mutated(block, tmp_path, swap_labels("T[1]", "T[2]")), capsys)
    assert passed, out


def test_swap_across_pairs_fails(block, tmp_path, capsys):
    passed, out = judge(mutated(block, tmp_path, swap_labels("T[2]", "T[3]")), capsys)
    assert not passed
    assert "centroid: FAIL" in out and "code 3: on-set centroid" in out


@pytest.mark.parametrize("dx, passes", [(10, True), (11, False)])
def test_remote_half_moved(block, tmp_path, capsys, dx, passes):
    def change(layout, top):
        half = min((instance for instance in top.each_inst() if instance.cell.name == HALF),
                   key=lambda instance: instance.bbox().left)
        move(half, dx, 0)

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert passed == passes, out
    if not passes:
        assert "remote bias: FAIL" in out and "5.50 nm from the array centre" in out


# T WIRING

def test_missing_label_fails(block, tmp_path, capsys):
    def change(layout, top):
        top.shapes(layout.layer(*LABEL4)).erase(labels(layout, top)["T[5]"])

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "no label for T[5]" in out


def test_unit_found_twice_fails(block, tmp_path, capsys):
    def change(layout, top):
        found = labels(layout, top)
        found["T[8]"].text_trans = found["T[7]"].text_trans

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "T[8] reaches the unit of T[7] again" in out


def test_cut_track_reaches_no_switch(block, tmp_path, capsys):
    def change(layout, top):
        point = labels(layout, top)["T[4]"].text_pos
        cut(layout, top, METAL4, db.Box(point.x - 200, 3000, point.x + 200, 3005))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "T[4]: its net gates 0 steering switches into IOUT, so it reaches no unit" in out


def test_drop_without_its_via3_reaches_no_switch(block, tmp_path, capsys):
    def change(layout, top):
        x = labels(layout, top)["T[4]"].text_pos.x
        cut(layout, top, (70, 44), db.Box(x - 150, 0, x + 150, top.bbox().top))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "T[4]: its net gates 0 steering switches into IOUT, so it reaches no unit" in out


def test_label_off_metal_fails(block, tmp_path, capsys):
    def change(layout, top):
        labels(layout, top)["T[10]"].text_trans = db.Trans(1, 1)

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "T[10] at (0.001, 0.001) um is not on met4" in out


def test_label_repeated_fails(block, tmp_path, capsys):
    def change(layout, top):
        top.shapes(layout.layer(*LABEL4)).insert(db.Text("T[6]", labels(layout, top)["T[6]"].text_trans))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "T[6] is labelled 2 times" in out


# SHIELD
# The bottom dummy row is upright, so its VBN rail runs 1.09 um to 1.41 um above the grid's foot and every T track
# crosses it. A 5 nm slit across the shields there bares the crossings; the same slit between the rails bares none.

GRID_FOOT = N_RING + RING_GAP + P_RING + 1000


def slit(y):
    def change(layout, top):
        grid_box = db.Box()
        for instance in grid(top).values():
            grid_box += instance.bbox()
        cut(layout, top, METAL3, db.Box(grid_box.left, y, grid_box.right, y + 5))
    return change


@pytest.mark.parametrize("y, passes", [(GRID_FOOT + 1250, False), (GRID_FOOT + 2500, True)])
def test_slit_in_the_shields(block, tmp_path, capsys, y, passes):
    passed, out = judge(mutated(block, tmp_path, slit(y)), capsys)
    assert passed == passes, out
    if not passes:
        assert "shield: FAIL" in out and "on met4 over IBN on met2 with no VSS metal between" in out
        assert "units: pass" in out


def band(top, code):
    """A box over the track band of the column holding the unit of T[code], from the grid's foot to the top unit row."""
    cell = unit_of(top, code).bbox()
    top_row = max(instance.bbox().top for (row, _), instance in grid(top).items() if row == 7)
    return db.Box(cell.left - 1000, GRID_FOOT, cell.left + cell.width() // 2, top_row + 900)


def test_shield_removed_from_one_column(block, tmp_path, capsys):
    def change(layout, top):
        box = band(top, 0)
        cut(layout, top, METAL3, box)
        for via in top.shapes(layout.layer(70, 44)).each():
            if box.contains(via.bbox().center()):
                top.shapes(layout.layer(*METAL3)).insert(via.bbox().enlarged(150, 150))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "shield: FAIL" in out
    assert "T[0] on met4 over IBN on met2 with no VSS metal between" in out


def test_shield_left_floating(block, tmp_path, capsys):
    passed, out = judge(mutated(block, tmp_path, lambda layout, top: cut(layout, top, (68, 44), band(top, 0))), capsys)
    assert not passed and "shield: FAIL" in out and "T[0] on met4 over IBN on met2" in out
    assert "units: pass" in out


def test_met3_of_a_track_over_a_rail(block, tmp_path, capsys):
    """The landing of T[0] stretched down on met3 across its own row's VBC rail, through a hole in the shield."""
    def change(layout, top):
        x = labels(layout, top)["T[0]"].text_pos.x
        landing = next(polygon.bbox() for polygon in db.Region(top.shapes(layout.layer(*METAL3))).merged().each()
                       if polygon.bbox().left < x < polygon.bbox().right and polygon.bbox().width() < 1000)
        strip = db.Box(x - 150, landing.bottom - 2000, x + 150, landing.top)
        cut(layout, top, METAL3, strip.enlarged(300, 300))
        top.shapes(layout.layer(*METAL3)).insert(strip)

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "T[0] on met3 over IBC on met2 with no VSS metal between, 1 places" in out
    assert "units: pass" in out and "dummies: pass" in out and "T[18]" not in out


# DUMMIES

def remove_dummy(row, column):
    def change(layout, top):
        instance = grid(top)[(row, column)]
        assert instance.cell.name == DUMMY
        instance.delete()
    return change


def test_corner_dummy_removed(block, tmp_path, capsys):
    passed, out = judge(mutated(block, tmp_path, remove_dummy(0, 0)), capsys)
    assert not passed and "dummies: FAIL" in out
    assert f"beside T[{ORDER.index((0, 0))}] lower left" in out
    assert sum(line.count("beside") for line in out.splitlines()) == 1


def test_edge_dummy_removed(block, tmp_path, capsys):
    passed, out = judge(mutated(block, tmp_path, remove_dummy(0, 5)), capsys)
    assert not passed and "dummies: FAIL" in out
    line = next(line for line in out.splitlines() if "no unit or dummy" in line)
    for column, side in ((3, "lower right"), (4, "below"), (5, "lower left")):
        assert f"T[{ORDER.index((0, column))}] {side}" in line


@pytest.mark.parametrize("cell, reason", [
    (UNIT, "is not tied off (gate on"),
    (HALF, "devices that are not a copy of the unit's 7"),
])
def test_other_cell_in_a_dummy_place(block, tmp_path, capsys, cell, reason):
    def change(layout, top):
        grid(top)[(0, 5)].cell_index = layout.cell(cell).cell_index()

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "dummies: FAIL" in out and reason in out


# GUARD RINGS

def middle(top):
    return top.bbox().center().y


def test_p_ring_gap_of_one_snap(block, tmp_path, capsys):
    def change(layout, top):
        inner = N_RING + RING_GAP
        cut(layout, top, (65, 44), db.Box(inner, middle(top), inner + P_RING, middle(top) + 5))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "p+ tap ring is open, gap at" in out
    assert "n-well ring: pass" in out


def test_n_well_ring_gap_of_one_snap(block, tmp_path, capsys):
    def change(layout, top):
        cut(layout, top, (64, 20), db.Box(0, middle(top), N_RING, middle(top) + 5))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "n-well ring is open, gap at" in out
    assert "p+ tap ring: pass" in out


def test_p_ring_missing(block, tmp_path, capsys):
    def change(layout, top):
        inner = N_RING + RING_GAP
        box = top.bbox()
        cut(layout, top, (65, 44), db.Box(inner, inner, box.right - inner, box.top - inner))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "no p+ tap ring around the devices" in out


def test_p_ring_not_tied(block, tmp_path, capsys):
    def change(layout, top):
        inner = N_RING + RING_GAP
        box = top.bbox()
        band = db.Region(db.Box(inner, inner, box.right - inner, box.top - inner))
        band -= db.Region(db.Box(inner + P_RING, inner + P_RING, box.right - inner - P_RING, box.top - inner - P_RING))
        shapes = top.shapes(layout.layer(66, 44))
        kept = db.Region(shapes) - band
        shapes.clear()
        shapes.insert(kept)

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "p+ tap ring at" in out and "not on its supply" in out


def test_device_outside_the_rings(block, tmp_path, capsys):
    def change(layout, top):
        dummy = layout.cell(DUMMY)
        top.insert(db.CellInstArray(dummy.cell_index(), db.Trans(-2 * dummy.bbox().width(), 0)))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed
    assert "p+ tap ring (2.835, 2.835; " in out and "leaves 7 devices outside" in out
    assert "n-well ring (0.000, 0.000; " in out


# UNUSABLE INPUTS

def test_missing_gds(tmp_path, capsys):
    passed, out = judge(tmp_path / "dac6_unary.gds", capsys)
    assert not passed and "GDS not found" in out


def test_garbled_gds(capsys):
    passed, out = judge(CASES / "check_layout_garbled_gds.txt", capsys)
    assert not passed and "can't read the GDS" in out


def test_truncated_gds(block, tmp_path, capsys):
    path = tmp_path / "truncated.gds"
    path.write_bytes(block.read_bytes()[:4000])
    passed, out = judge(path, capsys)
    assert not passed and "can't read the GDS" in out


def test_no_labels_is_an_empty_array(block, tmp_path, capsys):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*LABEL4))
        for name, shape in labels(layout, top).items():
            if name.startswith("T["):
                shapes.erase(shape)

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "no shapes on met4.label (71/5)" in out


def test_t_labels_on_met3_are_not_read(block, tmp_path, capsys):
    def change(layout, top):
        old = top.shapes(layout.layer(*LABEL4))
        for name, shape in labels(layout, top).items():
            if name.startswith("T["):
                top.shapes(layout.layer(*LABEL3)).insert(shape.text)
                old.erase(shape)
        old.insert(db.Text("SPARE", db.Trans(0, 0)))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "no T[k] labels on met4 in the top cell" in out


def test_missing_layer_fails(block, tmp_path, capsys):
    def change(layout, top):
        layout.clear_layer(layout.layer(*METAL3))

    passed, out = judge(mutated(block, tmp_path, change), capsys)
    assert not passed and "no shapes on met3.drawing (70/20)" in out


@pytest.mark.parametrize("layer, name", [(METAL4, "met4.drawing (71/20)"), ((70, 44), "via3.drawing (70/44)")])
def test_missing_track_layer_fails(block, tmp_path, capsys, layer, name):
    passed, out = judge(mutated(block, tmp_path, lambda layout, top: layout.clear_layer(layout.layer(*layer))), capsys)
    assert not passed and f"no shapes on {name}" in out


def test_unreadable_kit_layer_table(block, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    passed, out = judge(block, capsys)
    assert not passed and "can't read the kit's layer table" in out


@pytest.mark.parametrize("case, reason", [
    ("absent.toml", "sizing file not found"),
    ("check_layout_truncated.toml", "can't read the sizing file"),
    ("check_layout_no_columns.toml", "[array] needs odd whole rows and columns"),
])
def test_unusable_sizing(block, capsys, case, reason):
    passed, out = judge(block, capsys, CASES / case)
    assert not passed and reason in out


# GROUPED BLOCK

BINARY = CASES / "sizing_binary.toml"
BINARY_CELLS = ("dac6_binary_unit", "dac6_binary_dummy")
GROUPS = block_input.read(BINARY).grouping.groups


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    output = tmp_path_factory.mktemp("check_layout_binary")
    subprocess.run([sys.executable, "-m", "huesteer", "layout", "--sizing", str(BINARY), "--output", str(output)],
                   cwd=ROOT, check=True, capture_output=True)
    return output


def binary_unit(top, bit, index=0):
    placed = [instance for instance in top.each_inst() if instance.cell.name in BINARY_CELLS]
    xs = sorted({instance.bbox().left for instance in placed})
    ys = sorted({instance.bbox().bottom for instance in placed})
    row, column = GROUPS[bit][index]
    return next(instance for instance in placed
                if (ys.index(instance.bbox().bottom), xs.index(instance.bbox().left)) == (row + 1, column + 1))


def test_clean_binary_block_passes(binary, capsys):
    passed, out = judge(binary / "gds" / "dac6_binary.gds", capsys, BINARY)
    assert passed, out
    assert "63 units from their wiring of 6 inputs" in out and "36 dummies" in out
    assert "largest group offset 0.00 nm" in out
    assert "shield: pass, 69 switching nets" in out


# Moving one unit of B[k] by m nm in x moves its group's centroid by m (1/2^k - 1/63) from the array centre, so
# 5 nm passes for B[0] (4.92 nm) and 6 nm fails (5.90 nm), 10 nm passes for B[1] (4.84 nm) and 11 nm fails (5.33 nm).
@pytest.mark.parametrize("bit, dx, offset", [
    (0, 5, None),
    (0, 6, "5.90"),
    (0, -6, "5.90"),
    (1, 10, None),
    (1, 11, "5.33"),
    (1, -11, "5.33"),
])
def test_binary_unit_moved_to_the_centroid_limit(binary, tmp_path, capsys, bit, dx, offset):
    path = mutated(binary / "gds" / "dac6_binary.gds", tmp_path, lambda layout, top: move(binary_unit(top, bit), dx, 0))
    passed, out = judge(path, capsys, BINARY)
    assert passed == (offset is None), out
    if offset is not None:
        units = 2 ** bit
        assert f"B[{bit}]: group centroid of {units} units is {offset} nm from the array centre" in out
        assert sum("group centroid" in line for line in out.splitlines()) == 1


@pytest.mark.parametrize("first, second, named", [(4, 6, "B[0]"), (1, 9, "B[1]")])
def test_largest_group_offset_is_named_either_way(binary, tmp_path, capsys, first, second, named):
    def change(layout, top):
        units = binary_unit(top, 0), binary_unit(top, 1)
        move(units[0], first, 0)
        move(units[1], second, 0)

    passed, out = judge(mutated(binary / "gds" / "dac6_binary.gds", tmp_path, change), capsys, BINARY)
    assert passed, out
    assert f"({named}), array centre" in out


def track_into(layout, top, instance):
    """The met4 track that ends inside the unit instance."""
    tracks = db.Region(top.shapes(layout.layer(*METAL4))).merged()
    box = instance.bbox()
    found = [polygon.bbox() for polygon in tracks.each()
             if box.contains(db.Point(polygon.bbox().center().x, polygon.bbox().top - 1))]
    assert len(found) == 1
    return found[0]


def test_group_one_unit_short(binary, tmp_path, capsys):
    def change(layout, top):
        track = track_into(layout, top, binary_unit(top, 3, 1))
        cut(layout, top, METAL4, db.Box(track.left - 100, track.bottom + 600, track.right + 100, track.bottom + 605))

    passed, out = judge(mutated(binary / "gds" / "dac6_binary.gds", tmp_path, change), capsys, BINARY)
    assert not passed
    assert "B[3]: its net gates 7 steering switches into IOUT, its weight is 8 units" in out
    assert "62 units found in groups of 1, 2, 4, 7, 16, 32" in out


def test_units_of_two_groups_swapped(binary, tmp_path, capsys):
    """B[1] and B[2] trade one unit each: both groups keep their size and lose their centroid."""
    block = block_input.read(BINARY)
    groups = [list(group) for group in block.grouping.groups]
    groups[1][0], groups[2][0] = groups[2][0], groups[1][0]
    swapped = dataclasses.replace(block, grouping=dataclasses.replace(
        block.grouping, groups=tuple(tuple(group) for group in groups)))
    sizes = layout_input.read_sizing(BINARY)
    folder = binary / "devices" / "dac6_binary"
    devices = {role: layout_input.Device(size, folder / f"{size.name}.gds", f"dac6_binary_{size.name}")
               for role, size in sizes.items()}
    path, _ = array.write(devices, swapped, tmp_path)

    passed, out = judge(path, capsys, BINARY)
    assert not passed
    assert "units: pass" in out and "centroid: FAIL" in out
    assert "B[1]: group centroid of 2 units is" in out and "B[2]: group centroid of 4 units is" in out
    assert "B[0]:" not in out and "B[3]:" not in out


def test_swap_inside_a_group_passes(binary, tmp_path, capsys):
    block = block_input.read(BINARY)
    groups = [list(group) for group in block.grouping.groups]
    groups[3][0], groups[3][5] = groups[3][5], groups[3][0]
    swapped = dataclasses.replace(block, grouping=dataclasses.replace(
        block.grouping, groups=tuple(tuple(group) for group in groups)))
    sizes = layout_input.read_sizing(BINARY)
    folder = binary / "devices" / "dac6_binary"
    devices = {role: layout_input.Device(size, folder / f"{size.name}.gds", f"dac6_binary_{size.name}")
               for role, size in sizes.items()}
    path, _ = array.write(devices, swapped, tmp_path)
    passed, out = judge(path, capsys, BINARY)
    assert passed, out


def test_binary_label_missing(binary, tmp_path, capsys):
    def change(layout, top):
        top.shapes(layout.layer(*LABEL4)).erase(labels(layout, top)["B[4]"])

    passed, out = judge(mutated(binary / "gds" / "dac6_binary.gds", tmp_path, change), capsys, BINARY)
    assert not passed and "no label for B[4] of the 6 inputs" in out


def test_binary_label_past_the_inputs(binary, tmp_path, capsys):
    def change(layout, top):
        top.shapes(layout.layer(*LABEL4)).insert(db.Text("B[6]", labels(layout, top)["B[5]"].text_trans))

    passed, out = judge(mutated(binary / "gds" / "dac6_binary.gds", tmp_path, change), capsys, BINARY)
    assert not passed and "B[6] is not an input of the sizing's grouping" in out


def test_binary_group_reached_twice(binary, tmp_path, capsys):
    def change(layout, top):
        found = labels(layout, top)
        found["B[2]"].text_trans = found["B[1]"].text_trans

    passed, out = judge(mutated(binary / "gds" / "dac6_binary.gds", tmp_path, change), capsys, BINARY)
    assert not passed
    assert "B[2]: its net gates 2 steering switches into IOUT, its weight is 4 units" in out
    assert "B[2] reaches a unit of B[1] again" in out


def test_binary_block_judged_as_unary(binary, capsys):
    passed, out = judge(binary / "gds" / "dac6_binary.gds", capsys, PROVISIONAL)
    assert not passed and "no T[k] labels on met4 in the top cell" in out


def test_binary_missing_gds(binary, tmp_path, capsys):
    passed, out = judge(tmp_path / "dac6_binary.gds", capsys, BINARY)
    assert not passed and "GDS not found" in out


def test_binary_garbled_gds(binary, tmp_path, capsys):
    path = tmp_path / "dac6_binary.gds"
    data = bytearray((binary / "gds" / "dac6_binary.gds").read_bytes())
    data[2:4] = b"\xff\xff"
    path.write_bytes(bytes(data[:len(data) // 2]))
    passed, out = judge(path, capsys, BINARY)
    assert not passed and "can't read the GDS" in out
