import re
import subprocess
import time
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import tomli_w

from huesteer import InputError, array, block as block_input, cli, design, grouping as grouping_input, layout, mismatch
from huesteer import size, tree
from huesteer.models import Models
from huesteer.spice import Device

ROOT = Path(__file__).parent.parent
RESULTS = ROOT / "build" / "sizes" / "sizes.toml"
ARCHITECTURES = ("unary", "binary", "segmented")
SIZES = [(bits, architecture) for bits in range(3, 9) for architecture in ARCHITECTURES]
REFUSAL = r"no N up to 32 .* within 3.5% at every corner \(the {units} units and 32 remote copies alone give"


def design_table(bits, architecture):
    """The proof block's input at another size, N left to the sizer, a segmented block with bits // 2 segment bits."""
    table = tomllib.loads((ROOT / "designs" / "dac6_unary.toml").read_text())
    table.pop("remote_copies", None)
    table.update(name=f"dac{bits}_{architecture}", architecture=architecture, bits=bits)
    if architecture == "segmented":
        table["unary_bits"] = bits // 2
    return table


def size_case(bits, architecture, folder, models):
    """Sizing file of one size from the equations and the tree's matching pick alone.

    No ngspice runs here, so the VBC diode keeps the equations' guess and the tree is not sized: neither is
    confirmed as `huesteer size` would confirm it."""
    source = folder / "design.toml"
    source.write_text(tomli_w.dumps(design_table(bits, architecture)))
    found = design.load(source)
    plan = size.size_equations(found, models)
    built, _ = tree.choose_matching(found, plan.devices, models, found.remote_copies)
    plan.copies = built.counts.copies
    plan.notes.append("sized from the equations and the matching pick only: the VBC diode length is the equations' "
                      "guess and the bias tree is not sized, neither confirmed by ngspice")
    sizing = folder / "sizing.toml"
    sizing.write_text(tomli_w.dumps(size.sizing_table(plan, source)))
    return plan, sizing


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """Every size from the equations, and the devices of all of them drawn in one Magic run."""
    start, commit = time.monotonic(), described()
    models = Models.load()
    cases = {}
    for bits, architecture in SIZES:
        folder = tmp_path_factory.mktemp(f"dac{bits}_{architecture}")
        try:
            cases[bits, architecture] = size_case(bits, architecture, folder, models)
        except InputError as error:
            cases[bits, architecture] = error
    distinct = set()
    for case in cases.values():
        if not isinstance(case, InputError):
            distinct |= set(layout.read_sizing(case[1]).values())
    files = layout.draw_devices(dict(enumerate(sorted(distinct, key=lambda found: found.name))),
                                tmp_path_factory.mktemp("devices"))
    results = {}
    yield cases, files, results
    write_results(results, time.monotonic() - start, commit)


def described():
    """The checkout's commit, marked -dirty when it has changes."""
    try:
        return subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                              text=True, timeout=30).stdout.strip() or "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def write_results(results, seconds, commit):
    """Figures of every case for doc/sizes.py, with the commit they were drawn from."""
    rows = [results[case] for case in SIZES if case in results]
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(tomli_w.dumps({"run": {"command": "build/venv/bin/python -m pytest tests/test_sizes.py",
                                              "commit": commit, "cases": len(rows),
                                              "seconds": round(seconds, 1)},
                                      "case": rows}))


def drawn_grid(path, name):
    """Size of the block and the places of its units and dummies, read back from the GDS, the ring of dummies at -1."""
    source = db.Layout()
    source.read(str(path))
    top = source.cell(name)
    placed = [instance for instance in top.each_inst()
              if instance.cell.name in (f"{name}_unit", f"{name}_dummy")]
    xs = sorted({instance.bbox().left for instance in placed})
    ys = sorted({instance.bbox().bottom for instance in placed})
    units, dummies = set(), set()
    for instance in placed:
        place = (ys.index(instance.bbox().bottom) - 1, xs.index(instance.bbox().left) - 1)
        (units if instance.cell.name == f"{name}_unit" else dummies).add(place)
    return (top.bbox().width(), top.bbox().height()), len(ys), len(xs), units, dummies


