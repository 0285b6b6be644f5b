import copy
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from huesteer import InputError, check_implants, design, schematic, size, spice, tree, tree_layout
from huesteer.models import Models
from huesteer.spice import Device

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SIZED = CASES / "tree_sizing.toml"
PROOF = CASES / "proof_sizing.toml"     # the proof block as built, whose currents the benches hold
BENCH = ROOT / "benches" / "tree.sp"
RAMP = ROOT / "benches" / "tree_ramp.sp"


@pytest.fixture(scope="module")
def models():
    return Models.load()


@pytest.fixture(scope="module")
def loaded():
    return tree.load_from_sizing(SIZED)


@pytest.fixture(scope="module")
def proof_loaded():
    return tree.load_from_sizing(PROOF)


def sized_tree(path=SIZED):
    """A tree as the sizer wrote it into a case, with its confirmed figures."""
    found = tree.tree_from_sizing(path)
    sites, counts, _ = tree.read_tree(path)
    stored = tomllib.loads(path.read_text())["tree"]["margin"]
    assert (sites, counts) == (1, found.counts)
    return found, stored


# PROOF BLOCK, SECOND SIMULATION ON THE SCHEMATIC NETLIST

def deck(title, corner, includes, body, vdd=None):
    lines = [f"* {title}", spice.header(corner, vdd=vdd)] + [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tree_second")
    schematic.write(PROOF, folder / "xschem", folder / "netlist", cells=("dac6_unary_remote",))
    netlists = [folder / "netlist" / "dac6_unary_tree.spice", folder / "netlist" / "dac6_unary_remote.spice"]
    flawed = [CASES / "tree_flawed_startup.spice", folder / "netlist" / "dac6_unary_remote.spice"]
    found, _ = sized_tree(PROOF)
    corners = spice.corners()

    # Every device's margin is printed after the bench's first operating point at ss_cold.
    outer = {"IREF": "iref", "IBN": "ibn", "IBC": "ibc", "VDD": "vdd", "VSSB": "0"}
    margins, names = tree.margin_lines(found, "xtree", outer)
    bench = BENCH.read_text()
    with_margins = bench.replace("\nop\n", "\nop\n" + "\n".join(margins) + "\n", 1)
    assert with_margins != bench
    jobs = [(deck("tree bench", corners[name], netlists, with_margins if name == "ss_cold" else bench),
             folder / name, "bench") for name in tree.CHECK_CORNERS]
    jobs += [(deck("tree ramp", corners["ss_cold"], netlists, RAMP.read_text()), folder / "ramp", "ramp"),
             (deck("flawed tree ramp", corners["ss_cold"], flawed, RAMP.read_text()), folder / "flawed_ramp", "ramp"),
             (deck("flawed tree bench", corners["ss_cold"], flawed, bench), folder / "flawed", "bench")]
    values = spice.run_many(jobs)
    return dict(zip(list(tree.CHECK_CORNERS) + ["ramp", "flawed_ramp", "flawed"], values)), names, folder


def test_tree_netlist_matches_the_cell(second):
    _, _, folder = second
    text = (folder / "netlist" / "dac6_unary_tree.spice").read_text()
    ports, elements = schematic.subcircuits(text)["dac6_unary_tree"]
    found, _ = sized_tree(PROOF)
    assert ports == ("IREF", "IBN", "IBC", "VDD", "VSSB")
    assert len(elements) == len(found.parts()) == 66   # 42 with two remote copies, and 24 more PMOS for the other 24
    assert all(element[-1] == "m=1" for element in elements)


def test_supply_change_under_limit_at_every_corner(second):
    values, _, _ = second
    found, stored = sized_tree(PROOF)
    for name in tree.CHECK_CORNERS:
        ibn, ibc = spice.require(values[name], ["ibn_supply_pct", "ibc_supply_pct"], name)
        assert 0 <= ibn < tree.SUPPLY_CHANGE_MAX_PCT, name
        assert 0 <= ibc < tree.SUPPLY_CHANGE_MAX_PCT, name
        sizer = stored[f"{name}_3v0"]["supply_change_pct"]
        assert ibn == pytest.approx(sizer["ibn1"], rel=0.02), name
        assert ibc == pytest.approx(sizer["ibc1"], rel=0.02), name


def test_currents_match_the_sizer(second):
    values, _, _ = second
    found, stored = sized_tree(PROOF)
    for name, label in (("ss_cold", "ss_cold_3v0"), ("ff_hot", "ff_hot_3v6")):
        ibn, ibc = spice.require(values[name], ["ibn_ua", "ibc_ua"], name)
        assert ibn * 1e-6 == pytest.approx(stored[label]["ibn1"], rel=1e-3), name
        assert ibc * 1e-6 == pytest.approx(stored[label]["ibc1"], rel=1e-3), name
        assert ibn * 1e-6 == pytest.approx(found.ibn, rel=tree.CURRENT_ERROR_MAX_PCT / 100), name


def test_every_device_saturated_at_ss_cold_lowest_supply(second):
    values, names, _ = second
    found, stored = sized_tree(PROOF)
    assert spice.corners()["ss_cold"].vdd == found.design.supply_min
    margins = dict(zip(names, spice.require(values["ss_cold"], names, "ss_cold")))
    saturation = {name: value for name, value in margins.items() if name.startswith("sat_")}
    assert len(saturation) == len(found.parts())
    assert min(saturation.values()) >= tree.SAT_MIN, min(saturation, key=saturation.get)
    groups = {}
    for part in found.parts():
        value = saturation[f"sat_{part.name.lower()}"]
        groups[part.group] = min(value, groups.get(part.group, value))
    for group, value in groups.items():
        assert value == pytest.approx(stored["ss_cold_3v0"][group], abs=0.002), group


def test_supply_bound_against_simulation(second, proof_loaded, models):
    # The bound for the IBC branch leaves its cascode SAT_MIN above its edge with the bottom device at the
    # middle of its window, so at supply.min the simulated margin should be supply.min - bound + SAT_MIN,
    # plus whatever the bottom device sits below the window's middle.
    values, names, _ = second
    proof, devices, load = proof_loaded
    needs = tree.size_equations(proof, devices, load, models).bounds
    need = next(value for value, corner, what in needs if corner == "ss_cold" and "into IBC" in what)
    margin, bottom = spice.require(values["ss_cold"], ["sat_mpcc1", "sat_mpc1"], "ss_cold")
    middle = sum(tree.BOTTOM_WINDOW) / 2
    assert margin == pytest.approx(proof.supply_min - need + tree.SAT_MIN + middle - bottom, abs=0.03)


def test_supply_current_against_hand_sum(second):
    # main leg 8 uA into four PMOS diode units, VCN feed 2 x 1 uA, VCP feed 1 uA, IBN 26 uA, IBC 2 uA
    values, _, _ = second
    found, stored = sized_tree(PROOF)
    assert found.supply_hand() == pytest.approx(39e-6)
    supply, hand, error = spice.require(values["tt"], ["supply_ua", "hand_ua", "supply_error_pct"], "tt")
    assert hand == pytest.approx(found.supply_hand() * 1e6)
    assert supply == pytest.approx(hand, rel=0.05)
    assert error == pytest.approx(100 * (supply / hand - 1), abs=1e-3)
    assert stored["tt_3v0"]["supply"] == pytest.approx(found.supply_hand(), rel=0.05)


def test_ramp_starts_the_tree(second):
    values, _, _ = second
    ibn, ibc, error = spice.require(values["ramp"], ["ramp_ibn_ua", "ramp_ibc_ua", "ramp_error_pct"], "ramp")
    assert ibn == pytest.approx(26.0, rel=0.02)
    assert ibc == pytest.approx(2.0, rel=0.02)
    assert error == pytest.approx(100 * max(abs(ibn / 26 - 1), abs(ibc / 2 - 1)), abs=1e-3)
    assert error < 2.0


def test_ramp_catches_a_tree_that_can_stay_off(second):
    # The flawed tree has the right operating point, so only the ramp tells them apart
    values, _, _ = second
    (dc,) = spice.require(values["flawed"], ["ibn_ua"], "flawed")
    assert dc == pytest.approx(2.0, rel=0.02)
    ibn, error = spice.require(values["flawed_ramp"], ["ramp_ibn_ua", "ramp_error_pct"], "flawed ramp")
    assert ibn < 1.0
    assert error > 50.0


# FOUR SITES

def test_four_sites_sized(tmp_path, loaded, models):
    proof, devices, load = loaded
    found = tree.size_tree(replace(proof, sites=4), devices, load, models, tmp_path)
    assert found.ports() == ["IREF", "IBN1", "IBC1", "IBN2", "IBC2", "IBN3", "IBC3", "IBN4", "IBC4", "VDD", "VSSB"]
    assert len(found.parts()) == 42 + 3 * 4
    assert found.supply_hand() == pytest.approx(27e-6)
    assert len(found.margins) == 6
    for key, result in found.margins.items():
        assert min(result["margin"].values()) >= tree.SAT_MIN, key
        for site in range(1, 5):
            for name in (f"ibn{site}", f"ibc{site}"):
                assert result[name] == pytest.approx(2e-6, rel=0.02), (key, name)
        assert result["supply"] == pytest.approx(found.supply_hand(), rel=0.05), key
        if key[2]:
            assert max(result["supply_change_pct"].values()) < tree.SUPPLY_CHANGE_MAX_PCT, key
    table = tree.sizing_table(found)
    assert table["sites"] == 4 and table["ports"].split()[1:3] == ["IBN1", "IBC1"]


# SUPPLY BOUND

def with_supply(proof, supply_min):
    table = {"name": proof.name, "bits": proof.bits, "lsb_current": proof.lsb_current, "iref": proof.iref,
             "sites": proof.sites,
             "supply": {"nominal": max(proof.supply_nominal, supply_min), "min": supply_min, "max": proof.supply_max},
             "compliance": {"min": proof.compliance_min, "max": min(proof.compliance_max, supply_min)}}
    return design.parse(table)


def bound(loaded, models):
    proof, devices, load = loaded
    return tree.worst_need(tree.size_equations(proof, devices, load, models).bounds)


def test_supply_just_past_the_tree_fails(loaded, models):
    proof, devices, load = loaded
    need, corner, _ = bound(loaded, models)
    supply_min = round(need - 0.005, 3)
    with pytest.raises(InputError, match=rf"supply.min = {supply_min} V can't hold the PMOS branch into IBC .* "
                                         rf"at {corner}: the tree needs supply.min >= {need:.3f} V"):
        tree.size_equations(with_supply(proof, supply_min), devices, load, models)


def test_supply_just_inside_the_tree_passes(loaded, models):
    proof, devices, load = loaded
    need, _, _ = bound(loaded, models)
    found = tree.size_equations(with_supply(proof, round(need + 0.005, 3)), devices, load, models)
    assert tree.worst_need(found.bounds)[0] == pytest.approx(need)


def test_heavy_load_refused_and_nothing_written(tmp_path, monkeypatch):
    # A remote bias whose VBC sits at 2.75 V leaves the PMOS branches no room under 3.0 V
    stored = tomllib.loads(SIZED.read_text())["margin"]

    def confirm(plan, workdir):
        plan.margins = copy.deepcopy(stored)
        for margin in plan.margins.values():
            margin["vbc"] = 2.75
        return []

    monkeypatch.setattr(size, "scan_bias_diode", lambda plan, workdir: None)
    monkeypatch.setattr(size, "confirm", confirm)
    with pytest.raises(InputError, match=r"supply.min = 3.0 V can't hold the PMOS branch into IBC \(VBC 2.750 V.*"
                                         r"needs supply.min >= 3\.\d{3} V"):
        size.main(ROOT / "designs" / "dac6_unary.toml", tmp_path / "out")
    assert not (tmp_path / "out" / "sizing.toml").exists()


def test_iref_off_the_unit_fails(loaded, models):
    proof, devices, load = loaded
    with pytest.raises(InputError, match=r"iref = 4.5e-06 A is not a whole number"):
        tree.size_equations(replace(proof, iref=4.5e-6), devices, load, models)


@pytest.mark.parametrize("change, message", [
    (lambda load: load.pop("ss_cold"), "no VBN and VBC of the remote bias at ss_cold"),
    (lambda load: load["tt"].update(vbc="1.5"), r"vbc of the remote bias at tt is '1.5'"),
    (lambda load: load["ff_hot"].update(vbn=float("nan")), "vbn of the remote bias at ff_hot is nan"),
])
def test_unusable_load_fails(loaded, models, change, message):
    proof, devices, load = loaded
    load = copy.deepcopy(load)
    change(load)
    with pytest.raises(InputError, match=message):
        tree.size_equations(proof, devices, load, models)


def test_worst_need_in_both_orders():
    low, high = (2.1, "tt", "a"), (2.4, "ff_hot", "b")
    assert tree.worst_need([low, high]) == high
    assert tree.worst_need([high, low]) == high


# JUDGEMENT

def judged_tree(loaded, **changes):
    found = tree.tree_from_sizing(SIZED)
    for corner in tree.CHECK_CORNERS:
        for vdd, sweep in ((3.0, True), (3.6, False)):
            result = {"devices": {}, "margin": {}, "ibn1": 2e-6, "ibc1": 2e-6}
            for part in found.parts():
                result["devices"][f"sat_{part.name.lower()}"] = 0.2
                result["margin"][part.group] = 0.2
            if sweep:
                result["supply_change_pct"] = {"ibn1": 0.05, "ibc1": 0.05}
            found.margins[(corner, vdd, sweep, f"{corner}_{tree.supply_label(vdd)}")] = result
    target = found.margins[("ss_cold", 3.0, True, "ss_cold_3v0")]
    for key, value in changes.items():
        if key.startswith("sat_"):
            target["devices"][key] = value
        elif key.endswith("_change"):
            target["supply_change_pct"][key.removesuffix("_change")] = value
        else:
            target[key] = value
    return tree.judge(found)


@pytest.mark.parametrize("changes, message", [
    ({"sat_mpcc1": 0.0495}, "ss_cold_3v0: MPCC1 is .* mV above its saturation edge"),
    ({"sat_mni3": 0.0495}, "ss_cold_3v0: MNI3 is .* mV above its saturation edge"),
    ({"ibn1": 2.0404e-6}, r"ibn1 is 2.0404 uA, \+2.02%"),
    ({"ibc1": 1.9596e-6}, r"ibc1 is 1.9596 uA, -2.02%"),
    ({"ibn1_change": 0.2501}, r"ss_cold: ibn1 moves 0.250% over 3.0 V to 3.6 V"),
    ({"ibc1_change": 0.2501}, r"ss_cold: ibc1 moves"),
])
def test_judge_fails_just_past_each_bound(loaded, changes, message):
    failures = judged_tree(loaded, **changes)
    assert len(failures) == 1, failures
    assert re.search(message, failures[0])


@pytest.mark.parametrize("changes", [
    {"sat_mpcc1": 0.0505}, {"sat_mni3": 0.0505}, {"ibn1": 2.0398e-6}, {"ibc1": 1.9602e-6},
    {"ibn1_change": 0.2499}, {"ibc1_change": 0.2499},
])
def test_judge_passes_just_inside_each_bound(loaded, changes):
    assert judged_tree(loaded, **changes) == []


# MEASUREMENT READING

def confirm_values(found, suffix="_lo", **changes):
    values = {}
    for part in found.parts():
        values[f"sat_{part.name.lower()}{suffix}"] = 0.3
        values[f"vov_{part.name.lower()}{suffix}"] = 0.2
    for key in ("supply", "vcn", "vcp", "vgp", "viref", "ibn1", "ibc1"):
        values[key + suffix] = 1.0
    for name in ("ibn1", "ibc1"):
        values.update({f"{name}_max": 2.001e-6, f"{name}_min": 2.0e-6, f"{name}_at": 2.0005e-6})
    values.update(changes)
    return values


@pytest.mark.parametrize("first, second", [(0.12, 0.21), (0.21, 0.12)])
def test_group_margin_is_the_least_in_both_orders(first, second):
    found, _ = sized_tree()
    result = tree.read_confirm(found, confirm_values(found, sat_mni1_lo=first, sat_mni2_lo=second), "case", "_lo", True)
    assert result["margin"]["n_bottom"] == 0.12
    assert result["supply_change_pct"]["ibn1"] == pytest.approx(100 * 0.001e-6 / 2.0005e-6)


def test_missing_value_fails():
    found, _ = sized_tree()
    values = confirm_values(found)
    del values["sat_mpdc_lo"]
    with pytest.raises(spice.SpiceError, match="printed no value for sat_mpdc_lo"):
        tree.read_confirm(found, values, "case", "_lo", True)


def test_garbled_value_fails():
    found, _ = sized_tree()
    with pytest.raises(spice.SpiceError, match="non-finite value for vcn_lo"):
        tree.read_confirm(found, confirm_values(found, vcn_lo=float("nan")), "case", "_lo", True)


def test_branch_off_fails():
    found, _ = sized_tree()
    with pytest.raises(InputError, match="ibc1 at the corner supply is 0 A, so the branch is off"):
        tree.read_confirm(found, confirm_values(found, ibc1_at=0.0), "case", "_lo", True)


# DIODE CHOICE

@pytest.mark.parametrize("reverse", [False, True])
def test_choice_keeps_the_mirror_in_its_window(reverse):
    inside = ("inside", [0.18, 0.22], [0.3])
    outside = ("outside", [0.08, 0.2], [0.3])
    assert tree.choose([outside, inside][::-1 if reverse else 1]) == "inside"


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_prefers_the_middle(reverse):
    middle = ("middle", [0.19, 0.21], [0.3])
    edge = ("edge", [0.11, 0.29], [0.3])
    assert tree.choose([edge, middle][::-1 if reverse else 1]) == "middle"


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_refuses_a_starved_cascode(reverse):
    starved = ("starved", [0.2, 0.2], [0.049])
    fed = ("fed", [0.1, 0.3], [0.051])
    assert tree.choose([starved, fed][::-1 if reverse else 1]) == "fed"


@pytest.mark.parametrize("values, miss", [
    ([0.0995, 0.2], pytest.approx(0.0005)), ([0.2, 0.3005], pytest.approx(0.0005)),
    ([0.1005, 0.2995], 0.0), ([0.35, 0.05], pytest.approx(0.05)), ([0.05, 0.35], pytest.approx(0.05)),
])
def test_window_miss(values, miss):
    assert tree.window_miss(values) == miss


def test_scan_deck_saves_exactly_what_its_lets_read():
    found, _ = sized_tree(PROOF)
    single = replace(found, design=replace(found.design, sites=1))
    candidates = [(Device("nfet", tree.W_MIN, length), Device("pfet", tree.W_MIN, length)) for length in (2.0, 4.0)]
    text = tree.scan_deck(single, spice.corners()["tt"], candidates)
    lets = [line for line in text.splitlines() if line.startswith("let ")]
    read = {vector for line in lets for vector in re.findall(r"v\([^)]*\)|@[^ ]*\]", line)}
    saved = {line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".save ")}
    assert len(lets) == 2 * sum(part.group in ("n_bottom", "p_bottom", "n_cascode", "p_cascode")
                                for part in single.parts())
    assert read and saved == read


