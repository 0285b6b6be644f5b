import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import tomli_w

from huesteer import InputError, array, block as block_input, cli, grouping as grouping_input, layout, read_sizing_file
from huesteer.order import check_order

CASES = Path(__file__).parent / "cases"
PROVISIONAL = CASES / "sizing_provisional.toml"
PORTS = [f"T[{code}]" for code in range(63)] + ["IBN", "IBC", "IOUT", "IOUTB", "VDD", "VSS"]
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}
HALF = "dac6_unary_remote_half"


def sizing_order(path):
    return [tuple(place) for place in tomllib.loads(path.read_text())["array"]["order"]]


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    output = tmp_path_factory.mktemp("array")
    array.build(PROVISIONAL, output)
    source = db.Layout()
    source.read(str(output / "gds" / "dac6_unary.gds"))
    return source


def instances(source, name):
    top = source.cell("dac6_unary")
    return [instance for instance in top.each_inst() if instance.cell.name == name]


def grid(source):
    """{(row, column): bounding box} of the units, rows counted from the bottom."""
    boxes = [instance.bbox() for instance in instances(source, "dac6_unary_unit")]
    xs = sorted({box.left for box in boxes})
    ys = sorted({box.bottom for box in boxes})
    return {(ys.index(box.bottom), xs.index(box.left)): box for box in boxes}


