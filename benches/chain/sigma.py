"""Mismatch sigma of the chain's frequency, one group of devices at a time (doc/chain_sigma.rst)."""

import argparse
import hashlib
import math
import os
import re
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "block"))
import measure  # noqa: E402

IREF_PARTS = ["iref_pair", "iref_npn", "iref_cc", "iref_r1", "iref_r2"]
CELLS = ["iref", "core_nmirror"] + IREF_PARTS + ["hdr_mirror", "ring5"]
SEEDS = range(1, 21)

# Kit devices and how their drawn area is counted. The npn's mismatch is a
# 10% sigma on the area factor of each instance whatever its Nx, so we
# count its instances, not an area.
KIT_DEVICES = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "resistor", "rhigh": "resistor",
               "cap_cmim": "capacitor", "npn13G2": "npn"}

LIBRARIES = {
    "mismatch": ["cornerMOSlv.lib mos_tt_mismatch", "cornerHBT.lib hbt_typ_mismatch",
                 "cornerRES.lib res_typ_mismatch", "cornerCAP.lib cap_typ_mismatch"],
    "typical": ["cornerMOSlv.lib mos_tt", "cornerHBT.lib hbt_typ", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ"],
}


def named(names):
    return "|".join(names)


def others(names):
    return f"(?!(?:{named(names)})$).*"


# The reference's own devices outside its sub-cells
IREF_MIRROR = ["XCORE_A", "XCORE_B", "XCOPY"]
IREF_LOAD = ["XLOAD_A", "XLOAD_B"]
NMIRROR_CASCODES = ["XCASCODE_IN", "XCASCODE_OUT"]

# Each group keeps the mismatch of the devices it names, as a cell and a
# pattern of instance names, and every other kit device gets mm_ok=0.
# A device with mm_ok=0 draws no random number, so the devices kept take
# other draws than under everything and the groups' samples are not paired.
# It leaves each mismatch term of rppd and rhigh one sigma off typical,
# which is also the term's mean under the mismatch library.
ALL = ".*"
GROUPS = {
    "everything": [(cell, ALL) for cell in CELLS],
    "none": [],
    "iref": [("iref", ALL)] + [(cell, ALL) for cell in IREF_PARTS],
    "core_nmirror": [("core_nmirror", ALL)],
    "hdr_mirror": [("hdr_mirror", ALL)],
    "ring5": [("ring5", ALL)],
    **{cell: [(cell, ALL)] for cell in IREF_PARTS},
    "iref_mirror": [("iref", named(IREF_MIRROR))],
    "iref_load": [("iref", named(IREF_LOAD))],
    "iref_rest": [("iref", others(IREF_MIRROR + IREF_LOAD))],
    "nmirror_reference": [("core_nmirror", "XREFERENCE")],
    "nmirror_output": [("core_nmirror", "XOUTPUT")],
    "nmirror_cascodes": [("core_nmirror", named(NMIRROR_CASCODES))],
    "iref_npn_q1": [("iref_npn", "XQ1")],
    "iref_npn_q2": [("iref_npn", "XQ2_.*")],
}

# The groups that split a larger one, whose variances should add up to its own
PARTS = {
    "everything": ["iref", "core_nmirror", "hdr_mirror", "ring5"],
    "iref": IREF_PARTS + ["iref_mirror", "iref_load", "iref_rest"],
    "core_nmirror": ["nmirror_reference", "nmirror_output", "nmirror_cascodes"],
    "iref_npn": ["iref_npn_q1", "iref_npn_q2"],
}

# Runs beside the groups: the typical libraries for the nominal frequency,
# and the mismatch libraries on the cells as written for the seed PLAIN_SEED
TYPICAL = "typical"
PLAIN = "plain"
PLAIN_SEED = 1

# Cross-checks of the method. Under "none" every seed runs the same circuit,
# and "everything" runs the plain cells, so both must agree well under the
# smallest sigma of a group.
CROSS_CHECK_PCT = 0.01

# Pelgrom: fourfold area halves a group's sigma and quarters its variance
AREA_FACTOR = 4


class SigmaError(Exception):
    pass


def read_cell(path):
    """Lines of a cell file, with each kit device's line marked by its kind."""
    if not os.path.isfile(path):
        raise SigmaError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.rstrip("\n")
            if text.startswith("+"):
                raise SigmaError(f"{path}:{number}: a continued line, which this script does not split")
            fields = text.split()
            device = None
            if fields and fields[0][0] in "xX":
                models = [field for field in fields[1:] if field in KIT_DEVICES]
                subcells = [field for field in fields[1:] if field in CELLS]
                if len(models) + len(subcells) != 1:
                    raise SigmaError(f"{path}:{number}: neither one kit device nor one chain cell: {text}")
                if any(field.lower().startswith("mm_ok=") for field in fields):
                    raise SigmaError(f"{path}:{number}: the cell sets mm_ok itself: {text}")
                if models:
                    device = (fields[0], models[0], sizes(fields, path, number))
            lines.append((text, device))
    return lines


def sizes(fields, path, number):
    values = {}
    for field in fields:
        if "=" not in field:
            continue
        name, value = field.split("=", 1)
        match = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?)(u?)", value)
        if not match:
            raise SigmaError(f"{path}:{number}: {field} is not a number in um")
        values[name.lower()] = float(match.group(1))
    return values


