from pathlib import Path

import klayout.db as db
import pytest

from huesteer import check_implants, cli
from huesteer.layout import LAYERS

CASES = Path(__file__).resolve().parent / "cases"


def write(path, shapes, tops=1):
    """A GDS of boxes in nm, given as (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, *box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))
    for index in range(1, tops):
        layout.create_cell(f"other{index}")
    layout.write(str(path))
    return path


def garbled(path):
    path.write_bytes((CASES / "check_layout_garbled_gds.txt").read_bytes())
    return path


def failed(tmp_path, shapes):
    return check_implants.judge(write(tmp_path / "case.gds", shapes))


# ENCLOSURE

@pytest.mark.parametrize("layer, implant, rule", [("diff", "nsdm", "nsd.5a"), ("diff", "psdm", "psd.5a"),
                                                  ("tap", "nsdm", "nsd.5b"), ("tap", "psdm", "psd.5b")])
@pytest.mark.parametrize("side", range(4))
def test_enclosure_limit(tmp_path, layer, implant, rule, side):
    box = [0, 0, 1000, 500]
    implant_box = [-125, -125, 1125, 625]
    assert failed(tmp_path, [(layer, *box), (implant, *implant_box)]) == []
    implant_box[side] += 5 if side < 2 else -5
    assert failed(tmp_path, [(layer, *box), (implant, *implant_box)]) == [f"case/{rule}"]


@pytest.mark.parametrize("implant, rule", [("nsdm", "nsd.5b"), ("psdm", "psd.5b")])
def test_implant_flush_with_the_end_of_a_tap(tmp_path, implant, rule):
    assert failed(tmp_path, [("tap", 0, 0, 3000, 430), (implant, 0, -125, 3125, 555)]) == [f"case/{rule}"]


def test_diffusion_past_its_implant(tmp_path):
    assert failed(tmp_path, [("diff", 0, 0, 1000, 500), ("nsdm", -125, -125, 800, 625)]) == ["case/nsd.5a",
                                                                                           "case/n/psd.9"]


def test_butting_edge_needs_no_enclosure(tmp_path):
    shapes = [("diff", 0, 0, 1000, 500), ("tap", 1000, 0, 1300, 500),
              ("nsdm", -125, -125, 1000, 625), ("psdm", 1000, -125, 1425, 625)]
    assert failed(tmp_path, shapes) == []
    shapes[2] = ("nsdm", -120, -125, 1000, 625)
    assert failed(tmp_path, shapes) == ["case/nsd.5a"]
    shapes[2] = ("nsdm", -125, -125, 1000, 625)
    shapes[3] = ("psdm", 1000, -125, 1420, 625)
    assert failed(tmp_path, shapes) == ["case/psd.5b"]


def test_implant_off_a_butting_edge(tmp_path):
    tap = [("diff", 0, 0, 1000, 500), ("tap", 1000, 0, 1300, 500), ("psdm", 1000, -125, 1425, 625)]
    assert failed(tmp_path, tap + [("nsdm", -125, -125, 1005, 625)]) == ["case/nsd.5b", "case/n/psd.8"]
    assert failed(tmp_path, tap + [("nsdm", -125, -125, 995, 625)]) == ["case/nsd.5a", "case/psd.7", "case/n/psd.9"]


# SPACING TO THE OTHER IMPLANT'S DIFFUSION

@pytest.mark.parametrize("implant, opposite, rule", [("nsdm", "psdm", "nsd.7"), ("psdm", "nsdm", "psd.7")])
def test_opposite_spacing_limit(tmp_path, implant, opposite, rule):
    island = [(opposite, -125, -125, 1125, 625), ("diff", 0, 0, 1000, 500)]
    assert failed(tmp_path, island + [(implant, 1130, -125, 2000, 625)]) == []
    assert failed(tmp_path, island + [(implant, 1125, -125, 2000, 625)]) == [f"case/{rule}"]


# ONE IMPLANT

def test_both_implants(tmp_path):
    shapes = [("diff", 0, 0, 1000, 500), ("nsdm", -125, -125, 1125, 625), ("psdm", -125, -125, 1125, 625)]
    assert failed(tmp_path, shapes) == ["case/n/psd.8"]


def test_no_implant(tmp_path):
    shapes = [("tap", 0, 0, 1000, 500), ("nsdm", 2000, 0, 3000, 1000)]
    assert failed(tmp_path, shapes) == ["case/n/psd.9"]


# AREA

@pytest.mark.parametrize("implant, rule, side", [("nsdm", "nsd.10a", 515), ("psdm", "psd.10b", 505)])
def test_area_limit(tmp_path, implant, rule, side):
    diff = ("diff", 10_000, 0, 11_000, 500), ("nsdm" if implant == "psdm" else "psdm", 9_000, -1000, 12_000, 1500)
    assert failed(tmp_path, [*diff, (implant, 0, 0, side, side)]) == []
    assert failed(tmp_path, [*diff, (implant, 0, 0, side - 5, side)]) == [f"case/{rule}"]


# INPUTS

@pytest.mark.parametrize("make, says", [
    (lambda path: path, "GDS not found"),
    (lambda path: garbled(path), "can't read"),
    (lambda path: write(path, [("diff", 0, 0, 1000, 500), ("nsdm", -125, -125, 1125, 625)], tops=2),
     "expected one top cell, found 2"),
    (lambda path: write(path, [("nsdm", 0, 0, 1000, 1000)]), "no diff or tap shapes"),
])
def test_input_that_cannot_be_judged_fails(tmp_path, capsys, make, says):
    path = make(tmp_path / "case.gds")
    assert not check_implants.main([path])
    out = capsys.readouterr().out
    assert says in out and out.strip().splitlines()[-1].startswith("huesteer check-implants: FAIL"), out


def test_no_gds_named_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["check-implants"])
    assert stop.value.code == 1
    assert "no GDS named" in capsys.readouterr().out


def test_one_failing_file_fails_the_run(tmp_path, capsys):
    good = write(tmp_path / "good.gds", [("diff", 0, 0, 1000, 500), ("nsdm", -125, -125, 1125, 625)])
    bad = write(tmp_path / "bad.gds", [("diff", 0, 0, 1000, 500), ("nsdm", -120, -125, 1125, 625)])
    for paths in ([good, bad], [bad, good]):
        assert not check_implants.main(paths)
        assert capsys.readouterr().out.strip().splitlines()[-1] == \
            "huesteer check-implants: FAIL (case/nsd.5a) on 2 GDS files"
    assert check_implants.main([good, good])
