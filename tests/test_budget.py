import shutil
from pathlib import Path

import pytest

from huesteer import InputError, budget, spice
from bench_cases import UNARY

CASES = Path(__file__).parent / "cases"


def log_text(counts, start=40, notes=None):
    """An ngspice log of the linearity deck whose codes took the given Newton iterations."""
    notes = notes or {}
    lines = ["Note: Compatibility modes selected: hs a", "", f"Total iterations = {start}"]
    total = start
    for code, count in enumerate(counts):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
        lines += notes.get(code, [])
        total += count
        lines.append(f"Total iterations = {total}")
    lines += ["dnl_lsb = 1.0e-10", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def run_folder(root, name, text):
    folder = root / "spec" / "linearity" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* linearity\n")
    (folder / "run.log").write_text(text)
    return folder


def counts_with(worst_code, worst, typical=14):
    counts = [typical] * budget.CODES
    counts[worst_code] = worst
    return counts


# STAND-IN RUN
def test_stand_in_deck_prints_a_count_for_every_code(tmp_path):
    spice.run(UNARY.linearity_deck([1.0] * 63), tmp_path / "run", name="run")
    counts, fallbacks = budget.code_iterations(tmp_path / "run" / "run.out")
    assert len(counts) == budget.CODES
    assert all(1 <= count <= budget.ITERATION_LIMIT for count in counts)
    assert fallbacks == []


# TRIMMED SIGN-OFF RUN
def real_run(root, extra=0, code=None):
    """The case run folder under root, with extra iterations added to one code when given."""
    folder = root / "spec" / "linearity" / "ss_cold_sample_1"
    shutil.copytree(CASES / "budget_run", folder)
    text = (folder / "run_log.txt").read_text()
    if code is not None:
        seen, lines = -1, []
        for line in text.splitlines():
            if line.startswith("Total iterations = "):
                seen += 1
                if seen > code:
                    line = f"Total iterations = {int(line.split()[-1]) + extra}"
            lines.append(line)
        text = "\n".join(lines) + "\n"
    # The case keeps its log under another name, since the project's .gitignore hides *.log
    (folder / "run_log.txt").unlink()
    (folder / "run.log").write_text(text)
    return folder


def test_sign_off_run_holds_the_limit(tmp_path, capsys):
    real_run(tmp_path)
    assert budget.main(tmp_path) is True
    assert "worst code 16 Newton iterations (ss_cold_sample_1, code 2)" in capsys.readouterr().out


def test_sign_off_run_with_a_code_just_past_the_limit_fails(tmp_path, capsys):
    counts, _ = budget.code_iterations(CASES / "budget_run" / "run_log.txt")
    real_run(tmp_path, extra=26 - counts[40], code=40)
    assert budget.main(tmp_path) is False
    assert "ss_cold_sample_1 code 40 took 26 Newton iterations" in capsys.readouterr().out


def test_sign_off_run_cut_short_fails(tmp_path):
    folder = real_run(tmp_path)
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text(text[:text.index("Total iterations = 459")])
    with pytest.raises(InputError, match="iteration counts, not 65"):
        budget.main(tmp_path)


# LIMIT
@pytest.mark.parametrize("worst, passes", [(25, True), (26, False)])
def test_just_inside_and_just_past_the_limit(tmp_path, capsys, worst, passes):
    run_folder(tmp_path, "tt_sample_1", log_text(counts_with(40, worst)))
    assert budget.main(tmp_path) is passes
    output = capsys.readouterr().out
    assert f"worst code {worst} Newton iterations (tt_sample_1, code 40)" in output
    assert ("FAIL" in output) is not passes


@pytest.mark.parametrize("first, second", [(16, 26), (26, 16)])
def test_worst_run_is_picked_in_either_order(tmp_path, first, second):
    run_folder(tmp_path, "ff_hot_sample_1", log_text(counts_with(3, first)))
    run_folder(tmp_path, "ff_hot_sample_2", log_text(counts_with(60, second)))
    (iterations, run, code), _, runs = budget.worst_code(tmp_path / "spec" / "linearity")
    assert runs == 2 and iterations == 26
    assert (run, code) == (("ff_hot_sample_2", 60) if second > first else ("ff_hot_sample_1", 3))


@pytest.mark.parametrize("first, second", [(13, 17), (17, 13)])
def test_worst_code_is_picked_in_either_order(tmp_path, first, second):
    counts = [14] * budget.CODES
    counts[10], counts[50] = first, second
    run_folder(tmp_path, "tt", log_text(counts))
    (iterations, _, code), _, _ = budget.worst_code(tmp_path / "spec" / "linearity")
    assert (iterations, code) == ((17, 50) if second > first else (17, 10))


def test_gmin_fallback_fails_within_the_limit(tmp_path, capsys):
    notes = {7: ["Warning: dcsweep: Newton iteration failed", "Note: Starting dynamic gmin stepping",
                 "Note: Dynamic gmin stepping completed"]}
    run_folder(tmp_path, "ss_cold_sample_4", log_text([14] * budget.CODES, notes=notes))
    assert budget.main(tmp_path) is False
    assert "ss_cold_sample_4 code 7" in capsys.readouterr().out


def test_gmin_stepping_of_the_seed_point_is_not_a_code(tmp_path):
    text = "Note: Starting dynamic gmin stepping\n" + log_text([14] * budget.CODES)
    run_folder(tmp_path, "tt", text)
    assert budget.main(tmp_path) is True


# RUN COUNT
def test_run_count_takes_every_deck_below_the_folder(tmp_path, capsys):
    run_folder(tmp_path, "tt", log_text([14] * budget.CODES))
    for corner in ("tt", "ss_cold", "ff_hot"):
        (tmp_path / "spec" / "supply" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "supply" / corner / "run.sp").write_text("* supply\n")
    assert budget.ngspice_runs(tmp_path) == 4
    budget.main(tmp_path)
    assert "4 ngspice runs" in capsys.readouterr().out


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "linearity").mkdir(parents=True)
    with pytest.raises(InputError, match="holds no ngspice run"):
        budget.main(tmp_path)