# SIZING FILE

@pytest.mark.parametrize("case, message", [
    ("tree_absent.toml", "sizing file not found"),
    ("tree_garbled.toml", "not valid TOML"),
    ("tree_missing_diode.toml", r"\[tree.device.pd\] is missing"),
    ("tree_wrong_kind.toml", r"\[tree.device.p\]: kind = 'nfet', the tree needs 'pfet'"),
    ("tree_off_grid.toml", r"l = 6.775 um is off the 10 nm grid"),
    ("tree_no_sites.toml", "sites = 0 is not a whole number from 1 to 64"),
])
def test_unusable_tree_section_fails(case, message):
    with pytest.raises(InputError, match=message):
        tree.read_tree(CASES / case)


def test_sizing_without_tree_draws_nothing(tmp_path):
    assert tree.read_tree(CASES / "sizing_provisional.toml") is None
    assert tree_layout.build(CASES / "sizing_provisional.toml", tmp_path) is None
    assert not (tmp_path / "gds").exists()


def test_load_without_a_corner_fails():
    with pytest.raises(InputError, match="lacks 'ss_cold'"):
        tree.load_from_sizing(CASES / "tree_load_missing.toml")


def test_interleave_spreads_the_leg():
    assert tree.interleave(["I"] * 4 + ["L"] * 2) == ["I", "L", "I", "I", "L", "I"]


