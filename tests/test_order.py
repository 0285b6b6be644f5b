import tomllib
from pathlib import Path

import pytest

from huesteer import InputError
from huesteer.order import check_order, mirror, switching_order

CASES = Path(__file__).parent / "cases"


def test_proof_order_keeps_every_odd_centroid():
    order = switching_order()
    assert order[0] == (3, 4)
    assert check_order(order) == []


def test_pairs_are_point_symmetric():
    order = switching_order()
    for first, second in zip(order[1::2], order[2::2]):
        assert mirror(first) == second


def test_pairs_alternate_inside_and_outside():
    order = switching_order()
    distance = [(row - 3) ** 2 + (column - 4) ** 2 for row, column in order[1::2]]
    assert distance[0] == min(distance) and distance[1] == max(distance)
    assert distance[2] < distance[3]


def test_wrong_order_fails():
    places = [tuple(place) for place in tomllib.loads((CASES / "order_swapped.toml").read_text())["places"]]
    failures = check_order(places)
    assert failures and failures[0].startswith("code 3:")


def test_missing_and_repeated_units_fail():
    order = switching_order()
    assert "62 places for 63 units, missing [(6, 3)]" in check_order(order[:-1])[0]
    assert "63 places for 63 units, missing [(6, 3)]" in check_order(order[:-1] + [order[0]])[0]


def test_even_grid_is_refused():
    with pytest.raises(InputError, match="no centre unit"):
        switching_order(rows=6)
