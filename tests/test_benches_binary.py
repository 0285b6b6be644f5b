import pytest

from bench_cases import BINARY, CarryCases, pwl_points


class TestDac6Binary(CarryCases):
    block = BINARY

    @pytest.mark.parametrize("case, currents", [
        ("one unit of bit 5 at half", [1, 2, 4, 8, 16, 31.5]),
        ("bit 0 at 1.5 units", [1.5, 2, 4, 8, 16, 32]),
        ("every bit off by its own amount", [1.01, 1.98, 4.05, 7.9, 16.2, 31.7]),
        ("bit 4 high and bit 5 low", [1, 2, 4, 8, 16.3, 31.6]),
    ])
    def test_linearity_measurement_against_hand_figures(self, case, currents, tmp_path):
        self.linearity_against_hand_figures(case, currents, tmp_path)


# SETTLING AND THE MAJOR CARRY

def test_carry_edges_share_their_times():
    deck = (BINARY.folder / "settling.sp").read_text()
    low, high = dict(pwl_points(deck, "Vlow")), dict(pwl_points(deck, "Vhigh"))
    for start, end in (("2400n", "2400.2n"), ("2700n", "2700.2n")):
        assert (low[start], low[end]) == tuple(reversed((high[start], high[end])))
    assert {value for value in low.values()} == {"0", "{vdd}"}
    xdac = [line for line in deck.splitlines() if line.startswith("Xdac")][0].split()
    assert xdac[1:7] == ["low"] * 5 + ["high"]

