import os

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
