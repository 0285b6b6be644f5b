import copy
import tomllib
from pathlib import Path

import pytest

from huesteer import InputError, design

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def proof_table():
    return tomllib.loads((ROOT / "designs" / "dac6_unary.toml").read_text())


def test_proof_block_loads():
    block = design.load(ROOT / "designs" / "dac6_unary.toml")
    assert block.units == 63
    assert block.lsb_current == pytest.approx(1e-6)
    assert (block.compliance_min, block.compliance_max) == (0.8, 2.5)


def test_missing_file_fails():
    with pytest.raises(InputError, match="can't read"):
        design.load(CASES / "no_such_design.toml")


def test_garbled_file_fails():
    with pytest.raises(InputError, match="not valid TOML"):
        design.load(CASES / "design_garbled.toml")


def test_unknown_key_fails():
    with pytest.raises(InputError, match="unknown key kit"):
        design.load(CASES / "design_unknown_key.toml")


def test_supply_over_rating_fails():
    with pytest.raises(InputError, match=r"max = 5.5 is above the device rating = 5.0"):
        design.load(CASES / "design_over_rating.toml")


def test_supply_at_rating_passes():
    table = proof_table()
    table["supply"]["max"] = design.DEVICE_RATING_V
    assert design.parse(table).supply_max == design.DEVICE_RATING_V


@pytest.mark.parametrize("section, key, value, message", [
    ("compliance", "max", 3.01, r"max = 3.01 is above supply.min = 3.0"),
    ("supply", "nominal", 3.61, r"nominal = 3.61 is above supply.max = 3.6"),
    ("supply", "nominal", 2.99, r"nominal = 2.99 is below supply.min = 3.0"),
    ("compliance", "min", 2.6, "must be below max"),
    ("supply", "min", 3.7, "must be below max"),
    (None, "bits", 6.5, "not a whole number"),
    (None, "bits", 9, "bits = 9 is above the largest built size = 8"),
    (None, "bits", 2, "bits = 2 is below the smallest built size = 3"),
    (None, "iref", 4.5e-6, "iref = 4.5e-06 A is not a whole number of lsb_current"),
    (None, "iref", 17e-6, "needs 17 input units, more than 16"),
    (None, "lsb_current", -1e-6, "below"),
    (None, "lsb_current", "1u", "not a number"),
    (None, "sites", 0, "below 1"),
    (None, "name", "dac 6", "plain identifier"),
])
def test_bad_values_fail(section, key, value, message):
    table = copy.deepcopy(proof_table())
    (table[section] if section else table)[key] = value
    with pytest.raises(InputError, match=message):
        design.parse(table)


def test_compliance_up_to_supply_min_passes():
    table = proof_table()
    table["compliance"]["max"] = table["supply"]["min"]
    assert design.parse(table).compliance_max == 3.0


def test_missing_section_fails():
    table = proof_table()
    del table["compliance"]
    with pytest.raises(InputError, match=r"\[compliance\] table is missing"):
        design.parse(table)


@pytest.mark.parametrize("copies, message", [
    (3, "remote_copies = 3 is odd"), (0, "remote_copies = 0 is below 2"), (66, "remote_copies = 66 is above 64"),
    (2.0, "remote_copies = 2.0 is not a whole number"),
])
def test_bad_remote_copies_fail(copies, message):
    table = proof_table()
    table["remote_copies"] = copies
    with pytest.raises(InputError, match=message):
        design.parse(table)


@pytest.mark.parametrize("copies", [2, 20, 64])
def test_remote_copies_even_pass(copies):
    table = proof_table()
    table["remote_copies"] = copies
    assert design.parse(table).remote_copies == copies


def test_remote_copies_left_to_the_sizer():
    table = proof_table()
    table.pop("remote_copies", None)
    assert design.parse(table).remote_copies is None


def test_iref_of_sixteen_units_passes():
    table = proof_table()
    table["iref"] = 16e-6
    assert design.parse(table).iref == pytest.approx(16e-6)


@pytest.mark.parametrize("name, message", [
    ("design_bits_nine.toml", "bits = 9 is above the largest built size = 8"),
    ("design_over_supply.toml", r"max = 3.8 is above supply.min = 3.0"),
])
def test_refused_cases_fail(name, message):
    with pytest.raises(InputError, match=message):
        design.load(CASES / name)


# ARCHITECTURE
def test_binary_block_loads():
    block = design.load(ROOT / "designs" / "dac6_binary.toml")
    assert block.architecture == "binary" and block.grouping.inputs == tuple(f"B[{bit}]" for bit in range(6))
    assert block.cells["unit"] == "dac6_binary_unit" and block.cells["tree"] == "dac6_binary_tree"


def test_segmented_block_loads():
    block = design.load(ROOT / "designs" / "dac6_segmented.toml")
    assert block.architecture == "segmented" and block.unary_bits == 3 and block.remote_copies == 26
    assert block.grouping.inputs == tuple(f"T[{j}]" for j in range(7)) + tuple(f"B[{k}]" for k in range(3))
    assert block.cells["array"] == "dac6_segmented" and block.cells["remote"] == "dac6_segmented_remote"


def test_unknown_architecture_fails():
    table = proof_table()
    table["architecture"] = "ladder"
    with pytest.raises(InputError, match="architecture = 'ladder' is none of unary, binary, segmented"):
        design.parse(table)


def test_unary_bits_outside_a_segmented_block_fails():
    table = proof_table()
    table["unary_bits"] = 3
    with pytest.raises(InputError, match="unary_bits is for a segmented block, this one is unary"):
        design.parse(table)


@pytest.mark.parametrize("bits", [3, 8])
@pytest.mark.parametrize("architecture", ["unary", "binary", "segmented"])
def test_every_architecture_takes_the_end_sizes(architecture, bits):
    table = dict(proof_table(), architecture=architecture, bits=bits)
    if architecture == "segmented":
        table["unary_bits"] = bits - 1
    found = design.parse(table)
    assert found.units == 2 ** bits - 1 and found.grouping.bits == bits


@pytest.mark.parametrize("architecture", ["unary", "binary", "segmented"])
def test_every_architecture_refuses_sizes_past_the_ends(architecture):
    table = dict(proof_table(), architecture=architecture)
    if architecture == "segmented":
        table["unary_bits"] = 1
    for value, message in ((2, "below the smallest built size = 3"), (9, "above the largest built size = 8")):
        with pytest.raises(InputError, match=rf"bits = {value} is {message}"):
            design.parse(dict(table, bits=value))


@pytest.mark.parametrize("bits", [3, 6, 8])
@pytest.mark.parametrize("unary_bits, message", [("bits", "above bits - 1 = {high}"), (0, "below 1")])
def test_segmented_unary_bits_must_fit(bits, unary_bits, message):
    value = bits if unary_bits == "bits" else unary_bits
    table = dict(proof_table(), architecture="segmented", bits=bits, unary_bits=value)
    with pytest.raises(InputError, match=rf"unary_bits = {value} is " + message.format(high=bits - 1)):
        design.parse(table)


@pytest.mark.parametrize("bits", [3, 6, 8])
def test_segmented_unary_bits_at_the_ends_pass(bits):
    for value in (1, bits - 1):
        found = design.parse(dict(proof_table(), architecture="segmented", bits=bits, unary_bits=value))
        assert found.grouping.segments == 2 ** value - 1


def test_segmented_without_unary_bits_fails():
    table = dict(proof_table(), architecture="segmented")
    with pytest.raises(InputError, match="unary_bits is missing"):
        design.parse(table)
