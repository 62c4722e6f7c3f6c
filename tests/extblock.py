"""Tests of lib/texring/extblock.py; writes build/tests/extblock.txt."""

import os
import subprocess
import sys

import klayout.db as db

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "lib", "texring", "extblock.py")
WORK = os.path.join(ROOT, "build", "tests", "extblock")

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
METAL1 = (8, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def um(value):
    return round(value * 1000)


def write_gds(name, units=(), metal=(), nsd=False):
    """A GDS of rppd units, each {x, w, l} in um with 0.43 um heads as
    Magic writes them, and Metal1 boxes. Returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    for x, w, l in units:
        box(POLYRES, x, 0, x + w, l)
        box(GATPOLY, x, -0.43, x + w, 0)
        box(GATPOLY, x, l, x + w, l + 0.43)
        box(SALBLOCK, x - 0.2, 0, x + w + 0.2, l)
        box(PSD, x - 0.18, -0.61, x + w + 0.18, l + 0.61)
        if nsd:
            box(NSD, x - 0.18, -0.61, x + w + 0.18, l + 0.61)
    for x1, y1, x2, y2 in metal:
        box(METAL1, x1, y1, x2, y2)
    path = os.path.join(WORK, name + ".gds")
    layout.write(path)
    return path


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def extblock(path):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*EXTBLOCK)
    if index is None:
        return []
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return sorted(str(polygon.bbox()) if polygon.is_box() else "not a box" for polygon in region.each())


def check(condition, message):
    if not condition:
        raise AssertionError(message)


# Cases

def test_body_gets_extblock():
    path = write_gds("one_unit", units=[(0, 1, 11.6)])
    result = run(path)
    check(result.returncode == 0, result.stderr)
    check(result.stdout.strip() == f"extblock: {path}: 1 EXTBlock polygons added", result.stdout)
    found = extblock(path)
    check(found == ["(-180,-610;1180,12210)"], found)


def test_close_units_join():
    path = write_gds("two_close", units=[(0, 1, 5), (1.6, 1, 5)])
    check(run(path).returncode == 0, "run failed")
    found = extblock(path)
    check(found == ["(-180,-610;2780,5610)"], found)


def test_gap_of_space_stays_open():
    # EXTBlock of the two units 0.31 um apart, exactly the rule
    path = write_gds("gap_at_space", units=[(0, 1, 5), (1.67, 1, 5)])
    check(run(path).returncode == 0, "run failed")
    check(len(extblock(path)) == 2, extblock(path))


def test_gap_under_space_closes():
    # One grid step of 5 nm under the rule
    path = write_gds("gap_under_space", units=[(0, 1, 5), (1.665, 1, 5)])
    check(run(path).returncode == 0, "run failed")
    check(len(extblock(path)) == 1, extblock(path))


def test_no_rppd_left_alone():
    path = write_gds("metal_only", metal=[(0, 0, 2, 0.3)])
    with open(path, "rb") as handle:
        before = handle.read()
    result = run(path)
    check(result.returncode == 0, result.stderr)
    check(result.stdout.strip() == f"extblock: {path}: 0 EXTBlock polygons added", result.stdout)
    with open(path, "rb") as handle:
        check(handle.read() == before, "the file was rewritten")


def test_rhigh_left_alone():
    # PolyRes under nSD is an rhigh body, not rppd
    path = write_gds("rhigh_unit", units=[(0, 1, 5)], nsd=True)
    check(run(path).returncode == 0, "run failed")
    check(extblock(path) == [], extblock(path))


def test_second_run_adds_nothing():
    path = write_gds("twice", units=[(0, 1, 5)])
    run(path)
    with open(path, "rb") as handle:
        before = handle.read()
    result = run(path)
    check(result.stdout.strip() == f"extblock: {path}: 0 EXTBlock polygons added", result.stdout)
    with open(path, "rb") as handle:
        check(handle.read() == before, "the file was rewritten")


def test_missing_file_fails():
    path = os.path.join(WORK, "nokit.gds")
    result = run(path)
    check(result.returncode == 1, result.returncode)
    check(result.stderr.strip() == f"extblock: no file {path}", result.stderr)


def test_garbled_file_fails():
    path = os.path.join(WORK, "garbled.gds")
    with open(path, "w") as handle:
        handle.write("not a GDS file\n")
    result = run(path)
    check(result.returncode == 1, result.returncode)
    check(result.stderr.startswith(f"extblock: cannot read {path}: "), result.stderr)


def test_no_arguments_fails():
    result = run()
    check(result.returncode == 2, result.returncode)
    check(result.stderr.strip() == "extblock: give one or more GDS files", result.stderr)


def main():
    return suite.run("extblock", globals(), WORK)


if __name__ == "__main__":
    sys.exit(main())
