import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("beta_reference_plots", ROOT / "doc" / "beta_reference_plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def waveform(currents):
    """time, VDD, time, IREF with 1 us steps and VDD rising by 0.1 V a step."""
    steps = numpy.arange(len(currents), dtype=float)
    return numpy.column_stack([steps * 1e-6, steps * 0.1, steps * 1e-6, numpy.array(currents)])


def bench_folder(tmp_path, log, currents=None):
    """A held run at tt, currents in uA."""
    folder = tmp_path / "spec" / "held" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if currents is not None:
        numpy.savetxt(folder / "held.txt", waveform([1e-6 * value for value in currents]))
    return folder


# SETTLING

def test_settled_takes_the_sample_after_the_last_one_outside_the_band():
    data = waveform([0.0, 3.0, 4.5, 4.0, 4.079, 4.0])
    assert plots.settled(data, 4.0) == pytest.approx((3e-6, 0.3))


def test_settled_counts_a_sample_just_past_the_band_as_outside():
    assert plots.settled(waveform([4.0, 4.0802, 4.0, 4.0]), 4.0)[0] == pytest.approx(2e-6)
    assert plots.settled(waveform([4.0, 3.9198, 4.0, 4.0]), 4.0)[0] == pytest.approx(2e-6)
    assert plots.settled(waveform([4.0, 4.0798, 3.9202, 4.0]), 4.0)[0] == 0.0


def test_settled_fails_where_the_current_ends_outside_the_band():
    with pytest.raises(ValueError, match="ends -50.00%"):
        plots.settled(waveform([0.0, 1.0, 2.0]), 4.0)


# OPERATING POINT AND FILES

def test_operating_point_reads_the_last_print(tmp_path):
    folder = bench_folder(tmp_path, "iref_ua = 3.0\nother = 1\niref_ua = 4.0276800000e+00\n")
    assert plots.operating_point(folder) == pytest.approx(4.02768e-6)


@pytest.mark.parametrize("log", ["end_ua = 4.0\n", "iref_ua = nan4\n", "iref_ua = -4.0\n"])
def test_operating_point_refuses_a_missing_or_garbled_print(tmp_path, log):
    with pytest.raises(SystemExit):
        plots.operating_point(bench_folder(tmp_path, log))


def test_times_fail_without_a_run(tmp_path):
    with pytest.raises(SystemExit, match="no start-up bench run"):
        plots.times(tmp_path)


def test_times_name_a_bench_left_out_of_the_run(tmp_path, capsys):
    bench_folder(tmp_path, "iref_ua = 4.0\n", [0.0] + [4.0] * 11)
    plots.times(tmp_path)
    printed = capsys.readouterr().out
    assert "held       tt" in printed and "from      1.00 us" in printed
    assert "dip        not in this run" in printed


def test_times_fail_where_a_bench_never_settles(tmp_path):
    bench_folder(tmp_path, "iref_ua = 4.0\n", [0.0] * 11 + [2.0])
    with pytest.raises(SystemExit, match="ends -50.00%"):
        plots.times(tmp_path)


def test_times_fail_on_a_garbled_waveform(tmp_path):
    folder = bench_folder(tmp_path, "iref_ua = 4.0\n")
    (folder / "held.txt").write_text("0 1 garbled\n")
    with pytest.raises(SystemExit, match="held.txt"):
        plots.read(folder, "held.txt")
