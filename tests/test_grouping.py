import pytest

from huesteer import InputError, grouping, order


def centroid(group):
    return (sum(row for row, _ in group) / len(group), sum(column for _, column in group) / len(group))


@pytest.fixture(scope="module")
def binary():
    return grouping.build("binary", 6)


# GRIDS
@pytest.mark.parametrize("bits, rows, columns", [(3, 3, 3), (4, 3, 5), (5, 5, 7), (6, 7, 9), (7, 11, 13), (8, 15, 17)])
def test_grid_is_the_most_nearly_square_odd_grid(bits, rows, columns):
    assert grouping.grid(bits) == (rows, columns)


def test_unary_grouping_is_the_switching_order():
    found = grouping.build("unary", 6)
    assert [group[0] for group in found.groups] == order.switching_order()
    assert found.unit_code == 32 and found.spare == ()


# BINARY
def test_binary_groups_carry_their_weights(binary):
    assert [len(group) for group in binary.groups] == [1, 2, 4, 8, 16, 32]
    assert binary.groups[0] == ((3, 4),) and binary.unit_code == 1


def test_every_binary_group_is_centred(binary):
    for group in binary.groups:
        assert centroid(group) == pytest.approx((3, 4))


def test_binary_codes_by_hand(binary):
    codes = binary.codes()
    assert codes.shape == (64, 6)
    assert list(codes[0]) == [0] * 6 and list(codes[63]) == [1] * 6
    assert list(codes[31]) == [1, 1, 1, 1, 1, 0] and list(codes[32]) == [0, 0, 0, 0, 0, 1]
    assert list(codes @ [1, 2, 4, 8, 16, 32]) == list(range(64))


def test_quadratic_gradient_is_spread(binary):
    # runs of the unary order, dealt out by weight, leave the worst code 33.3 pitch^2 off
    runs = [group[0] for group in grouping.build("unary", 6).groups]
    naive = grouping.Grouping("binary", 6, 0, 7, 9, binary.inputs,
                              tuple(tuple(runs[2 ** bit - 1:2 ** (bit + 1) - 1]) for bit in range(6)), ())
    assert grouping.check(naive) == []
    assert grouping.quadratic_error(naive) == pytest.approx(33.333, abs=0.01)
    assert grouping.quadratic_error(binary) == pytest.approx(12.0, abs=0.01)


def test_segmented_weights():
    found = grouping.build("segmented", 6, 3)
    assert found.inputs == tuple(f"T[{index}]" for index in range(7)) + ("B[0]", "B[1]", "B[2]")
    assert [len(group) for group in found.groups] == [8] * 7 + [1, 2, 4]
    assert list(found.codes()[9]) == [1, 0, 0, 0, 0, 0, 0, 1, 0, 0]


@pytest.mark.parametrize("bits", range(3, 9))
@pytest.mark.parametrize("architecture", ["unary", "binary", "segmented"])
def test_every_size_passes_its_check(architecture, bits):
    found = grouping.build(architecture, bits, bits // 2 if architecture == "segmented" else None)
    assert grouping.check(found) == []
    assert len(found.places()) == 2 ** bits - 1
    assert len(found.places()) + len(found.spare) == found.rows * found.columns


# FAULTS OF A GROUPING
def replace_group(found, index, group):
    groups = list(found.groups)
    groups[index] = tuple(group)
    return grouping.Grouping(found.architecture, found.bits, found.unary_bits, found.rows, found.columns,
                             found.inputs, tuple(groups), found.spare)


def test_a_moved_unit_leaves_its_place_empty(binary):
    # B[1]'s second unit moved onto the place of one of B[5]'s, which then holds it twice
    moved = replace_group(binary, 1, [binary.groups[1][0], binary.groups[5][0]])
    failures = grouping.check(moved)
    assert failures and f"missing [{binary.groups[1][1]}]" in failures[0]


def test_a_group_one_unit_short_fails(binary):
    short = replace_group(binary, 5, binary.groups[5][:-1])
    assert "holds 62 places for the 9 by 7 grid" in grouping.check(short)[0]


def test_units_swapped_between_groups_fail(binary):
    first, second = binary.groups[1], binary.groups[2]
    swapped = replace_group(replace_group(binary, 1, [second[0], first[1]]), 2, [first[0]] + list(second[1:]))
    failures = grouping.check(swapped)
    assert any(failure.startswith("B[1]: group centroid") for failure in failures)
    assert any(failure.startswith("B[2]: group centroid") for failure in failures)


def test_swap_inside_a_group_changes_nothing(binary):
    group = list(binary.groups[5])
    group[0], group[1] = group[1], group[0]
    assert grouping.check(replace_group(binary, 5, group)) == []


# SIZING FILE
def test_table_reads_back(binary):
    assert grouping.read(grouping.table(binary), "here") == binary


@pytest.mark.parametrize("change, message", [
    ({"architecture": "ladder"}, "architecture = 'ladder'"),
    ({"rows": 6}, "odd whole rows and columns"),
    ({"groups": "none"}, "groups must be a list"),
    ({"inputs": ["T[0]"] * 6}, "not the pins of a binary block"),
])
def test_garbled_array_fails(binary, change, message):
    with pytest.raises(InputError, match=message):
        grouping.read(dict(grouping.table(binary), **change), "here")


def test_missing_array_fails():
    with pytest.raises(InputError, match="no \\[array\\] table"):
        grouping.read(None, "here")


@pytest.mark.parametrize("architecture, bits, unary_bits, message", [
    ("binary", 9, None, "bits = 9 is outside the built sizes 3 to 8"),
    ("binary", 2, None, "bits = 2 is outside"),
    ("segmented", 6, 6, "unary_bits = 6 does not fit"),
    ("segmented", 6, 0, "unary_bits = 0 does not fit"),
])
def test_sizes_outside_the_range_fail(architecture, bits, unary_bits, message):
    with pytest.raises(InputError, match=message):
        grouping.build(architecture, bits, unary_bits)