def area_um2(kind, values):
    """Drawn area of one instance. The kit's w is the total width of all ng fingers."""
    if kind == "mos":
        return values["w"] * values["l"] * values.get("m", 1)
    if kind in ("resistor", "capacitor"):
        return values["w"] * values["l"]
    return 0.0


def in_group(group, cell, instance):
    return any(name == cell and re.fullmatch(pattern, instance) for name, pattern in GROUPS[group])


def load_cells(cells_dir):
    return {cell: read_cell(os.path.join(cells_dir, f"{cell}.spice")) for cell in CELLS}


def devices(cells, group):
    """(cell, instance, model, sizes) of the kit devices that keep their mismatch in GROUP."""
    return [(cell, device[0], device[1], device[2]) for cell, lines in cells.items()
            for _, device in lines if device and in_group(group, cell, device[0])]


def check_parts(cells):
    """Every part list must hold each device of its group once, and nothing else."""
    for group, parts in PARTS.items():
        whole = {(cell, name) for cell, name, _, _ in devices(cells, group)}
        counted = [(cell, name) for part in parts for cell, name, _, _ in devices(cells, part)]
        if sorted(counted) != sorted(whole):
            twice = sorted({key for key in counted if counted.count(key) > 1})
            missing = sorted(whole - set(counted))
            extra = sorted(set(counted) - whole)
            raise SigmaError(f"the parts of {group} do not split it: twice {twice}, missing {missing}, "
                             f"outside {extra}")
    for group, selection in GROUPS.items():
        for cell, pattern in selection:
            if not any(device and re.fullmatch(pattern, device[0]) for _, device in cells[cell]):
                raise SigmaError(f"group {group}: no kit device of {cell} matches {pattern}")


def write_if_changed(path, text):
    """Write TEXT unless the file holds it already, so that make keeps its runs."""
    if os.path.isfile(path):
        with open(path) as handle:
            if handle.read() == text:
                return
    with open(path, "w") as handle:
        handle.write(text)


def group_cells(cells, group):
    """Each cell's text with mm_ok=0 on the kit devices outside GROUP."""
    texts = {}
    for cell, lines in cells.items():
        out = []
        for text, device in lines:
            if device and not in_group(group, cell, device[0]):
                text += " mm_ok=0"
            out.append(text)
        texts[cell] = "\n".join(out) + "\n"
    return texts


def plain_cells(cells):
    return {cell: "\n".join(text for text, _ in lines) + "\n" for cell, lines in cells.items()}