# LAYOUT

FOUR = "IREF IBN1 IBC1 IBN2 IBC2 IBN3 IBC3 IBN4 IBC4 VDD VSSB"
DRAWINGS = {  # sizing: ports, (NMOS, PMOS) devices, (NMOS, PMOS) rows
    "tree_sizing.toml": ("IREF IBN IBC VDD VSSB", (27, 15), (4, 3)),
    "tree_four_sites.toml": (FOUR, (15, 21), (2, 4)),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    found = {}
    for case in DRAWINGS:
        output = tmp_path_factory.mktemp("tree_layout")
        source = db.Layout()
        source.read(str(tree_layout.build(CASES / case, output)))
        found[case] = source
    return found


def region(source, layer, datatype):
    index = source.find_layer(layer, datatype)
    return db.Region(source.top_cells()[0].begin_shapes_rec(index)).merged() if index is not None else db.Region()


@pytest.mark.parametrize("case", sorted(DRAWINGS))
def test_tree_passes_the_implant_rules(drawn, case, tmp_path):
    path = tmp_path / "tree.gds"
    drawn[case].write(str(path))
    assert check_implants.judge(path) == []


@pytest.mark.parametrize("case", sorted(DRAWINGS))
def test_tree_ports_labelled_on_metal(drawn, case):
    source = drawn[case]
    top = source.top_cells()[0]
    assert top.name == "dac6_unary_tree" and len(source.top_cells()) == 1
    found = {}
    for text_layer, metal_layer in (((68, 5), (68, 20)), ((69, 5), (69, 20)), ((70, 5), (70, 20))):
        text_index = source.find_layer(*text_layer)
        if text_index is None:
            continue
        metal = region(source, *metal_layer)
        for shape in top.shapes(text_index).each():
            point = shape.text.trans.disp
            found[shape.text.string] = not (metal & db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1,
                                                                      point.y + 1))).is_empty()
    assert sorted(found) == sorted(DRAWINGS[case][0].split())
    assert all(found.values()), found


