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
BINARY = ROOT / "tests" / "cases" / "sizing_binary.toml"
PATCHES = ("gate_voltage_tree", "halved_unit", "lost_centroid", "lost_centroid_binary", "missing_dummy",
           "missing_guard_ring", "short_tap_implant", "start_up_removed")
LAYOUT_FAULTS = {  # patch: what check-layout prints on it
    "lost_centroid": "code 3: on-set centroid is",
    "missing_dummy": "no unit or dummy at",
    "missing_guard_ring": "p+ tap ring is open",
}
BINARY_FAULTS = {
    "lost_centroid_binary": "B[1]: group centroid of 2 units is",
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


def copy_with(name, folder):
    shutil.copytree(ROOT / "huesteer", folder / "huesteer", ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULTS / f"{name}.patch") as patch:
        result = subprocess.run(["patch", "-p1", "--force"], cwd=folder, stdin=patch, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def plant(name, folder):
    """A copy of the package with one fault patch applied, built from the sized test case."""
    copy_with(name, folder)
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
    tree = subcircuits((build / "netlist" / "dac6_unary_tree.spice").read_text())
    assert ("XBIAS", "IBN", "IBC", "VSSB", "dac6_unary_remote") in tree["dac6_unary_tree"][1]
    array = subcircuits((build / "netlist" / "dac6_unary.spice").read_text())
    assert not [line for line in array["dac6_unary"][1] if line[-1] == "dac6_unary_remote"]

    # LAYOUTS
    _, found = instances(build / "gds" / "dac6_unary_tree.gds", "dac6_unary_tree")
    assert [cell for cell, _ in found].count("dac6_unary_remote") == 1
    _, found = instances(build / "gds" / "dac6_unary.gds", "dac6_unary")
    assert "dac6_unary_remote_half" not in [cell for cell, _ in found]


def test_halved_unit_narrows_the_unit_of_code_32(tmp_path):
    build = plant("halved_unit", tmp_path)

    # NETLIST
    blocks = subcircuits((build / "netlist" / "dac6_unary.spice").read_text())
    units = {line[0]: line[-1] for line in blocks["dac6_unary"][1] if line[0].startswith("XU")}
    assert [unit for unit, cell in units.items() if cell == "unit_half"] == ["XU31"]
    sources = {cell: [line for line in blocks[cell][1] if line[0].startswith("XMCS")]
               for cell in ("dac6_unary_unit", "unit_half")}
    assert {cell: [line[0] for line in lines] for cell, lines in sources.items()} == {
        "dac6_unary_unit": ["XMCSF1", "XMCSF2"], "unit_half": ["XMCSF1"]}
    assert {width(line) for lines in sources.values() for line in lines} == {"W=0.42"}
    others = {cell: [line for line in blocks[cell][1] if not line[0].startswith("XMCS")] for cell in sources}
    assert others["dac6_unary_unit"] == others["unit_half"]

    # LAYOUT, the variant sits where the track of T[31] ends
    layout, found = instances(build / "gds" / "dac6_unary.gds", "dac6_unary")
    halves = [box for cell, box in found if cell == "unit_half"]
    assert len(halves) == 1 and [cell for cell, _ in found].count("dac6_unary_unit") == 62
    labels = layout.cell("dac6_unary").shapes(layout.layer(71, 5))
    x = next(shape.text.x for shape in labels.each() if shape.is_text() and shape.text.string == "T[31]")
    assert halves[0].left < x < halves[0].right
    finger = layout.cell("dac6_unary_nfet_g5v0d10v5_w0p42_l4p27")
    fingers = {name: sum(1 for instance in layout.cell(name).each_inst() if instance.cell_index == finger.cell_index())
               for name in ("dac6_unary_unit", "unit_half", "dac6_unary_dummy")}
    assert fingers == {"dac6_unary_unit": 2, "unit_half": 1, "dac6_unary_dummy": 2}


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
    run([sys.executable, "-m", "huesteer", "check-implants", *sorted((build / "gds").glob("*.gds"))], ROOT)


def test_short_tap_implant_is_caught_by_the_implant_check(tmp_path):
    build = plant("short_tap_implant", tmp_path)
    result = subprocess.run([sys.executable, "-m", "huesteer", "check-implants", *sorted((build / "gds").glob("*.gds"))],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1, result.stdout + result.stderr
    for failure in ("dac6_unary_unit/nsd.5b: FAIL", "dac6_unary_unit/psd.5b: FAIL", "dac6_unary_remote/psd.5b: FAIL",
                    "dac6_unary/nsd.5b: FAIL", "dac6_unary/psd.5b: FAIL"):
        assert failure in result.stdout, result.stdout
    assert "dac6_unary_tree/" not in result.stdout


def check_binary(folder, build):
    return subprocess.run([sys.executable, "-m", "huesteer", "check-layout", build / "gds" / "dac6_binary.gds",
                           "--sizing", BINARY], cwd=folder, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("name, says", BINARY_FAULTS.items())
def test_binary_layout_fault_is_caught_by_the_layout_check(tmp_path, name, says):
    copy_with(name, tmp_path)
    build = tmp_path / "build"
    run([sys.executable, "-m", "huesteer", "layout", "--sizing", BINARY, "--output", build], tmp_path)
    result = check_binary(tmp_path, build)
    assert result.returncode == 1 and says in result.stdout, result.stdout + result.stderr


def test_unpatched_binary_layout_passes_the_layout_check(tmp_path):
    build = tmp_path / "build"
    run([sys.executable, "-m", "huesteer", "layout", "--sizing", BINARY, "--output", build], ROOT)
    result = check_binary(ROOT, build)
    assert result.returncode == 0, result.stdout + result.stderr
