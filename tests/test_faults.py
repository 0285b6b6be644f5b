import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from huesteer.schematic import subcircuits

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
SIZED = ROOT / "tests" / "cases" / "tree_sizing.toml"
PATCHES = ("gate_voltage_tree", "halved_unit", "lost_centroid", "missing_dummy", "missing_guard_ring")
LAYOUT_FAULTS = {  # patch: what check-layout prints on it
    "lost_centroid": "code 3: on-set centroid is",
    "missing_dummy": "no unit or dummy at",
    "missing_guard_ring": "p+ tap ring is open",
}


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"{' '.join(map(str, command))}\n{result.stdout}\n{result.stderr}"
    return result.stdout


def instances(gds, parent):
    layout = db.Layout()
    layout.read(str(gds))
    children = layout.cell(parent).each_inst()
    return layout, [(layout.cell(instance.cell_index).name, instance.bbox()) for instance in children]


def plant(name, folder):
    """A copy of the package with one fault patch applied, built from the sized test case."""
    shutil.copytree(ROOT / "huesteer", folder / "huesteer", ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULTS / f"{name}.patch") as patch:
        result = subprocess.run(["patch", "-p1", "--force"], cwd=folder, stdin=patch, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    build = folder / "build"
    run([sys.executable, "-m", "huesteer", "schematic", "--sizing", SIZED,
         "--xschem", folder / "xschem", "--netlist", build / "netlist"], folder)
    run([sys.executable, "-m", "huesteer", "layout", "--sizing", SIZED, "--output", build], folder)
    return build


def width(line):
    return next(token for token in line if token.startswith("W="))


def test_every_patch_is_listed():
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(PATCHES)


@pytest.mark.parametrize("name", PATCHES)
def test_patch_applies_to_the_tree(name):
    text = (FAULTS / f"{name}.patch").read_text()
    assert text.lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force"], cwd=ROOT, input=text,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_gate_voltage_tree_moves_the_diodes(tmp_path):
    build = plant("gate_voltage_tree", tmp_path)

    # NETLISTS
    tree = subcircuits((build / "netlist" / "bias_tree.spice").read_text())
    assert ("XBIAS", "IBN", "IBC", "VSSB", "remote_bias") in tree["bias_tree"][1]
    array = subcircuits((build / "netlist" / "dac6_unary.spice").read_text())
    assert not [line for line in array["dac6_unary"][1] if line[-1] == "remote_bias"]

    # LAYOUTS
    _, found = instances(build / "gds" / "bias_tree.gds", "bias_tree")
    assert [cell for cell, _ in found].count("remote_bias") == 1
    _, found = instances(build / "gds" / "dac6_unary.gds", "dac6_unary")
    assert "remote_half" not in [cell for cell, _ in found]


def test_halved_unit_narrows_the_unit_of_code_32(tmp_path):
    build = plant("halved_unit", tmp_path)

    # NETLIST
    blocks = subcircuits((build / "netlist" / "dac6_unary.spice").read_text())
    units = {line[0]: line[-1] for line in blocks["dac6_unary"][1] if line[0].startswith("XU")}
    assert [unit for unit, cell in units.items() if cell == "unit_half"] == ["XU31"]
    sources = {cell: [line for line in blocks[cell][1] if line[0].startswith("XMCS")] for cell in ("unit_cell", "unit_half")}
    assert {cell: [line[0] for line in lines] for cell, lines in sources.items()} == {
        "unit_cell": ["XMCSF1", "XMCSF2"], "unit_half": ["XMCSF1"]}
    assert {width(line) for lines in sources.values() for line in lines} == {"W=0.42"}
    others = {cell: [line for line in blocks[cell][1] if not line[0].startswith("XMCS")] for cell in sources}
    assert others["unit_cell"] == others["unit_half"]

    # LAYOUT, the variant sits where the track of T[31] ends
    layout, found = instances(build / "gds" / "dac6_unary.gds", "dac6_unary")
    halves = [box for cell, box in found if cell == "unit_half"]
    assert len(halves) == 1 and [cell for cell, _ in found].count("unit_cell") == 62
    labels = layout.cell("dac6_unary").shapes(layout.layer(71, 5))
    x = next(shape.text.x for shape in labels.each() if shape.is_text() and shape.text.string == "T[31]")
    assert halves[0].left < x < halves[0].right
    finger = layout.cell("nfet_g5v0d10v5_w0p42_l4p27")
    fingers = {name: sum(1 for instance in layout.cell(name).each_inst() if instance.cell_index == finger.cell_index())
               for name in ("unit_cell", "unit_half", "dummy_unit")}
    assert fingers == {"unit_cell": 2, "unit_half": 1, "dummy_unit": 2}


@pytest.mark.parametrize("name, says", LAYOUT_FAULTS.items())
def test_layout_fault_is_caught_by_the_layout_check(tmp_path, name, says):
    build = plant(name, tmp_path)
    result = subprocess.run([sys.executable, "-m", "huesteer", "check-layout", build / "gds" / "dac6_unary.gds",
                             "--sizing", SIZED], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1 and says in result.stdout, result.stdout + result.stderr


def test_unpatched_layout_passes_the_layout_check(tmp_path):
    build = tmp_path / "build"
    run([sys.executable, "-m", "huesteer", "layout", "--sizing", SIZED, "--output", build], ROOT)
    run([sys.executable, "-m", "huesteer", "check-layout", build / "gds" / "dac6_unary.gds", "--sizing", SIZED], ROOT)