# MISSING OR GARBLED INPUT
def test_missing_folder_fails(tmp_path):
    with pytest.raises(InputError, match="no sign-off run folder"):
        budget.main(tmp_path / "absent")


def test_missing_bench_folder_fails(tmp_path):
    (tmp_path / "spec" / "supply" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "supply" / "tt" / "run.sp").write_text("* supply\n")
    with pytest.raises(InputError, match="no run folders"):
        budget.main(tmp_path)


def test_run_without_its_log_fails(tmp_path):
    folder = run_folder(tmp_path, "tt", log_text([14] * budget.CODES))
    (folder / "run.log").unlink()
    with pytest.raises(InputError, match="can't read the log"):
        budget.main(tmp_path)


def test_truncated_log_fails(tmp_path):
    text = log_text([14] * budget.CODES)
    run_folder(tmp_path, "tt", text[:len(text) // 2])
    with pytest.raises(InputError, match="iteration counts, not 65"):
        budget.main(tmp_path)


def test_log_of_the_old_sweep_fails(tmp_path):
    run_folder(tmp_path, "tt", "No. of Data Rows : 64\ndnl_lsb = 1.0e-10\n")
    with pytest.raises(InputError, match="0 iteration counts"):
        budget.main(tmp_path)


def test_garbled_count_fails(tmp_path):
    text = log_text([14] * budget.CODES).replace("Total iterations = 194", "Total iterations = 19x4")
    run_folder(tmp_path, "tt", text)
    with pytest.raises(InputError, match="is not an iteration count"):
        budget.main(tmp_path)


def test_count_that_does_not_grow_fails(tmp_path):
    run_folder(tmp_path, "tt", log_text(counts_with(20, 0)))
    with pytest.raises(InputError, match="does not grow"):
        budget.main(tmp_path)
