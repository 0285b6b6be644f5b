from pathlib import Path

import klayout.db as db

from huesteer.check_layout import CheckError, kit_layers, read_gds, um

SHOWN = 3              # places printed for each failing rule
ENCLOSURE_NM = 125     # n/psd.5a and 5b
OPPOSITE_NM = 130      # n/psd.7
MIN_AREA_NM2 = {"nsdm": 265_000, "psdm": 255_000}   # n/psd.10a and 10b
SHORT = {"nsdm": "nsd", "psdm": "psd"}
LAYERS = ("diff", "tap", "nsdm", "psdm")


def read_cell(path, numbers):
    """The merged shapes of each layer over the whole hierarchy of the GDS's one top cell, in nm."""
    layout, top = read_gds(path, {})
    to_nm = db.ICplxTrans(layout.dbu * 1000)
    shapes = {}
    for name in LAYERS:
        index = layout.find_layer(*numbers[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.transformed(to_nm).merged()
    if shapes["diff"].is_empty() and shapes["tap"].is_empty():
        raise CheckError(f"{path}: no diff or tap shapes, so there is nothing to judge")
    return top.name, shapes


def places(items):
    """Centres in um of the first markers, as text."""
    centres = []
    for item in items:
        box = item.bbox()
        centres.append(f"({um(box.center().x)}, {um(box.center().y)})")
    return ", ".join(centres[:SHOWN]) + (f" and {len(centres) - SHOWN} more" if len(centres) > SHOWN else "")


def off_butting(pairs, butting):
    """Markers of the edge pairs whose second edge is not wholly on a butting edge."""
    kept = []
    for pair in pairs.each():
        if (db.Edges([pair.second]) - butting).is_empty():
            continue
        kept.append(pair)
    return kept


def judge_shapes(shapes):
    """Name, text and markers of each n/psd rule that signoff's deck leaves out, with no markers where it passes."""
    diff, tap = shapes["diff"], shapes["tap"]
    difftap = (diff + tap).merged()
    butting = diff.edges() & tap.edges()
    results = []

    # ENCLOSURE, BUTTING EDGES EXEMPT
    for implant, opposite in (("nsdm", "psdm"), ("psdm", "nsdm")):
        short = SHORT[implant]
        for rule, layer, text in (("5a", diff, "diffusion"), ("5b", tap, "tap")):
            inside = layer.overlapping(shapes[implant])
            pairs = shapes[implant].enclosing_check(inside, ENCLOSURE_NM, False, db.Metrics.Euclidian)
            markers = off_butting(pairs, butting) + list((inside - shapes[implant]).each())
            results.append((f"{short}.{rule}", f"enclosure of {text} by {implant} under {ENCLOSURE_NM / 1000} um, "
                            "butting edges aside", markers))

        # SPACING TO DIFF OR TAP OF THE OTHER IMPLANT
        other = difftap & shapes[opposite]
        pairs = shapes[implant].separation_check(other, OPPOSITE_NM, False, db.Metrics.Euclidian)
        results.append((f"{short}.7", f"{implant} closer than {OPPOSITE_NM / 1000} um to diffusion or tap of "
                        f"{opposite}, butting edges aside", off_butting(pairs, butting)))

    # ONE IMPLANT OVER EVERY DIFF AND TAP
    both = difftap & shapes["nsdm"] & shapes["psdm"]
    results.append(("n/psd.8", "diffusion or tap under both nsdm and psdm", list(both.each())))
    bare = difftap - shapes["nsdm"] - shapes["psdm"]
    results.append(("n/psd.9", "diffusion or tap under neither nsdm nor psdm", list(bare.each())))

    # AREA
    for implant, rule in (("nsdm", "nsd.10a"), ("psdm", "psd.10b")):
        small = [polygon for polygon in shapes[implant].each() if polygon.area() < MIN_AREA_NM2[implant]]
        results.append((rule, f"{implant} area under {MIN_AREA_NM2[implant] / 1e6} um2", small))
    return results


def judge(path, numbers=None):
    """Prints the rules of one GDS and returns the names of those that failed."""
    numbers = numbers or kit_layers()
    name, shapes = read_cell(path, numbers)
    results = judge_shapes(shapes)
    failed = [rule for rule, _, markers in results if markers]
    print(f"huesteer check-implants: {path} ({name})")
    for rule, text, markers in results:
        if markers:
            print(f"  {name}/{rule}: FAIL, {len(markers)} of {text} at {places(markers)}")
    print(f"  {len(results) - len(failed)} of {len(results)} rules pass: "
          f"{', '.join(rule for rule, _, markers in results if not markers) or 'none'}")
    return [f"{name}/{rule}" for rule in failed]


def main(paths):
    """True when every rule passes on every GDS; a GDS that can't be judged fails."""
    if not paths:
        print("huesteer check-implants: FAIL, no GDS named")
        return False
    failed = []
    for path in paths:
        try:
            failed += judge(Path(path))
        except CheckError as error:
            print(f"huesteer check-implants: FAIL, {error}")
            failed.append(str(path))
    print(f"huesteer check-implants: {'FAIL (' + ', '.join(failed) + ')' if failed else 'PASS'} "
          f"on {len(paths)} GDS files")
    return not failed
