#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout/kit_rules.py   LU.b and wide-line spacing on a GDS
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
                    / "tech" / "sg13g2.lyp")

# ---------------------------------------------------------------- rules (um)
TIE_REACH = 20.0
CIRCLE_POINTS = 64

# name, layer, width above, parallel run above, space
WIDE_LINE_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.0),
]
WELL_LAYERS = ["Activ", "pSD", "NWell"]
DRAWN = ["Activ", "Metal1"]


class RuleError(RuntimeError):
    pass


# ---------------------------------------------------------------- layers
def kit_layers(path=LAYER_PROPERTIES):
    """Drawing layers of the kit's layer properties as name: (layer, datatype)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"kit layer map {path} not read: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or not name.endswith(".drawing"):
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    return layers


def load(path, names, layer_map):
    """Flattened, merged region of each named layer in the single top cell of a GDS."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not read ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    regions = {}
    for name in names:
        if name not in layer_map:
            raise RuleError(f"layer {name} is not in the kit's layer map")
        index = layout.find_layer(*layer_map[name])
        region = db.Region()
        if index is not None:
            region = db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = region.merged()
    for name in DRAWN:
        if regions[name].is_empty():
            raise RuleError(f"{path}: layer {name} holds no shapes")
    return regions, layout.dbu


# ---------------------------------------------------------------- checks
def substrate_tie_violations(activ, psd, nwell, dbu):
    """Pieces of N+ Activ outside NWell farther than TIE_REACH from a substrate tie."""
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return nplus.merged().count()
    radius = int(round(TIE_REACH / dbu))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    return (nplus - reach.merged()).merged().count()


def wide_line_violations(metal, width, run, space, dbu):
    """Spaces below space beside a line wider than width over a parallel run above run."""
    half = int(round(width / dbu)) // 2 + 1
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    # Unshielded, because the wide part lies inside its own line; each pair is
    # found from both sides when both lines are wide, so markers are merged.
    pairs = wide.separation_check(metal, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                                  int(round(run / dbu)) + 1, None, False)
    return pairs.polygons().merged().count()


def check(path, layer_map=None):
    layer_map = layer_map if layer_map is not None else kit_layers()
    names = list(dict.fromkeys(WELL_LAYERS + DRAWN + [rule[1] for rule in WIDE_LINE_RULES]))
    regions, dbu = load(path, names, layer_map)
    counts = {"LU.b": substrate_tie_violations(regions["Activ"], regions["pSD"], regions["NWell"], dbu)}
    for name, layer, width, run, space in WIDE_LINE_RULES:
        counts[name] = wide_line_violations(regions[layer], width, run, space, dbu)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        counts = check(args.gds)
    except RuleError as error:
        print(f"kit rules not checked: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name:<8} {count}")
    for name, count in counts.items():
        if count:
            print(f"{name} violated at {count} places")
    failed = sum(counts.values())
    print(f"violations {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