def top_labels(source):
    """{text: whether it lies on its own metal}, from the top cell alone."""
    top = source.cell("dac6_unary")
    found = {}
    for text_layer, metal_layer in METALS.items():
        text_index, metal_index = source.find_layer(*text_layer), source.find_layer(*metal_layer)
        if text_index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(metal_index))
        for shape in top.shapes(text_index).each():
            point = shape.text.trans.disp
            found[shape.text.string] = not (metal & db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
    return found


# PLACEMENT READ BACK FROM THE GDS

def test_order_read_back_from_the_t_tracks(block):
    """Each T[k] pin runs up its met4 track into the unit that order[k] names."""
    units = grid(block)
    assert len(units) == 63
    top = block.cell("dac6_unary")
    tracks = db.Region(top.shapes(block.find_layer(71, 20))).merged()
    found = {}
    for shape in top.shapes(block.find_layer(71, 5)).each():
        match = re.fullmatch(r"T\[(\d+)\]", shape.text.string)
        if not match:
            continue
        point = shape.text.trans.disp
        track = [polygon.bbox() for polygon in tracks.each() if polygon.bbox().contains(point)]
        assert len(track) == 1, shape.text.string
        end = db.Point(track[0].center().x, track[0].top - 1)
        holders = [place for place, box in units.items() if box.contains(end)]
        assert len(holders) == 1, shape.text.string
        found[int(match[1])] = holders[0]
    assert [found[code] for code in range(63)] == sizing_order(PROVISIONAL)


def test_odd_codes_centred_in_the_order():
    order = sizing_order(PROVISIONAL)
    assert check_order(order) == []
    for code in range(1, 64, 2):
        rows, columns = zip(*order[:code])
        assert sum(rows) / code == pytest.approx(3, abs=1e-12)
        assert sum(columns) / code == pytest.approx(4, abs=1e-12)


def test_odd_codes_centred_on_the_drawn_units(block):
    units = grid(block)
    whole = db.Box()
    for box in units.values():
        whole += box
    order = sizing_order(PROVISIONAL)
    for code in range(1, 64, 2):
        centres = [units[place].center() for place in order[:code]]
        assert sum(point.x for point in centres) / code == pytest.approx(whole.center().x, abs=0.5)
        assert sum(point.y for point in centres) / code == pytest.approx(whole.center().y, abs=0.5)


def test_remote_halves_turn_about_the_array_centre(block):
    halves = instances(block, "dac6_unary_remote_half")
    assert sorted(half.trans.rot for half in halves) == [db.Trans.R0.rot, db.Trans.R180.rot]
    whole = db.Box()
    for box in grid(block).values():
        whole += box
    first, second = (half.bbox().center() for half in halves)
    assert (first.x + second.x, first.y + second.y) == (2 * whole.center().x, 2 * whole.center().y)
    assert first.x < whole.left and second.x > whole.right or second.x < whole.left and first.x > whole.right


def test_one_ring_of_dummies(block):
    units = grid(block)
    xs = sorted({box.left for box in units.values()})
    ys = sorted({box.bottom for box in units.values()})
    pitch_x, pitch_y = xs[1] - xs[0], ys[1] - ys[0]
    expected = {(x, y) for x in [xs[0] - pitch_x] + xs + [xs[-1] + pitch_x] for y in [ys[0] - pitch_y] + ys + [ys[-1] + pitch_y]}
    expected -= {(x, y) for x in xs for y in ys}
    dummies = {(instance.bbox().left, instance.bbox().bottom) for instance in instances(block, "dac6_unary_dummy")}
    assert len(expected) == 36 and dummies == expected


def test_alternate_rows_are_mirrored(block):
    placed = instances(block, "dac6_unary_unit") + instances(block, "dac6_unary_dummy")
    bottoms = sorted({instance.bbox().bottom for instance in placed})
    assert len(bottoms) == 9
    for instance in placed:
        assert instance.trans.is_mirror() == bool(bottoms.index(instance.bbox().bottom) % 2)


def test_every_port_is_labelled_on_its_metal_in_the_top_cell(block):
    found = top_labels(block)
    assert sorted(found) == sorted(PORTS)
    assert all(found.values()), [name for name, on_metal in found.items() if not on_metal]


# ORDERS AND SIZINGS THAT THE BUILDER REFUSES

def test_swapped_order_is_refused_before_drawing(tmp_path):
    with pytest.raises(InputError, match=r"grouping is refused: code 3: on-set centroid"):
        array.build(CASES / "array_swapped.toml", tmp_path)
    assert not (tmp_path / "gds").exists() and not (tmp_path / "devices").exists()


def test_swapped_order_fails_the_command(tmp_path, capsys):
    status = cli.main(["layout", "--sizing", str(CASES / "array_swapped.toml"), "--output", str(tmp_path)])
    assert status == 1
    assert "code 3: on-set centroid" in capsys.readouterr().err


@pytest.mark.parametrize("case, reason", [
    ("array_missing.toml", "no [array] table"),
    ("array_garbled.toml", "must be a list of [row, column] pairs"),
    ("absent.toml", "sizing file not found"),
])
def test_unusable_sizing_fails_the_build(tmp_path, case, reason):
    with pytest.raises(InputError, match=re.escape(reason)):
        array.build(CASES / case, tmp_path)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("case, reason", [
    ("array_short.toml", "order holds 62 places, not 2^bits - 1"),
    ("array_repeated.toml", "order holds 64 places, not 2^bits - 1"),
    ("array_transposed.toml", "63 places for the 7 by 9 grid, (0, 7) is outside it"),
    ("array_triple.toml", "must be a list of [row, column] pairs"),
    ("array_truncated.toml", "not valid TOML"),
])
def test_unusable_order_fails(case, reason):
    with pytest.raises(InputError, match=re.escape(reason)):
        grouping_input.read(read_sizing_file(CASES / case).get("array"), str(CASES / case))


def test_proof_order_is_read_as_written():
    groups = block_input.read(PROVISIONAL).grouping.groups
    assert [place for (place,) in groups] == sizing_order(PROVISIONAL)


# REMOTE STACKS AND FINGERS

def device_count(source, cell, prefix):
    return sum(1 for instance in source.cell(cell).each_inst() if instance.cell.name.startswith(prefix))


@pytest.fixture(scope="module")
def eight_copies(tmp_path_factory):
    output = tmp_path_factory.mktemp("eight_copies")
    array.build(CASES / "sizing_eight_copies.toml", output)
    return output


def test_eight_copies_split_into_two_halves(eight_copies):
    source = db.Layout()
    source.read(str(eight_copies / "gds" / "dac6_unary.gds"))
    assert len(instances(source, HALF)) == 2
    assert device_count(source, HALF, "dac6_unary_nfet_g5v0d10v5_w0p42_l4") == 8   # 4 stacks of 2 fingers
    assert device_count(source, HALF, "dac6_unary_nfet_g5v0d10v5_w0p84_l1") == 4   # their cascodes
    assert device_count(source, HALF, "dac6_unary_nfet_g5v0d10v5_w0p42_l12") == 1  # diode half

    bias = db.Layout()
    bias.read(str(eight_copies / "gds" / "dac6_unary_remote.gds"))
    assert [cell.name for cell in bias.top_cells()] == ["dac6_unary_remote"]
    assert device_count(bias, "dac6_unary_remote", HALF) == 2


def test_eight_copies_pass_the_layout_check(eight_copies, capsys):
    from huesteer import check_layout
    passed = check_layout.main(eight_copies / "gds" / "dac6_unary.gds", CASES / "sizing_eight_copies.toml")
    out = capsys.readouterr().out
    assert passed, out
    assert "16 M_cs fingers on IBN, centroid 0.00 nm" in out


# REMOTE ROWS

def cascode_rows(source, cell=HALF):
    """Cascodes in each row of a half, bottom to top, read from their placements."""
    ys = [instance.trans.disp.y for instance in source.cell(cell).each_inst()
          if instance.cell.name == "dac6_unary_nfet_g5v0d10v5_w0p84_l1"]
    return [ys.count(y) for y in sorted(set(ys))]


def built_devices(output, sizing):
    sizes = layout.read_sizing(sizing)
    folder = output / "devices" / block_input.read(sizing).name
    return {role: layout.Device(size, folder / f"{size.name}.gds") for role, size in sizes.items()}


@pytest.mark.parametrize("stacks, rows, counts", [
    (12, 4, [3, 3, 3, 3]),
    (12, 5, [3, 3, 2, 2, 2]),
    (12, 12, [1] * 12),
    (1, 1, [1]),
])
def test_row_counts(stacks, rows, counts):
    assert array.row_counts(stacks, rows) == counts


@pytest.mark.parametrize("stacks, rows", [(12, 0), (12, 13), (12, "4"), (0, 1)])
def test_impossible_row_counts_are_refused(stacks, rows):
    with pytest.raises(array.ArrayError, match="can't be drawn in"):
        array.row_counts(stacks, rows)


@pytest.mark.parametrize("y, turned, rails, same_net, expected", [
    (1000, 5000, [0, 3000], False, 1000),
    (1000, 5000, [3000, 0], False, 1000),
    (5000, 1000, [0, 3000], False, 1000),
    (0, 5000, [0, 3000], False, 0),
    (0, 5000, [0, 3000], True, 2000),
    (0, 5000, [3000, 0], True, 2000),
])
def test_stub_clearance(y, turned, rails, same_net, expected):
    assert array.stub_clearance(y, turned, rails, same_net) == expected


def test_stub_clearance_without_rails_is_unbounded():
    assert array.stub_clearance(0, 0, [], False) == float("inf")


def test_two_copies_keep_one_row(block):
    assert cascode_rows(block) == [1]


def test_eight_copies_draw_one_stack_a_row(eight_copies):
    source = db.Layout()
    source.read(str(eight_copies / "gds" / "dac6_unary.gds"))
    assert cascode_rows(source) == [1, 1, 1, 1]


@pytest.fixture(scope="module")
def many_copies(tmp_path_factory):
    output = tmp_path_factory.mktemp("many_copies")
    array.build(CASES / "sizing_24_copies.toml", output)
    return output


def test_24_copies_pass_the_layout_check(many_copies, capsys):
    from huesteer import check_layout
    passed = check_layout.main(many_copies / "gds" / "dac6_unary.gds", CASES / "sizing_24_copies.toml")
    out = capsys.readouterr().out
    assert passed, out
    assert "48 M_cs fingers on IBN, centroid 0.00 nm" in out and "26 cascode and diode copies" in out


def test_24_copies_take_the_narrowest_rows_that_fit(many_copies):
    devices = built_devices(many_copies, CASES / "sizing_24_copies.toml")
    _, (_, unit_height) = layout.unit_cell(devices, 2, "unit")
    limit = (7 + 2) * unit_height
    sizes = {rows: array.remote_half(devices, 2, 12, rows, "half")[1] for rows in range(1, 13)}
    chosen = array.half_rows(devices, 2, 12, 7)
    fitting = {rows: width for rows, (width, height) in sizes.items() if height <= limit}
    assert sizes[chosen][1] <= limit
    assert sizes[chosen][0] == min(fitting.values())
    assert all(width > sizes[chosen][0] for rows, width in fitting.items() if rows < chosen)

    source = db.Layout()
    source.read(str(many_copies / "gds" / "dac6_unary.gds"))
    assert cascode_rows(source) == array.row_counts(12, chosen)
    assert device_count(source, HALF, "dac6_unary_nfet_g5v0d10v5_w0p42_l4") == 24
    assert device_count(source, HALF, "dac6_unary_nfet_g5v0d10v5_w0p42_l12") == 1


def test_24_copies_in_remote_bias_use_the_same_half(many_copies):
    block, bias = db.Layout(), db.Layout()
    block.read(str(many_copies / "gds" / "dac6_unary.gds"))
    bias.read(str(many_copies / "gds" / "dac6_unary_remote.gds"))
    assert cascode_rows(bias) == cascode_rows(block)
    assert bias.top_cells()[0].bbox().height() == block.cell(HALF).bbox().height()


def test_rows_that_do_not_divide_the_stacks(tmp_path, monkeypatch, capsys):
    from huesteer import check_layout
    monkeypatch.setattr(array, "half_rows", lambda devices, fingers, stacks, grid_rows: 5)
    array.build(CASES / "sizing_24_copies.toml", tmp_path)
    source = db.Layout()
    source.read(str(tmp_path / "gds" / "dac6_unary.gds"))
    assert cascode_rows(source) == [3, 3, 2, 2, 2]
    passed = check_layout.main(tmp_path / "gds" / "dac6_unary.gds", CASES / "sizing_24_copies.toml")
    assert passed, capsys.readouterr().out


def test_half_taller_than_any_grid_is_refused(many_copies, monkeypatch):
    devices = built_devices(many_copies, CASES / "sizing_24_copies.toml")
    sheet, (width, _) = layout.unit_cell(devices, 2, "unit")
    monkeypatch.setattr(array, "unit_cell", lambda devices, fingers, name: (sheet, (width, 100)))
    with pytest.raises(array.ArrayError, match="no row count fits 12 remote stacks"):
        array.half_rows(devices, 2, 12, 7)


def test_tall_column_widens_the_unit_to_fit_its_tracks(many_copies):
    devices = built_devices(many_copies, CASES / "sizing_24_copies.toml")
    plain_sheet, (plain, _) = layout.unit_cell(devices, 2, "unit")
    with pytest.raises(array.ArrayError, match="the 15 T tracks need 9260 nm"):
        array.track_offsets(array.anchors(plain_sheet), plain, 15)
    sheet, (width, _) = layout.unit_cell(devices, 2, "unit", gap=array.track_gap(15))
    assert width > plain and len(array.track_offsets(array.anchors(sheet), width, 15)) == 15
    assert layout.unit_cell(devices, 2, "unit", gap=array.track_gap(7))[1][0] == plain


def test_fingers_share_their_gate_bars(block):
    unit = block.cell("dac6_unary_unit")
    fingers = sorted((instance for instance in unit.each_inst() if instance.cell.name == "dac6_unary_nfet_g5v0d10v5_w0p42_l4"),
                     key=lambda instance: instance.trans.disp.y)
    assert len(fingers) == 2
    lower, upper = (instance.trans.disp for instance in fingers)
    assert lower.x == upper.x
    metal = block.layer(68, 20)
    bars = [db.Region(instance.cell.begin_shapes_rec(metal)).transformed(instance.trans) for instance in fingers]
    shared = (bars[0] & bars[1]).merged()
    assert shared.count() == 1 and shared.bbox().width() > 3000


# GROUPED INPUTS

BINARY = CASES / "sizing_binary.toml"
BINARY_PORTS = [f"B[{bit}]" for bit in range(6)] + ["IBN", "IBC", "IOUT", "IOUTB", "VDD", "VSS"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    output = tmp_path_factory.mktemp("binary")
    array.build(BINARY, output)
    return output


def read_back_groups(source, top_name, unit_name):
    """{pin: set of (row, column)} from each met4 pin through its via3 and met3 bus to the tracks' tops."""
    top = source.cell(top_name)
    units = {}
    for instance in top.each_inst():
        if instance.cell.name == unit_name:
            units[instance.bbox().left, instance.bbox().bottom] = instance.bbox()
    xs = sorted({left for left, _ in units})
    ys = sorted({bottom for _, bottom in units})
    tracks = list(db.Region(top.shapes(source.find_layer(71, 20))).merged().each())
    buses = list(db.Region(top.shapes(source.find_layer(70, 20))).merged().each())
    vias = [shape.bbox().center() for shape in top.shapes(source.find_layer(70, 44)).each()]

    def place_at(track):
        end = db.Point(track.bbox().center().x, track.bbox().top - 1)
        found = [(ys.index(box.bottom), xs.index(box.left)) for box in units.values() if box.contains(end)]
        assert len(found) == 1
        return found[0]

    groups = {}
    for shape in top.shapes(source.find_layer(71, 5)).each():
        point = shape.text.trans.disp
        if not re.fullmatch(r"B\[\d\]", shape.text.string):
            continue
        pin_track = [polygon for polygon in tracks if polygon.bbox().contains(point)]
        assert len(pin_track) == 1, shape.text.string
        places = {place_at(pin_track[0])}
        # The lowest via3 on the pin's track sits on its bus, the others at the unit.
        low = min((via for via in vias if pin_track[0].bbox().contains(via)), key=lambda via: via.y)
        bus = [polygon for polygon in buses if polygon.inside(low) and polygon.bbox().height() == array.INPUT_BUS]
        if bus:
            for via in vias:
                if bus[0].inside(via):
                    track = [polygon for polygon in tracks if polygon.bbox().contains(via)]
                    places.add(place_at(track[0]))
        groups[shape.text.string] = places
    return groups


def test_binary_groups_read_back_from_the_pins(binary):
    source = db.Layout()
    source.read(str(binary / "gds" / "dac6_binary.gds"))
    grouping = block_input.read(BINARY).grouping
    found = read_back_groups(source, "dac6_binary", "dac6_binary_unit")
    assert found == {pin: set(group) for pin, group in zip(grouping.inputs, grouping.groups)}
    assert [len(found[f"B[{bit}]"]) for bit in range(6)] == [1, 2, 4, 8, 16, 32]


def test_binary_ports_labelled_on_their_metal(binary):
    source = db.Layout()
    source.read(str(binary / "gds" / "dac6_binary.gds"))
    top = source.cell("dac6_binary")
    found = {}
    for text_layer, metal_layer in METALS.items():
        text_index, metal_index = source.find_layer(*text_layer), source.find_layer(*metal_layer)
        if text_index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(metal_index))
        for shape in top.shapes(text_index).each():
            point = shape.text.trans.disp
            found[shape.text.string] = not (metal & db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
    assert sorted(found) == sorted(BINARY_PORTS)
    assert all(found.values())


def test_two_blocks_share_no_cell(binary, block):
    unary = {cell.name for cell in block.each_cell()}
    source = db.Layout()
    source.read(str(binary / "gds" / "dac6_binary.gds"))
    grouped = {cell.name for cell in source.each_cell()}
    assert {"dac6_binary_unit", "dac6_binary_dummy", "dac6_binary_remote_half"} <= grouped
    assert not unary & grouped
    assert sorted(path.name for path in (binary / "gds").glob("*.gds")) == [
        "dac6_binary.gds", "dac6_binary_remote.gds", "dac6_binary_unit.gds"]


def test_binary_passes_the_layout_check(binary, capsys):
    from huesteer import check_layout
    passed = check_layout.main(binary / "gds" / "dac6_binary.gds", BINARY)
    out = capsys.readouterr().out
    assert passed, out
    assert "63 units from their wiring of 6 inputs" in out and "largest group offset 0.00 nm" in out


@pytest.mark.parametrize("architecture, bits, unary_bits, spare", [
    ("binary", 3, None, 2),
    ("binary", 5, None, 4),
    ("binary", 8, None, 0),
    ("segmented", 6, 3, 0),
    ("unary", 4, None, 0),
])
def test_other_sizes_draw_and_pass_the_layout_check(binary, tmp_path, capsys, architecture, bits, unary_bits, spare):
    """Each size is drawn with the 6-bit block's devices; its spare places are dummies."""
    from huesteer import check_layout
    grouping = grouping_input.build(architecture, bits, unary_bits)
    assert len(grouping.spare) == spare
    name = f"dac{bits}_{architecture}"
    table = read_sizing_file(BINARY)
    table["design"].update(name=name, bits=bits, units=2 ** bits - 1)
    table["array"] = grouping_input.table(grouping)
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(tomli_w.dumps(table))
    sizes = layout.read_sizing(BINARY)
    folder = binary / "devices" / "dac6_binary"
    devices = {role: layout.Device(size, folder / f"{size.name}.gds", f"{name}_{size.name}")
               for role, size in sizes.items()}
    path, _ = array.write(devices, block_input.read(sizing), tmp_path)

    source = db.Layout()
    source.read(str(path))
    top = source.cell(name)
    cells = (f"{name}_unit", f"{name}_dummy")
    placed = [instance for instance in top.each_inst() if instance.cell.name in cells]
    xs = sorted({instance.bbox().left for instance in placed})
    ys = sorted({instance.bbox().bottom for instance in placed})
    dummies = {(ys.index(instance.bbox().bottom) - 1, xs.index(instance.bbox().left) - 1)
               for instance in placed if instance.cell.name == cells[1]}
    area = (grouping.rows + 2) * (grouping.columns + 2)
    assert len(placed) == area and len(dummies) == area - grouping.units
    assert set(grouping.spare) <= dummies
    passed = check_layout.main(path, sizing)
    assert passed, capsys.readouterr().out