@pytest.mark.parametrize("case", sorted(DRAWINGS))
def test_guard_rings_enclose_their_devices(drawn, case):
    # Each ring is one polygon with a hole for every row, the rows being split by tap strips
    source = drawn[case]
    _, counts, rows = DRAWINGS[case]
    tap, diff = region(source, 65, 44), region(source, 65, 20)
    psdm, nsdm, nwell = region(source, 94, 20), region(source, 93, 44), region(source, 64, 20)
    rings = {"nmos": (tap & psdm).merged(), "pmos": (tap & nsdm).merged()}
    devices = {"nmos": (diff & nsdm) - nwell, "pmos": diff & psdm & nwell}
    for index, kind in enumerate(("nmos", "pmos")):
        polygons = list(rings[kind].each())
        assert len(polygons) == 1 and polygons[0].holes() == rows[index], kind
        assert len(list(devices[kind].each())) == counts[index], kind
        assert (devices[kind] - rings[kind].holes()).is_empty(), kind
    assert (rings["pmos"] - nwell).is_empty()
    assert (rings["nmos"] & nwell).is_empty()


def test_load_matches_the_remote_bias_netlist(tmp_path):
    # The tree's own load is the remote bias as drawn, finger for finger
    found, _ = sized_tree()
    schematic.write(SIZED, tmp_path / "xschem", tmp_path / "netlist", cells=("dac6_unary_remote",))
    drawn = schematic.subcircuits((tmp_path / "netlist" / "dac6_unary_remote.spice").read_text())["dac6_unary_remote"][1]
    own = schematic.subcircuits("\n".join(tree.load_subckt(found)))["dac6_unary_remote"][1]

    def device(line):
        return (line[0].upper(),) + tuple(line[1:5]) + tuple(sorted(token for token in line[6:] if token[0] in "WL"))

    assert sorted(map(device, own)) == sorted(map(device, drawn))
    assert sum(1 for line in own if line[0].startswith("XMCS")) == 4


