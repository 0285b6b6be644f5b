import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import tomli_w

from huesteer import InputError, array, check_implants, layout

CASES = Path(__file__).parent / "cases"
PORTS = {
    "dac6_unary_unit": "T VBN VBC IOUT IOUTB VDD VSS".split(),
    "dac6_unary_remote": "IBN IBC VSS".split(),
}
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout")
    array.build(CASES / "sizing_provisional.toml", output)
    return output


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_port_is_labelled_on_its_metal(built, cell):
    path = built / "gds" / f"{cell}.gds"
    assert path.is_file()
    source = db.Layout()
    source.read(str(path))
    top = source.cell(cell)
    assert top is not None and [c.name for c in source.top_cells()] == [cell]

    found = {}
    for text_layer, metal_layer in METALS.items():
        text_index = source.find_layer(*text_layer)
        metal_index = source.find_layer(*metal_layer)
        if text_index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(metal_index)) if metal_index is not None else db.Region()
        for shape in top.shapes(text_index).each():
            point = shape.text.trans.disp
            on_metal = not (metal & db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
            found[shape.text.string] = on_metal
    assert sorted(found) == sorted(PORTS[cell])
    assert all(found.values()), found


@pytest.mark.parametrize("cell", ["dac6_unary_unit", "dac6_unary_remote", "dac6_unary"])
def test_cell_passes_the_implant_rules(built, cell):
    assert check_implants.judge(built / "gds" / f"{cell}.gds") == []


def test_devices_drawn_once(built):
    drawn = sorted(path.name for path in (built / "devices" / "dac6_unary").glob("*.gds"))
    assert len(drawn) == 6
    assert "nfet_g5v0d10v5_w0p42_l4.gds" in drawn


@pytest.mark.parametrize("case, reason", [
    ("layout_absent.toml", "not found"),
    ("layout_garbled.toml", "not valid TOML"),
    ("layout_missing_bc.toml", "device.bc"),
    ("layout_narrow_w.toml", "below the kit minimum"),
    ("layout_short_l.toml", "below the kit minimum"),
    ("layout_off_grid.toml", "off the 10 nm grid"),
])
def test_unusable_sizing_fails(tmp_path, case, reason):
    with pytest.raises(InputError, match=reason):
        array.build(CASES / case, tmp_path)


@pytest.mark.parametrize("section, key, value, reason", [
    ("remote", "copies", 5, "copies must be an even whole number of at least 2, found 5"),
    ("cs", "fingers", 1, "fingers must be an even whole number of at least 2, found 1"),
])
def test_unusable_structure_fails_before_drawing(tmp_path, section, key, value, reason):
    table = tomllib.loads((CASES / "sizing_provisional.toml").read_text())
    (table["remote"] if section == "remote" else table["device"][section])[key] = value
    path = tmp_path / "sizing.toml"
    path.write_text(tomli_w.dumps(table))
    with pytest.raises(InputError, match=reason):
        array.build(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(layout.LayoutError, match="magic not found"):
        array.build(CASES / "sizing_provisional.toml", tmp_path)


def test_magic_failure_shows_log(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "magic"
    stand_in.write_text("#!/bin/sh\necho 'generator stopped: no such device'\nexit 3\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(layout.LayoutError, match="(?s)exit 3.*generator stopped"):
        array.build(CASES / "sizing_provisional.toml", tmp_path / "out")
