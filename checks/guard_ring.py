"""Guard ring check of the listed cells, read from GDS files."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

# GDS layers of the kit, from libs.tech/klayout/tech/sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "PolyRes": (128, 0),
}

SIDES = ("left", "bottom", "right", "top")


class Failure(Exception):
    pass


def read_list(path):
    """Cell names of the list file, in order."""
    if not os.path.isfile(path):
        raise Failure(f"no list file {path}")
    names = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
                raise Failure(f"{path} line {number}: '{text}' is not a cell name")
            if text in names:
                raise Failure(f"{path} line {number}: cell {text} is listed twice")
            names.append(text)
    if not names:
        raise Failure(f"{path} names no cell")
    return names


def read_gds(path):
    if not os.path.isfile(path):
        raise Failure(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        raise Failure(f"{path} holds no cell")
    return layout


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} ({number}/{datatype})"


class Cell:
    """The flattened shapes of one cell and its whole tree."""

    def __init__(self, layout, cell, path):
        self.layout = layout
        self.cell = cell
        self.path = path

    def has(self, name):
        return self.layout.find_layer(*LAYERS[name]) is not None

    def require(self, *names):
        for name in names:
            if not self.has(name):
                raise Failure(f"layer {layer_name(name)} is not in {self.path}")

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.layout.dbu


def longest_stretch(intervals, low, high):
    """Longest part of [low, high] that no interval covers."""
    longest = 0
    position = low
    for start, end in sorted(intervals):
        if start > position:
            longest = max(longest, min(start, high) - position)
        position = max(position, end)
        if position >= high:
            break
    return max(longest, high - position)


class Ring:
    """One hole of a merged tap polygon, with its contacts and spacing."""

    def __init__(self, polygon, hole, contacts, devices):
        inner = hole.bbox()
        outer = polygon.bbox()
        box = devices.bbox()
        self.spacing = dict(zip(SIDES, (
            box.left - inner.left, box.bottom - inner.bottom,
            inner.right - box.right, inner.top - box.top)))

        # Each side is the ring's band beyond the hole, corners included.
        # Its contacts are measured along the hole's edge.
        bands = {
            "left": (db.Box(outer.left, outer.bottom, inner.left, outer.top), True),
            "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), False),
            "right": (db.Box(inner.right, outer.bottom, outer.right, outer.top), True),
            "top": (db.Box(outer.left, inner.top, outer.right, outer.top), False),
        }
        self.contacts = {}
        self.stretch = {}
        for side, (band, vertical) in bands.items():
            cuts = [shape.bbox() for shape in contacts.inside(db.Region(band)).each()]
            if vertical:
                intervals = [(cut.bottom, cut.top) for cut in cuts]
                low, high = inner.bottom, inner.top
            else:
                intervals = [(cut.left, cut.right) for cut in cuts]
                low, high = inner.left, inner.right
            self.contacts[side] = sum(1 for start, end in intervals if end > low and start < high)
            self.stretch[side] = longest_stretch(intervals, low, high)


def devices_of(cell):
    """Device shapes of the cell by the kind of tap ring they need."""
    gates = cell.region("Activ") & cell.region("GatPoly")
    psd = cell.region("pSD")
    nwell = cell.region("NWell")

    # A gate's kind comes from its implant, so the n-well of an ntap
    # ring drawn round NMOS does not make them PMOS
    pmos = gates.interacting(psd)
    nmos = gates.not_interacting(psd)
    npn = cell.region("TRANS")
    rppd = cell.region("PolyRes")
    mim = cell.region("MIM")
    devices = {"ntap": pmos, "ptap": (nmos + npn + rppd + mim).merged()}
    counts = {kind: region.count() for kind, region in devices.items()}
    return devices, counts, gates, psd, nwell


def rings_round(candidates, devices):
    """Holes of the candidate polygons that hold every device, and the
    most devices that any one polygon holds."""
    found = []
    most = 0
    total = devices.count()
    for polygon in candidates.each():
        holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
        for hole in holes:
            held = devices.inside(db.Region(hole)).count()
            most = max(most, held)
            if held == total:
                found.append((polygon, hole))

        # A ring that merges with the kit's own device rings splits its
        # inside into several holes, so the holes are also taken together
        if holes and not any(pair[0] == polygon for pair in found):
            inside = db.Region()
            for hole in holes:
                inside.insert(hole)
            held = devices.inside(inside).count()
            most = max(most, held)
            if held == total:
                found.append((polygon, db.Polygon(inside.bbox())))
    return found, most


def judge(cell, space, gap):
    """The report line of a cell, and whether it passes."""
    name = cell.cell.name
    cell.require("Activ", "Cont", "Metal1")
    devices, counts, gates, psd, nwell = devices_of(cell)
    if counts["ntap"] and counts["ptap"]:
        return (f"{name}: FAIL {counts['ntap']} PMOS gates need an ntap ring and "
                f"{counts['ptap']} other devices a ptap ring, one cell cannot have both"), False
    if not counts["ntap"] and not counts["ptap"]:
        return f"{name}: FAIL no devices (MOS gates, npn13G2, rppd or cap_cmim)", False
    kind = "ntap" if counts["ntap"] else "ptap"
    other = "ptap" if kind == "ntap" else "ntap"
    wanted = devices[kind]
    total = counts[kind]

    activ = cell.region("Activ") - gates
    candidates = {
        "ptap": ((activ & psd) - nwell).merged(),
        "ntap": ((activ & nwell) - psd).merged(),
    }
    found, most = rings_round(candidates[kind], wanted)
    if not found:
        if rings_round(candidates[other], wanted)[0]:
            return f"{name}: FAIL the closed ring round all {total} devices is {other}, they need {kind}", False
        cell.require("pSD" if kind == "ptap" else "NWell")
        return f"{name}: FAIL no closed {kind} ring holds all {total} devices, the most one holds is {most}", False

    # Judge each closed ring, innermost first, and report the first that
    # passes or else the innermost
    contacts = cell.region("Cont").inside(cell.region("Metal1"))
    limit_space = round(space / cell.layout.dbu)
    limit_gap = round(gap / cell.layout.dbu)
    verdicts = []
    for polygon, hole in sorted(found, key=lambda pair: pair[1].bbox().area()):
        ring = Ring(polygon, hole, contacts.inside(db.Region(polygon)), wanted)
        faults = []
        bare = [side for side in SIDES if not ring.contacts[side]]
        if bare:
            faults.append(f"no contact on the {' and '.join(bare)} side")
        else:
            side = max(SIDES, key=lambda s: ring.stretch[s])
            if ring.stretch[side] > limit_gap:
                faults.append(f"{side} side uncontacted for {cell.um(ring.stretch[side]):.3f} um, over {gap:.3f} um")
        side = max(SIDES, key=lambda s: ring.spacing[s])
        if ring.spacing[side] > limit_space:
            faults.append(f"{side} side {cell.um(ring.spacing[side]):.3f} um from the devices, over {space:.3f} um")
        spacing = "/".join(f"{cell.um(ring.spacing[s]):.3f}" for s in SIDES)
        stretch = cell.um(max(ring.stretch.values()))
        if not faults:
            return (f"{name}: {kind} ring round {total} devices, spacing {spacing} um, "
                    f"longest uncontacted stretch {stretch:.3f} um, ok"), True
        verdicts.append(f"{name}: FAIL {kind} ring round {total} devices, {', '.join(faults)}")
    return verdicts[0], False


def find_cell(layouts, name):
    for path, layout in layouts:
        cell = layout.cell(name)
        if cell is not None:
            return Cell(layout, cell, path)
    return None


def main(arguments):
    parser = argparse.ArgumentParser(prog="guard_ring", description=__doc__)
    parser.add_argument("--list", required=True, help="file of cell names, one a line")
    parser.add_argument("--space", required=True, type=float, help="largest spacing from the devices to the ring, um")
    parser.add_argument("--gap", required=True, type=float, help="longest uncontacted stretch along a side, um")
    parser.add_argument("gds", nargs="+", help="GDS files that hold the listed cells")
    options = parser.parse_args(arguments)
    if not all(math.isfinite(value) and value > 0 for value in (options.space, options.gap)):
        print("guard_ring: --space and --gap must be positive", file=sys.stderr)
        return 2

    try:
        names = read_list(options.list)
        layouts = [(path, read_gds(path)) for path in options.gds]
    except Failure as failure:
        print(f"guard_ring: {failure}", file=sys.stderr)
        return 2

    passed = True
    for name in names:
        cell = find_cell(layouts, name)
        if cell is None:
            line, ok = f"{name}: FAIL not in {', '.join(options.gds)}", False
        else:
            try:
                line, ok = judge(cell, options.space, options.gap)
            except Failure as failure:
                line, ok = f"{name}: FAIL {failure}", False
        print(line)
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
