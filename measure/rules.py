#!/usr/bin/env python3
# ------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-line spacing
# ------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from measure.kit import KLAYOUT_TECH, kit_path
from measure.waveform import MeasureError

KIT_DECKS = KLAYOUT_TECH + "/drc/rule_decks"

# a circle of this many sides, vertices on the circle, so distances read high
CIRCLE_SIDES = 64
RESOLUTION_UM = 0.005

# how far past each limit a neighbour is still looked for
REACH_UM = {"e": 1.0, "f": 2.0, "bR": 10.0}


# ------------------------------------------------------------------
# Kit data
# ------------------------------------------------------------------
def kit_folder(pdk_root=None):
    return kit_path(KIT_DECKS, pdk_root, kind="folder")


def kit_layers(folder):
    """Layer and datatype of each name that the kit's DRC defines."""
    path = Path(folder) / "layers_def.drc"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = re.findall(r"(?m)^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", path.read_text())
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype in found}
    wanted = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw",
              "cont_drw", "metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw",
              "topmetal2_drw", "ind_drw")
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise MeasureError(f"{path}: no layer for {', '.join(missing)}")
    return layers


def kit_rules(folder):
    path = Path(folder) / "sg13g2_tech_default.json"
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"{path}: no rule values ({error})") from None
    wanted = ("LU_b", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr", "Mn_e", "Mn_e_w",
              "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr", "TM2_bR", "TM2_bR_w", "TM2_bR_cr")
    try:
        return {name: float(rules[name]) for name in wanted}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: rule {error} missing or not a number") from None


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
class Drawing:
    def __init__(self, path, cell=None):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such layout")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise MeasureError(f"{path}: unreadable ({error})") from None

        if cell:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise MeasureError(f"{path}: no cell {cell}")
        else:
            tops = list(self.layout.top_cells())
            if len(tops) != 1:
                raise MeasureError(f"{path}: {len(tops)} top cells, name one")
            self.top = tops[0]
        if self.top.bbox().empty():
            raise MeasureError(f"{path}: cell {self.top.name} is empty")
        self.dbu = self.layout.dbu

    def region(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, um):
        return int(round(um / self.dbu))


def row(item, value, limit, verdict, note=""):
    return {"item": item, "value_um": value, "limit_um": limit, "verdict": verdict, "note": note}


# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------
def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])


def latchup(drawing, layers, rules):
    """Largest distance from N+ active outside a well to a tied substrate tap."""
    names = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw",
             "cont_drw", "metal1_drw")
    get = {name: drawing.region(layers[name]) for name in names}
    limit = rules["LU_b"]

    # well and implant derivations as in the kit's deck
    chip = db.Region(drawing.top.bbox())
    digisub_gap = get["digisub_drw"] - get["digisub_drw"].sized(-1)
    pwell = chip - get["pwell_block"] - get["nwell_drw"] - digisub_gap
    nplus = (get["activ_drw"] - (get["psd_drw"] + get["nsd_block"])) & pwell
    taps = get["activ_drw"] & get["psd_drw"] & pwell
    ties = taps.interacting(get["cont_drw"] & get["metal1_drw"])

    if nplus.is_empty():
        return row("LU.b", None, limit, "none", "no N+ active outside a well")
    if ties.is_empty():
        return row("LU.b", None, limit, "fail", "no substrate tie")

    def uncovered(distance):
        return nplus - ties.minkowski_sum(circle(distance)).merged()

    low, high = 0, drawing.units(1.0)
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
    step = drawing.units(RESOLUTION_UM)
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    distance = high * drawing.dbu
    note = ""
    farthest = uncovered(low) if low > 0 else nplus
    if not farthest.is_empty():
        centre = farthest.bbox().center()
        note = f"farthest N+ near ({centre.x * drawing.dbu:.2f}, {centre.y * drawing.dbu:.2f}) um"
    return row("LU.b", round(distance, 3), limit, "pass" if distance <= limit else "fail", note)


# ------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------
def space_checks(rules):
    """(item, layer name, width, run, space) for each wide-line rule."""
    checks = []
    for kind in ("e", "f"):
        checks.append((f"M1.{kind}", "metal1_drw", rules[f"M1_{kind}_w"], rules[f"M1_{kind}_cr"],
                       rules[f"M1_{kind}"]))
        for number in range(2, 6):
            checks.append((f"M{number}.{kind}", f"metal{number}_drw", rules[f"Mn_{kind}_w"],
                           rules[f"Mn_{kind}_cr"], rules[f"Mn_{kind}"]))
    checks.append(("TM2.bR", "topmetal2_drw", rules["TM2_bR_w"], rules["TM2_bR_cr"], rules["TM2_bR"]))
    return sorted(checks, key=lambda check: (check[1], check[0]))


def wide_space(drawing, layers, item, layer, width, run, limit):
    metal = drawing.region(layers[layer])
    if layer == "topmetal2_drw":
        metal -= drawing.region(layers["ind_drw"])

    # only parts wider than the width survive the opening
    half = drawing.units(width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return row(item, None, limit, "none", f"no line wider than {width:g} um")

    # Shielding is off because every wide line also lies in metal, and its own
    # copy there would hide it from its neighbours.
    reach = limit + REACH_UM[item.split(".")[1]]
    pairs = metal.separation_check(wide, drawing.units(reach), False, db.Metrics.Euclidian, None,
                                   drawing.units(run) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return row(item, None, limit, "pass", f"no neighbour within {reach:g} um")

    space = min(distances)
    closest = min(pairs.each(), key=lambda pair: pair.distance()).bbox().center()
    note = f"near ({closest.x * drawing.dbu:.2f}, {closest.y * drawing.dbu:.2f}) um"
    verdict = "pass" if space >= drawing.units(limit) else "fail"
    return row(item, round(space * drawing.dbu, 4), limit, verdict, note)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def measure(path, cell=None, pdk_root=None):
    folder = kit_folder(pdk_root)
    layers, rules = kit_layers(folder), kit_rules(folder)
    drawing = Drawing(path, cell)
    rows = [latchup(drawing, layers, rules)]
    rows += [wide_space(drawing, layers, *check) for check in space_checks(rules)]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        rows = measure(args.gds, args.cell)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for entry in rows:
        value = "-" if entry["value_um"] is None else f"{entry['value_um']:g}"
        print(f"{entry['item']:8} {value:>9} {entry['limit_um']:>6g}  {entry['verdict']:5} {entry['note']}")
    return 1 if any(entry["verdict"] == "fail" for entry in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
