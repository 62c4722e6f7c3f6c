"""Tests of checks/guard_ring.py on the cases that tests/guard_cases.tcl drew; writes build/tests/guard.txt."""

import argparse
import fnmatch
import os
import subprocess
import sys

import klayout.db as db

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "guard_ring.py")
CASES = os.path.join(ROOT, "tests", "cases", "guard")
WORK = os.path.join(ROOT, "build", "tests", "guard")

# Limits of the spacing and gap cases. The mirror of the cases has
# 0.86 um on its left and 2.66 um on its right, and the space cases widen
# its ring by 3 um on the left or 1.2 um on the right. Away from the
# stretch that a gap case draws, its ring leaves well under 0.6 um
# uncontacted.
CASE_SPACE = 3.86
CASE_GAP = 0.6

# The mirror's ring with the default space of texring::guard. The
# uncontacted stretch at the corners depends on where Magic puts the
# cuts, so it is matched by a pattern.
MIRROR = "ptap ring round 10 devices, spacing 0.860/2.600/2.660/1.460 um, longest uncontacted stretch 0.??? um, ok"
NPN = "ptap ring round 9 devices, spacing 1.300/1.300/3.100/1.300 um, longest uncontacted stretch 0.??? um, ok"


class Miss(Exception):
    pass


def gds(name):
    return os.path.join(WORK, name + ".gds")


def list_file(name, *lines):
    path = os.path.join(WORK, name + ".txt")
    with open(path, "w") as handle:
        handle.write("".join(line + "\n" for line in lines))
    return path


def run(list_path, *paths, space, gap):
    command = [sys.executable, CHECK, "--list", list_path, "--space", str(space), "--gap", str(gap), *paths]
    return subprocess.run(command, capture_output=True, text=True)


def expect(result, code, lines=(), error=None):
    """The run ended with CODE and printed LINES, each a pattern, or the
    error message ERROR."""
    found = result.stdout.splitlines()
    if result.returncode != code:
        raise Miss(f"exit {result.returncode}, not {code}: {result.stdout}{result.stderr}")
    if len(found) != len(lines) or not all(fnmatch.fnmatchcase(f, e) for f, e in zip(found, lines)):
        raise Miss("printed\n  " + "\n  ".join(found) + "\nnot\n  " + "\n  ".join(lines))
    if error is not None and result.stderr.strip() != error:
        raise Miss(f"error '{result.stderr.strip()}', not '{error}'")


def drawn(name, code, line, space, gap, cells=None):
    """Runs the check on a drawn case, by default on the cell of its name."""
    cells = cells or [name]
    result = run(list_file(name, *cells), gds(name), space=space, gap=gap)
    expect(result, code, line if isinstance(line, list) else [line])


def without_layer(name, layer, copy):
    """A copy of a drawn case with one layer deleted."""
    layout = db.Layout()
    layout.read(gds(name))
    layout.delete_layer(layout.find_layer(*layer))
    path = os.path.join(WORK, copy + ".gds")
    layout.write(path)
    return path


