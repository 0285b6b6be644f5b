import os
import shutil
from pathlib import Path

import pytest

from huesteer import InputError, sample_times


def run_folder(root, name, seconds):
    folder = root / name
    folder.mkdir()
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("done\n")
    start = 1_000_000.0
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


@pytest.mark.parametrize("first, second", [(3.0, 9.0), (9.0, 3.0)])
def test_longest_run_is_named_in_either_order(tmp_path, capsys, first, second):
    run_folder(tmp_path, "tt_sample_1", first)
    run_folder(tmp_path, "tt_sample_2", second)
    over = sample_times.main(tmp_path, 8.0)
    slow = "tt_sample_2" if second > first else "tt_sample_1"
    assert over == [slow]
    assert f"longest 9.0 s ({slow})" in capsys.readouterr().out


def test_just_inside_and_just_past_the_budget(tmp_path):
    run_folder(tmp_path, "inside", 7.9)
    run_folder(tmp_path, "past", 8.1)
    assert sample_times.main(tmp_path, 8.0) == ["past"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(InputError, match="no run folders"):
        sample_times.main(tmp_path / "absent", 8.0)


def test_run_without_its_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(InputError, match="missing"):
        sample_times.main(tmp_path, 8.0)


CASE = Path(__file__).parent / "cases" / "sample_run"


def signed_run(root, log=None):
    """A copy of the case run folder under root/bench, with its sign-off log replaced when log is given."""
    folder = root / "bench" / "tt_sample_1"
    shutil.copytree(CASE, folder)
    # The case keeps its log under another name, since the project's .gitignore hides *.log
    (folder / "signoff_log.txt").rename(folder / "run.log")
    if log is not None:
        (folder / "run.log").write_text(log)
    return root / "bench"


def test_lone_run_reproduces_the_signed_figures(tmp_path, capsys):
    bench = signed_run(tmp_path)
    sample_times.main(bench, 8.0, tmp_path / "work")
    assert "tt_sample_1 run again alone:" in capsys.readouterr().out
    assert (tmp_path / "work" / "tt_sample_1" / "run.sp").is_file()


def test_lone_run_that_disagrees_with_the_log_fails(tmp_path):
    bench = signed_run(tmp_path, "ratio = 7.6000000000e-01\n")
    with pytest.raises(InputError, match="the lone run gave ratio"):
        sample_times.main(bench, 8.0, tmp_path / "work")


def test_log_without_figures_fails(tmp_path):
    bench = signed_run(tmp_path, "Note: Simulation executed from .control section\n")
    with pytest.raises(InputError, match="holds no figures"):
        sample_times.main(bench, 8.0, tmp_path / "work")


def test_missing_netlist_fails(tmp_path):
    bench = signed_run(tmp_path)
    (bench / "tt_sample_1" / "cells.spice").unlink()
    with pytest.raises(InputError, match="cells.spice is missing"):
        sample_times.main(bench, 8.0, tmp_path / "work")


@pytest.mark.parametrize("alone, passes", [(0.75 * (1 + 0.9e-5), True), (0.75 * (1 + 1.1e-5), False)])
def test_same_figures_tolerance(alone, passes):
    if passes:
        sample_times.same_figures({"ratio": 0.75}, {"ratio": alone}, "case")
        sample_times.same_figures({"ratio": alone}, {"ratio": 0.75}, "case")
    else:
        for signed, lone in (({"ratio": 0.75}, {"ratio": alone}), ({"ratio": alone}, {"ratio": 0.75})):
            with pytest.raises(InputError, match="the lone run gave"):
                sample_times.same_figures(signed, lone, "case")


def test_figure_missing_from_the_lone_run_fails():
    with pytest.raises(InputError, match="printed no inl_lsb"):
        sample_times.same_figures({"dnl_lsb": 0.1, "inl_lsb": 0.2}, {"dnl_lsb": 0.1}, "case")
