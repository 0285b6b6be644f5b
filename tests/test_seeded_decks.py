import importlib.util
import re

import pytest

from bench_cases import ROOT

spec = importlib.util.spec_from_file_location("write_benches", ROOT / "benches" / "write_benches.py")
write_benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_benches)

DECKS = [ROOT / "benches" / folder / f"{bench}.sp" for folder in ("", "dac6_binary", "dac6_segmented")
         for bench in ("supply", "ground", "compliance")]


def seeded_before_sweep(text):
    """Problems with a deck's seeding: every tree net under .nodeset, seeded from an operating point, then reset, then the sweep."""
    problems = []
    nodeset = next((line for line in text.splitlines() if line.startswith(".nodeset ")), "")
    for net in write_benches.TREE_NETS:
        if f"v({net})={{{write_benches.seed_name(net)}}}" not in nodeset:
            problems.append(f"no nodeset on {net}")
    control = text.split(".control\n", 1)[-1].splitlines()
    sweep = next((index for index, line in enumerate(control) if line.startswith("dc ")), None)
    if sweep is None:
        return problems + ["no dc sweep"]
    before = control[:sweep]
    if "op" not in before or "reset" not in before or before.index("op") > before.index("reset"):
        problems.append("no operating point and reset before the sweep")
    else:
        between = before[before.index("op"):before.index("reset")]
        for net in write_benches.TREE_NETS:
            if f"alterparam {write_benches.seed_name(net)} = $&{write_benches.seed_name(net)}" not in between:
                problems.append(f"{net} not seeded between the operating point and the reset")
    return problems


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_full_scale_decks_seed_the_tree_before_their_sweep(deck):
    assert seeded_before_sweep(deck.read_text()) == []


def test_deck_without_its_reset_is_caught():
    text = (ROOT / "benches" / "compliance.sp").read_text().replace("\nreset\n", "\n", 1)
    assert seeded_before_sweep(text) == ["no operating point and reset before the sweep"]


def test_deck_missing_one_nodeset_is_caught():
    text = (ROOT / "benches" / "ground.sp").read_text().replace(" v(xtree.vcn)={seed_vcn}", "", 1)
    assert seeded_before_sweep(text) == ["no nodeset on xtree.vcn"]


def test_deck_seeded_after_its_sweep_is_caught():
    text = (ROOT / "benches" / "dac6_binary" / "supply.sp").read_text()
    control = text.split(".control\n", 1)[1]
    moved = re.sub(r"\ndc Vdd[^\n]*\n", "\n", control, count=1).replace("\nlet seed_iref", "\ndc Vdd 3.0 3.6 0.05\nlet seed_iref", 1)
    assert seeded_before_sweep(text.split(".control\n", 1)[0] + ".control\n" + moved) == [
        "no operating point and reset before the sweep"]