def cases(space, gap):
    """Each case as its name and a function that raises Miss."""
    table = [
        ("own_ring_nmos", 0, f"own_ring_nmos: {MIRROR}"),
        ("own_ring_pmos", 0, "own_ring_pmos: ntap ring round 10 devices, spacing 1.050/2.600/2.660/1.460 um, "
                             "longest uncontacted stretch 0.??? um, ok"),
        ("own_ring_npn", 0, f"own_ring_npn: {NPN}"),
        ("ring_touching_kit", 0, "ring_touching_kit: ptap ring round 9 devices, spacing 0.400/0.400/2.700/0.400 um, "
                                 "longest uncontacted stretch 0.??? um, ok"),
        ("kit_ring_only", 1, "kit_ring_only: FAIL no closed ptap ring holds all 9 devices, the most one holds is 1"),
        ("side_uncontacted", 1, "side_uncontacted: FAIL ptap ring round 10 devices, no contact on the left side"),
        ("wrong_kind_nmos", 1, "wrong_kind_nmos: FAIL the closed ring round all 10 devices is ntap, they need ptap"),
        ("wrong_kind_pmos", 1, "wrong_kind_pmos: FAIL the closed ring round all 10 devices is ptap, they need ntap"),
        ("ring_open", 1, "ring_open: FAIL no closed ptap ring holds all 10 devices, the most one holds is 0"),
        ("misses_device", 1, "misses_device: FAIL no closed ptap ring holds all 11 devices, the most one holds is 10"),
        ("both_kinds", 1, "both_kinds: FAIL 10 PMOS gates need an ntap ring and 10 other devices a ptap ring, "
                          "one cell cannot have both"),
        ("no_devices", 1, "no_devices: FAIL no devices (MOS gates, npn13G2, rppd or cap_cmim)"),
    ]
    found = [(name, lambda n=name, c=code, l=line: drawn(n, c, l, space, gap)) for name, code, line in table]

    # The array's own cell fails though its parent's ring holds it, and
    # the parent itself passes
    found.append(("block_ring_only", lambda: drawn(
        "block_ring_only", 1,
        ["block_array: FAIL no closed ptap ring holds all 9 devices, the most one holds is 1",
         f"block_ring_only: {NPN}"],
        space, gap, cells=["block_array", "block_ring_only"])))

    # Spacing and gap at the test's limits, and one grid step past them
    limits = [
        ("space_left_at", 0, "ptap ring round 10 devices, spacing 3.860/2.600/2.660/1.460 um, "
                             "longest uncontacted stretch 0.??? um, ok"),
        ("space_left_over", 1, "FAIL ptap ring round 10 devices, left side 3.865 um from the devices, over 3.860 um"),
        ("space_right_at", 0, "ptap ring round 10 devices, spacing 0.860/2.600/3.860/1.460 um, "
                              "longest uncontacted stretch 0.??? um, ok"),
        ("space_right_over", 1, "FAIL ptap ring round 10 devices, right side 3.865 um from the devices, over 3.860 um"),
        ("space_worst_left", 1, "FAIL ptap ring round 10 devices, left side 3.870 um from the devices, over 3.860 um"),
        ("space_worst_right", 1, "FAIL ptap ring round 10 devices, right side 3.870 um from the devices, over 3.860 um"),
        ("gap_left_at", 0, "ptap ring round 10 devices, spacing 0.860/2.600/2.660/1.460 um, "
                           "longest uncontacted stretch 0.600 um, ok"),
        ("gap_left_over", 1, "FAIL ptap ring round 10 devices, left side uncontacted for 0.605 um, over 0.600 um"),
        ("gap_right_at", 0, "ptap ring round 10 devices, spacing 0.860/2.600/2.660/1.460 um, "
                            "longest uncontacted stretch 0.600 um, ok"),
        ("gap_right_over", 1, "FAIL ptap ring round 10 devices, right side uncontacted for 0.605 um, over 0.600 um"),
        ("gap_worst_left", 1, "FAIL ptap ring round 10 devices, left side uncontacted for 0.610 um, over 0.600 um"),
        ("gap_worst_right", 1, "FAIL ptap ring round 10 devices, right side uncontacted for 0.610 um, over 0.600 um"),
    ]
    for name, code, line in limits:
        found.append((name, lambda n=name, c=code, l=line: drawn(n, c, f"{n}: {l}", CASE_SPACE, CASE_GAP)))

    # Missing and garbled inputs
    def missing_cell():
        result = run(list_file("missing_cell", "own_ring_nmos", "nokit"), gds("own_ring_nmos"), space=space, gap=gap)
        expect(result, 1, [f"own_ring_nmos: {MIRROR}", f"nokit: FAIL not in {gds('own_ring_nmos')}"])

    def missing_gds():
        path = gds("nokit")
        result = run(list_file("missing_gds", "own_ring_nmos"), path, space=space, gap=gap)
        expect(result, 2, error=f"guard_ring: no GDS file {path}")

    def not_gds():
        path = os.path.join(WORK, "not_gds.gds")
        with open(path, "w") as handle:
            handle.write("own_ring_nmos\n")
        result = run(list_file("not_gds", "own_ring_nmos"), path, space=space, gap=gap)
        expect(result, 2)
        if not result.stderr.startswith(f"guard_ring: cannot read {path}: "):
            raise Miss(result.stderr)

    def missing_list():
        path = os.path.join(WORK, "nokit.txt")
        result = run(path, gds("own_ring_nmos"), space=space, gap=gap)
        expect(result, 2, error=f"guard_ring: no list file {path}")

    def empty_list():
        path = list_file("empty_list", "# no cell yet", "")
        result = run(path, gds("own_ring_nmos"), space=space, gap=gap)
        expect(result, 2, error=f"guard_ring: {path} names no cell")

    def garbled_list():
        path = list_file("garbled_list", "own_ring_nmos", "iref npn")
        result = run(path, gds("own_ring_nmos"), space=space, gap=gap)
        expect(result, 2, error=f"guard_ring: {path} line 2: 'iref npn' is not a cell name")

    def repeated_list():
        path = list_file("repeated_list", "own_ring_nmos", "own_ring_nmos  # again")
        result = run(path, gds("own_ring_nmos"), space=space, gap=gap)
        expect(result, 2, error=f"guard_ring: {path} line 2: cell own_ring_nmos is listed twice")

    def no_contact_layer():
        path = without_layer("own_ring_nmos", (6, 0), "no_cont")
        result = run(list_file("no_cont", "own_ring_nmos"), path, space=space, gap=gap)
        expect(result, 1, [f"own_ring_nmos: FAIL layer Cont (6/0) is not in {path}"])

    def no_psd_layer():
        path = without_layer("own_ring_nmos", (14, 0), "no_psd")
        result = run(list_file("no_psd", "own_ring_nmos"), path, space=space, gap=gap)
        expect(result, 1, [f"own_ring_nmos: FAIL layer pSD (14/0) is not in {path}"])

    def no_nwell_layer():
        path = without_layer("own_ring_pmos", (31, 0), "no_nwell")
        result = run(list_file("no_nwell", "own_ring_pmos"), path, space=space, gap=gap)
        expect(result, 1, [f"own_ring_pmos: FAIL layer NWell (31/0) is not in {path}"])

    def zero_space():
        result = run(list_file("zero_space", "own_ring_nmos"), gds("own_ring_nmos"), space=0, gap=gap)
        expect(result, 2, error="guard_ring: --space and --gap must be positive")

    def garbled_gap():
        result = run(list_file("garbled_gap", "own_ring_nmos"), gds("own_ring_nmos"), space=space, gap="wide")
        expect(result, 2)
        if "argument --gap: invalid float value: 'wide'" not in result.stderr:
            raise Miss(result.stderr)

    for case in (missing_cell, missing_gds, not_gds, missing_list, empty_list, garbled_list, repeated_list,
                 no_contact_layer, no_psd_layer, no_nwell_layer, zero_space, garbled_gap):
        found.append((case.__name__, case))
    return found


def main(arguments):
    parser = argparse.ArgumentParser(prog="tests/guard_ring.py", description=__doc__)
    parser.add_argument("--space", required=True, type=float, help="the project's spacing limit, um")
    parser.add_argument("--gap", required=True, type=float, help="the project's gap limit, um")
    options = parser.parse_args(arguments)

    os.makedirs(WORK, exist_ok=True)

    # Every drawn case has an expectation
    table = cases(options.space, options.gap)
    scripts = sorted(name[:-4] for name in os.listdir(CASES) if name.endswith(".tcl"))
    names = [name for name, _ in table]
    passed = failed = 0
    for script in scripts:
        if script not in names:
            print(f"==== {script} FAILED\ntests/cases/guard/{script}.tcl has no expectation")
            failed += 1

    for name, case in table:
        try:
            case()
        except Miss as miss:
            failed += 1
            print(f"==== {name} FAILED\n{miss}")
        else:
            passed += 1
    return suite.summarise("guard", passed, failed)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
