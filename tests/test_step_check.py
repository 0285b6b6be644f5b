import pytest

from huesteer import InputError, step_check


def test_step_is_halved_on_the_one_tran_line():
    deck, step = step_check.halved("* t\n.control\ntran 0.1n 2100n\nmeas tran x avg y from=1n to=2n\n.endc\n", "deck")
    assert step == pytest.approx(1e-10)
    assert "tran 5e-11 2100n\n" in deck and "meas tran x avg y" in deck


@pytest.mark.parametrize("text", ["* t\nop\n", "* t\ntran 0.1n 1u\ntran 0.2n 1u\n"])
def test_deck_without_exactly_one_tran_fails(text):
    with pytest.raises(InputError, match="tran lines"):
        step_check.halved(text, "deck")


@pytest.mark.parametrize("text, value", [("0.1n", 1e-10), ("100p", 1e-10), ("2e-10", 2e-10), ("1u", 1e-6)])
def test_times(text, value):
    assert step_check.seconds(text) == pytest.approx(value)


def test_garbled_time_fails():
    with pytest.raises(InputError, match="not a time"):
        step_check.seconds("0.1x")


@pytest.mark.parametrize("signed, finer, fails", [
    (20.0, 20.99, False), (20.0, 19.01, False),   # just inside, both senses
    (20.0, 21.01, True), (20.0, 18.99, True),     # just past, both senses
])
def test_move_just_inside_and_past_the_limit(signed, finer, fails):
    rows, failures = step_check.compare({"settle_ns": signed}, {"settle_ns": finer}, names=("settle_ns",))
    assert rows[0][3] == pytest.approx(abs(finer - signed) / signed)
    assert bool(failures) == fails


def test_any_figure_past_the_limit_fails_in_either_place():
    names = ("rise_ns", "fall_ns")
    for signed, finer in (({"rise_ns": 10.0, "fall_ns": 30.0}, {"rise_ns": 12.0, "fall_ns": 30.0}),
                          ({"rise_ns": 10.0, "fall_ns": 30.0}, {"rise_ns": 10.0, "fall_ns": 36.0})):
        _, failures = step_check.compare(signed, finer, names=names)
        assert len(failures) == 1


@pytest.mark.parametrize("signed, finer", [({}, {"settle_ns": 1.0}), ({"settle_ns": 1.0}, {}),
                                           ({"settle_ns": 0.0}, {"settle_ns": 1.0})])
def test_missing_or_empty_figure_fails(signed, finer):
    with pytest.raises(InputError):
        step_check.compare(signed, finer, names=("settle_ns",))


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* t\ntran 0.1n 1u\n")
    with pytest.raises(InputError, match="cells.spice is missing"):
        step_check.check(tmp_path, tmp_path / "work")


def test_figures_named_on_the_command_line():
    assert step_check.figure_names("glitch_up_lsb_ns, glitch_down_lsb_ns") == ("glitch_up_lsb_ns", "glitch_down_lsb_ns")


@pytest.mark.parametrize("text", ["", "settle_ns,,glitch_up_lsb_ns", "settle_ns glitch_up_lsb_ns", "settle_ns;rise_ns"])
def test_garbled_figure_list_fails(text):
    with pytest.raises(InputError, match="--figures"):
        step_check.figure_names(text)


def test_largest_step_is_halved_too():
    deck, step = step_check.halved("* t\ntran 0.1n 3000n 0 1n\n", "deck")
    assert step == pytest.approx(1e-10) and "tran 5e-11 3000n 0 5e-10\n" in deck


def test_start_alone_is_kept():
    deck, _ = step_check.halved("* t\ntran 0.2n 1u 10n uic\n", "deck")
    assert "tran 1e-10 1u 10n uic\n" in deck


@pytest.mark.parametrize("line", ["tran 0.1n", "tran 0.1n 1u 0 1n 2n"])
def test_tran_line_of_the_wrong_length_fails(line):
    with pytest.raises(InputError, match="tran line"):
        step_check.halved(f"* t\n{line}\n", "deck")


def test_garbled_largest_step_fails():
    with pytest.raises(InputError, match="not a time"):
        step_check.halved("* t\ntran 0.1n 1u 0 1x\n", "deck")