# UNIT COUNTS

@pytest.mark.parametrize("copies, message", [(3, "must be an even number"), (0, "must be an even number"),
                                             (True, "must be an even number")])
def test_odd_ibn_fails(loaded, copies, message):
    proof, _, _ = loaded
    with pytest.raises(InputError, match=message):
        tree.pmos_units(proof, copies)


def test_ibn_in_pmos_units(loaded):
    proof, _, _ = loaded
    assert [tree.pmos_units(proof, copies) for copies in (2, 4, 20)] == [1, 2, 10]


def test_parts_follow_the_counts():
    counts = {"input": 4, "main": 6, "diode": 3, "ibn": 5, "ibc": 1}
    found = tree.parts(1, counts)
    names = [part.name for part in found]
    assert names.count("MPM_1") == 1 and "MPM" not in names and "MPM_3" in names and "MPM_4" not in names
    assert [name for name in names if name.startswith("MPN1_")] == [f"MPN1_{k}" for k in range(1, 6)]
    assert [name for name in names if name.startswith("MPNC1_")] == [f"MPNC1_{k}" for k in range(1, 6)]
    assert "MPC1" in names and "MPCC1" in names
    assert sum(1 for part in found if part.name.startswith("MNL") and part.row == "n_bottom") == 6
    drains = {part.name: part.drain for part in found}
    assert {drains[f"MPNC1_{k}"] for k in range(1, 6)} == {"IBN"}
    assert {drains[f"MPN1_{k}"] for k in range(1, 6)} == {"ybn1"}