def deck(run, title, libraries, seed, cell_dir, texts, out):
    """The run's deck. It names a digest of its cell copies, so that make
    runs it again when only a copy changes."""
    digest = hashlib.sha1("".join(texts[cell] for cell in CELLS).encode()).hexdigest()
    lines = [f"* {title}", f"* cell copies {digest}"]
    lines += [f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/{library}" for library in libraries]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [".control", f"set run = {run}", f"set out = {out}", ".endc"]
    lines += [f".include {cell_dir}/{cell}.spice" for cell in CELLS]
    lines += [".include benches/chain/sigma.inc", ".end"]
    return "\n".join(lines) + "\n"


def run_names():
    return [f"{group}_{seed}" for group in GROUPS for seed in SEEDS] + [TYPICAL, PLAIN]


def write_decks(out, cells_dir):
    """Cell copies of every group under OUT/cells and a deck for each run under OUT/decks."""
    cells = load_cells(cells_dir)
    check_parts(cells)
    os.makedirs(os.path.join(out, "decks"), exist_ok=True)
    for group in GROUPS:
        folder = os.path.join(out, "cells", group)
        os.makedirs(folder, exist_ok=True)
        texts = group_cells(cells, group)
        for cell, text in texts.items():
            write_if_changed(os.path.join(folder, f"{cell}.spice"), text)
        for seed in SEEDS:
            run = f"{group}_{seed}"
            title = f"Chain sigma, mismatch of {group}, seed {seed}, tt, 27 C, 1.2 V"
            write_if_changed(os.path.join(out, "decks", f"{run}.sp"),
                             deck(run, title, LIBRARIES["mismatch"], seed, folder, texts, out))
    texts = plain_cells(cells)
    title = "Chain sigma, typical libraries without mismatch, tt, 27 C, 1.2 V"
    write_if_changed(os.path.join(out, "decks", f"{TYPICAL}.sp"),
                     deck(TYPICAL, title, LIBRARIES["typical"], None, cells_dir, texts, out))
    title = f"Chain sigma, mismatch libraries on the cells as written, seed {PLAIN_SEED}, tt, 27 C, 1.2 V"
    write_if_changed(os.path.join(out, "decks", f"{PLAIN}.sp"),
                     deck(PLAIN, title, LIBRARIES["mismatch"], PLAIN_SEED, cells_dir, texts, out))


def read_dc(path):
    if not os.path.isfile(path):
        raise SigmaError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if not match:
                raise SigmaError(f"{path}:{number}: not NAME = VALUE: {line.strip()}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SigmaError(f"{path}:{number}: not a number: {line.strip()}")
            if not math.isfinite(value) or match.group(1) in values:
                raise SigmaError(f"{path}:{number}: {line.strip()}")
            values[match.group(1)] = value
    if "bias_ua" not in values:
        raise SigmaError(f"{path}: no bias_ua")
    return values


def read_run(out, run):
    """Frequency in GHz and the BIAS_P current in uA of one run; a stopped ring is an error here."""
    f_ghz = measure.held_frequency(os.path.join(out, f"{run}.txt"))
    if f_ghz <= 0:
        raise SigmaError(f"{run}: the ring does not oscillate from 20 to 35 ns")
    return f_ghz, read_dc(os.path.join(out, f"{run}_dc.txt"))["bias_ua"]


def group_area(cells, group):
    """Drawn area in um2 of the group's MOS, resistors and capacitors, and its npn count."""
    area = {"mos": 0.0, "resistor": 0.0, "capacitor": 0.0, "npn": 0}
    for _, _, model, values in devices(cells, group):
        kind = KIT_DEVICES[model]
        if kind == "npn":
            area["npn"] += 1
        else:
            area[kind] += area_um2(kind, values)
    return area


def spread_pct(values):
    return 100 * statistics.stdev(values) / statistics.mean(values)


def figures(out, cells):
    rows = {}
    for group in GROUPS:
        runs = [read_run(out, f"{group}_{seed}") for seed in SEEDS]
        frequencies = [f_ghz for f_ghz, _ in runs]
        currents = [bias_ua for _, bias_ua in runs]
        rows[group] = {
            "mean_ghz": statistics.mean(frequencies),
            "sigma_pct": spread_pct(frequencies),
            "least_ghz": min(frequencies),
            "most_ghz": max(frequencies),
            "first_ghz": frequencies[SEEDS.index(PLAIN_SEED)],
            "bias_ua": statistics.mean(currents),
            "bias_sigma_pct": spread_pct(currents),
            "area": group_area(cells, group),
        }
    everything = rows["everything"]["sigma_pct"]
    if everything <= 0:
        raise SigmaError("everything: no spread over the seeds, so no share can be formed")
    for row in rows.values():
        row["share"] = (row["sigma_pct"] / everything) ** 2
    checks = {name: read_run(out, name) for name in (TYPICAL, PLAIN)}
    return rows, checks


def cross_checks(rows, checks):
    """Lines of the method's two cross-checks; a failed one is an error."""
    none = rows["none"]
    none_pct = 100 * (none["most_ghz"] - none["least_ghz"]) / none["mean_ghz"]
    plain_ghz = checks[PLAIN][0]
    first_ghz = rows["everything"]["first_ghz"]
    plain_pct = 100 * abs(plain_ghz / first_ghz - 1)
    lines = [f"none: {none['least_ghz']:.6f} to {none['most_ghz']:.6f} GHz over the seeds, "
             f"{none_pct:.4f}% apart, limit {CROSS_CHECK_PCT}%",
             f"plain cells, seed {PLAIN_SEED}: {plain_ghz:.6f} GHz against {first_ghz:.6f} GHz for everything, "
             f"{plain_pct:.4f}% apart, limit {CROSS_CHECK_PCT}%"]
    if none_pct > CROSS_CHECK_PCT:
        raise SigmaError(f"{lines[0]}: the group none changes with the seed")
    if plain_pct > CROSS_CHECK_PCT:
        raise SigmaError(f"{lines[1]}: the group everything is not the plain run")
    return lines


def share_error(shares, count):
    """Standard error of the sum of SHARES against 1, each share a ratio
    of two sample variances of COUNT normal samples drawn apart."""
    total = sum(shares)
    if total <= 0:
        return float("nan")
    relative = math.sqrt(2 / (count - 1))
    return total * relative * math.sqrt(1 + sum(share ** 2 for share in shares) / total ** 2)


def largest(rows, parts):
    """The part of the largest share, the first of equals."""
    return max(parts, key=lambda part: (rows[part]["share"], -parts.index(part)))


def scaled_sigma_pct(rows, group):
    """Everything's sigma with GROUP's area fourfold, by Pelgrom scaling of
    GROUP's share against the sum of everything's parts."""
    total = sum(rows[part]["share"] for part in PARTS["everything"])
    if total <= 0:
        return rows["everything"]["sigma_pct"]
    kept = 1 - (1 - 1 / AREA_FACTOR) * rows[group]["share"] / total
    return rows["everything"]["sigma_pct"] * math.sqrt(max(kept, 0.0))


def table(rows, checks):
    lines = ["group              mean GHz  sigma %  share   4x area %  least GHz  most GHz  BIAS_P uA  its sigma %  "
             "MOS um2   R um2    C um2    npn"]
    for group, row in rows.items():
        area = row["area"]
        scaled = "-" if group in ("everything", "none") else f"{scaled_sigma_pct(rows, group):.3f}"
        lines.append(f"{group:<18} {row['mean_ghz']:<9.5f} {row['sigma_pct']:<8.3f} {row['share']:<7.3f} "
                     f"{scaled:<10} {row['least_ghz']:<10.5f} {row['most_ghz']:<9.5f} {row['bias_ua']:<10.3f} "
                     f"{row['bias_sigma_pct']:<12.3f} {area['mos']:<9.1f} {area['resistor']:<8.1f} "
                     f"{area['capacitor']:<8.1f} {area['npn']}")
    for whole, parts in PARTS.items():
        total = sum(rows[part]["share"] for part in parts)
        error = share_error([rows[part]["share"] / rows[whole]["share"] for part in parts], len(SEEDS))
        lines.append(f"shares of {', '.join(parts)}: sum {total:.3f} against {rows[whole]['share']:.3f} "
                     f"for {whole}, standard error {error * rows[whole]['share']:.3f}")
        group = largest(rows, parts)
        lines.append(f"largest share of {whole}: {group} {rows[group]['share']:.3f}, "
                     f"{AREA_FACTOR}x its area would take everything from {rows['everything']['sigma_pct']:.3f}% "
                     f"to {scaled_sigma_pct(rows, group):.3f}% (scaled, not run)")
    lines += cross_checks(rows, checks)
    typical_ghz, typical_ua = checks[TYPICAL]
    none_ghz = rows["none"]["mean_ghz"]
    lines.append(f"typical libraries: {typical_ghz:.5f} GHz, BIAS_P {typical_ua:.3f} uA, "
                 f"none {100 * (none_ghz / typical_ghz - 1):+.3f}% from it")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["decks", "runs", "table"])
    parser.add_argument("--out", required=True, help="the study's folder, build/chain_sigma")
    parser.add_argument("--cells", default="cells", help="the folder of the cells' schematics")
    parser.add_argument("--table", help="a file for the table as printed")
    options = parser.parse_args(arguments)
    try:
        if options.action == "decks":
            write_decks(options.out, options.cells)
            return 0
        if options.action == "runs":
            print(" ".join(os.path.join(options.out, f"{run}.out") for run in run_names()))
            return 0
        cells = load_cells(options.cells)
        check_parts(cells)
        lines = table(*figures(options.out, cells))
    except (SigmaError, measure.MeasureError) as error:
        print(f"chain_sigma: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if options.table:
        with open(options.table, "w") as handle:
            print("\n".join(lines), file=handle)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