@pytest.mark.parametrize("bits, architecture", SIZES)
def test_size_draws_and_passes_the_layout_check(sized, tmp_path, capsys, bits, architecture):
    cases, files, results = sized
    case = cases[bits, architecture]
    if isinstance(case, InputError):
        grouping = grouping_input.build(architecture, bits, design_table(bits, architecture).get("unary_bits"))
        results[bits, architecture] = {"bits": bits, "architecture": architecture, "unary_bits": grouping.unary_bits,
                                       "rows": grouping.rows, "columns": grouping.columns, "units": grouping.units,
                                       "spare": len(grouping.spare), "refused": str(case)}
        raise case
    plan, sizing = case
    name = plan.design.name
    grouping = plan.design.grouping
    assert grouping_input.check(grouping) == []
    assert len(grouping.places()) == 2 ** bits - 1
    assert (grouping.rows, grouping.columns) == grouping_input.grid(bits)

    sizes = layout.read_sizing(sizing)
    devices = {role: layout.Device(found, files[found], f"{name}_{found.name}") for role, found in sizes.items()}
    block = block_input.read(sizing)
    assert block.grouping == grouping and block.copies == plan.copies
    path, (width, height) = array.write(devices, block, tmp_path)

    drawn, rows, columns, units, dummies = drawn_grid(path, name)
    assert drawn == (width, height)
    assert (rows, columns) == (grouping.rows + 2, grouping.columns + 2)
    assert units == set(grouping.places())
    assert set(grouping.spare) <= dummies and len(units) + len(dummies) == rows * columns

    capsys.readouterr()
    assert cli.main(["check-layout", str(path), "--sizing", str(sizing)]) == 0
    out = capsys.readouterr().out
    assert "huesteer check-layout: PASS" in out, out
    assert f"{2 ** bits - 1} units from their" in out
    assert f"{plan.devices['cs'].fingers * plan.copies} M_cs fingers on IBN" in out
    assert cli.main(["check-implants", str(path)]) == 0

    cs, prediction = plan.devices["cs"], plan.prediction
    results[bits, architecture] = {
        "bits": bits, "architecture": architecture, "unary_bits": grouping.unary_bits,
        "rows": grouping.rows, "columns": grouping.columns, "units": grouping.units, "spare": len(grouping.spare),
        "width_um": width / 1000, "height_um": height / 1000, "copies": plan.copies,
        "cs_fingers": cs.fingers, "cs_w": cs.w, "cs_l": cs.l, "corner": prediction["corner"],
        "unit_sigma": prediction["unit_sigma"], "dnl_lsb": prediction["dnl_lsb"], "inl_lsb": prediction["inl_lsb"],
        "target_sigma": prediction["target_sigma"], "binding": prediction["binding"],
        "target_corner": prediction["target_corner"]}


@pytest.mark.parametrize("bits, architecture, binding", [
    (3, "unary", size.FULL_SCALE_ROW), (4, "binary", size.FULL_SCALE_ROW), (6, "binary", "dnl")])
def test_unit_target_names_the_row_that_binds(sized, bits, architecture, binding):
    plan, _ = sized[0][bits, architecture]
    assert plan.prediction["binding"] == binding
    assert plan.prediction["unit_sigma"] <= plan.prediction["target_sigma"]
    assert any("full-scale spread sets the unit target" in note for note in plan.notes) == (
        binding == size.FULL_SCALE_ROW)


@pytest.mark.parametrize("bits", [3, 4])
def test_m_cs_one_step_under_the_full_scale_target_is_refused_by_the_matching_pick(sized, bits):
    plan, _ = sized[0][bits, "unary"]
    models = Models.load()
    limits = tree.full_scale_limits(plan.design, models)
    length = size.length_for_vov(models, "tt", size.W_CS_MIN, plan.design.lsb_current, plan.vov_cs)
    start = Device("nfet", size.W_CS_MIN, size.snap_up(length))
    grown, _ = size.matched(models, plan.design, start, size.unit_targets(plan.design, limits))
    narrower = round(grown.w - size.GRID, 2)
    under = Device("nfet", narrower, size.snap(narrower * start.l / start.w))
    assert mismatch.unit_sigma(models, "ss_cold", under.w, under.l, 1e-6) > limits["ss_cold"]
    with pytest.raises(InputError, match=REFUSAL.format(units=2 ** bits - 1)):
        tree.choose_matching(plan.design, dict(plan.devices, cs=under), models)
    built, _ = tree.choose_matching(plan.design, dict(plan.devices, cs=grown), models)
    assert built.counts.copies == 32


def test_full_sizings_take_the_same_design_inputs():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sizes_doc", ROOT / "doc" / "sizes.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    for bits, architecture in SIZES:
        assert tomllib.loads(script.design_text(bits, architecture)) == design_table(bits, architecture)