def test_tree_of_the_sizing_carries_its_copies():
    found = tree.tree_from_sizing(SIZED)
    stored = tomllib.loads(SIZED.read_text())["tree"]
    assert found.copies == stored["copies"] and found.counts["diode"] == stored["split"]["diode"]
    assert found.ibn == pytest.approx(found.copies * 1e-6)


def test_sizing_with_unmatched_copies_fails(tmp_path):
    text = SIZED.read_text().replace('ports = "IREF IBN IBC VDD VSSB"\ncopies = 2\n',
                                     'ports = "IREF IBN IBC VDD VSSB"\ncopies = 4\n', 1)
    assert text != SIZED.read_text()
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(InputError, match="copies = 4 does not match 1 PMOS units"):
        tree.tree_from_sizing(path)


def test_spread_written_for_the_built_tree_and_the_pick():
    stored = tomllib.loads(SIZED.read_text())["tree"]["spread"]
    assert stored["built"]["copies"] == 2 and stored["pick"]["copies"] >= 2
    for name in ("built", "pick"):
        for corner in tree.CHECK_CORNERS:
            entry = stored[name][corner]
            terms = entry["terms_pct"]
            total = (terms["nmos_split"] ** 2 + terms["pmos_mirror"] ** 2 + terms["remote_copies"] ** 2) ** 0.5
            assert entry["sigma_pct"] == pytest.approx(total, rel=1e-3)
            assert entry["spread_pct"] == pytest.approx(abs(entry["mean_pct"]) + 3 * entry["sigma_pct"], rel=1e-3)
    assert max(stored["pick"][corner]["spread_pct"] for corner in tree.CHECK_CORNERS) <= 4.0


# FINGERS IN THE SPREAD

def test_parallel_fingers_count_their_whole_area():
    merged = tree.parallel(Device("nfet", 0.42, 4.27, fingers=2))
    assert (merged.w, merged.l, merged.fingers) == (0.84, 4.27, 1)
    assert tree.parallel(Device("pfet", 2.0, 1.0)) == Device("pfet", 2.0, 1.0)


def test_matching_takes_m_cs_as_its_fingers_together(proof_loaded, models):
    # Each finger alone would count sqrt(2) too much mismatch for the remote copies
    design, devices, _ = proof_loaded
    assert devices["cs"].fingers == 2
    built, free = tree.choose_matching(design, devices, models)
    assert built.cs == free.cs == Device("nfet", round(2 * devices["cs"].w, 2), devices["cs"].l)
