"""Study of the reference's settling from EN with its nodes held at their DC
values for the first nanoseconds (design review L11 and R4.1). Ideal switches
hold the nodes, so this is a study of what a start-up must reach, not a
circuit. It runs outside make test (make iref-preset)."""

import argparse
import os
import sys

import reference

POINTS = ["tt_-40_1.08", "ss_125_1.08", "fs_-40_1.08", "ff_125_1.32", "tt_125_1.32"]
CORE_NODES = ["pcore", "a", "b", "nmir", "ncopy", "tail", "db"]
LINE_NODES = ["bias_p", "bias_f"]
EVERY_NODE = CORE_NODES + LINE_NODES
MIRROR_NODES = ["nmir", "ncopy"]

# The opamp's tail boost held off, as a variant of the drawn circuit
NO_TAIL_BOOST = [("XTAIL_SWITCH TAIL_SWITCH BOOST VSS VSS", "XTAIL_SWITCH TAIL_SWITCH VSS VSS VSS")]

# The weak start's pull on PCORE held off as well
NO_NUDGE = [("XNUDGE_ENABLE NUDGE EN VSS VSS", "XNUDGE_ENABLE NUDGE VSS VSS VSS")]

# Each variant: the nodes held, for how long after EN, offsets in volts and
# edits of the netlist
VARIANTS = {
    "every_5ns": {"nodes": EVERY_NODE, "ns": 5},
    "every_15ns": {"nodes": EVERY_NODE, "ns": 15},
    "pcore_up_3mv": {"nodes": EVERY_NODE, "ns": 5, "offsets": {"pcore": 0.003}},
    "pcore_down_3mv": {"nodes": EVERY_NODE, "ns": 5, "offsets": {"pcore": -0.003}},
    "no_mirror": {"nodes": [node for node in EVERY_NODE if node not in MIRROR_NODES], "ns": 5},
    "core_only": {"nodes": CORE_NODES, "ns": 5},
    "every_5ns_no_boost": {"nodes": EVERY_NODE, "ns": 5, "edits": NO_TAIL_BOOST},
    "every_15ns_no_boost": {"nodes": EVERY_NODE, "ns": 15, "edits": NO_TAIL_BOOST},
    "core_only_no_boost": {"nodes": CORE_NODES, "ns": 5, "edits": NO_TAIL_BOOST},
    "every_5ns_no_starts": {"nodes": EVERY_NODE, "ns": 5, "edits": NO_TAIL_BOOST + NO_NUDGE},
    "no_starts_pcore_up_6mv": {"nodes": EVERY_NODE, "ns": 5, "edits": NO_TAIL_BOOST + NO_NUDGE,
                               "offsets": {"pcore": 0.006}},
    "no_starts_pcore_down_6mv": {"nodes": EVERY_NODE, "ns": 5, "edits": NO_TAIL_BOOST + NO_NUDGE,
                                 "offsets": {"pcore": -0.006}},
    "no_starts_a_b_up_10mv": {"nodes": EVERY_NODE, "ns": 5, "edits": NO_TAIL_BOOST + NO_NUDGE,
                              "offsets": {"a": 0.010, "b": 0.010}},
    "no_starts_line_down_6mv": {"nodes": EVERY_NODE, "ns": 5, "edits": NO_TAIL_BOOST + NO_NUDGE,
                                "offsets": {"bias_p": -0.006, "bias_f": -0.006}},
}

RUN_NS = 120
FROM_NS = 30
COLUMNS = ["time", "v(en)", "header"]
CELLS = ["hdr_mirror", "core_nmirror", "iref_pair", "iref_npn", "iref_cc", "iref_r1", "iref_r2"]
NODE_NAMES = {"pcore": "PCORE", "a": "A", "b": "B", "nmir": "NMIR", "ncopy": "NCOPY", "tail": "TAIL", "db": "DB",
              "bias_p": "BIAS_P", "bias_f": "BIAS_F"}


class StudyError(Exception):
    pass


def op_decks(folder):
    os.makedirs(folder, exist_ok=True)
    points = reference.settle_points()
    for point in POINTS:
        with open(os.path.join(folder, f"op_{point}.sp"), "w") as handle:
            handle.write(f"* DC point of the reference for the preset study, {point}\n"
                         f"{reference.point_libraries(points[point])}\n.include benches/iref/preset_op.inc\n.end\n")
    return [f"written {len(POINTS)} DC decks in {folder}"]


def preset_netlist(text, values, variant):
    """The reference's subcircuit with ideal switches from each held node to a
    source at its DC value, closed from EN for the variant's time."""
    setting = VARIANTS[variant]
    lines = [f"VPRESET_CONTROL PRESET_CONTROL 0 pulse(0 1 1n 0.05n 0.05n {setting['ns']}n 1)"]
    for node in setting["nodes"]:
        value = values[node] + setting.get("offsets", {}).get(node, 0.0)
        lines.append(f"VPRESET_{NODE_NAMES[node]} PRESET_{NODE_NAMES[node]} 0 {value:.6f}")
        lines.append(f"SPRESET_{NODE_NAMES[node]} {NODE_NAMES[node]} PRESET_{NODE_NAMES[node]} PRESET_CONTROL 0 preset")
    lines.append(".model preset sw vt=0.5 vh=0.01 ron=20 roff=1e12")
    if text.count(".ends iref\n") != 1:
        raise StudyError("the reference's netlist has no single '.ends iref'")
    for old, new in setting.get("edits", []):
        if text.count(old) != 1:
            raise StudyError(f"the reference's netlist has no single '{old}'")
        text = text.replace(old, new)
    return text.replace(".ends iref\n", "\n".join(lines) + "\n.ends iref\n")


def run_decks(folder, netlist_path="cells/iref.spice"):
    netlist = reference.read_text(netlist_path, "schematic").replace("\r", "")
    points = reference.settle_points()
    written = 0
    for point in POINTS:
        names = ["dc_header_ua", "supply_v", "vr_v"] + [f"node_{node}" for node in EVERY_NODE]
        try:
            figures = reference.read_figures(os.path.join(folder, f"op_{point}.out"), names, "DC point")
        except reference.BenchError as error:
            raise StudyError(str(error))
        values = {node: figures[f"node_{node}"] for node in EVERY_NODE}
        for variant in VARIANTS:
            run = f"{variant}_{point}"
            with open(os.path.join(folder, f"{run}.spice"), "w") as handle:
                handle.write(preset_netlist(netlist, values, variant))
            includes = "".join(f".include cells/{cell}.spice\n" for cell in CELLS)
            with open(os.path.join(folder, f"{run}.sp"), "w") as handle:
                handle.write(f"* Preset study, {variant}, {point}\n{reference.point_libraries(points[point])}"
                             f".include {folder}/{run}.spice\n{includes}\n"
                             f".control\nset run = {run}\n.endc\n\n.include benches/iref/preset.inc\n.end\n")
            written += 1
    return [f"written {written} preset decks in {folder}"]


def settling(folder, run, supply):
    """Header current over its DC value at 30 ns, and the worst from 30 ns to the run's end, from 1 ns means."""
    try:
        figures = reference.read_figures(os.path.join(folder, f"{run}.out"), ["dc_header_ua", "supply_v", "stop_ns"],
                                         "preset run")
        wave = reference.read_wave(os.path.join(folder, f"{run}.wave"), COLUMNS)
    except reference.BenchError as error:
        raise StudyError(str(error))
    if abs(figures["supply_v"] - supply) > reference.RAIL_TOLERANCE_V:
        raise StudyError(f"{run}: supply_v is {figures['supply_v']:g}, not {supply:g}")
    if abs(1e9 * wave["time"][-1] - RUN_NS) > reference.STOP_TOLERANCE_NS:
        raise StudyError(f"{run}: the run stopped at {1e9 * wave['time'][-1]:g} ns, not {RUN_NS} ns")
    if figures["dc_header_ua"] <= 0:
        raise StudyError(f"{run}: the DC point's header current is {figures['dc_header_ua']:g} uA")
    _, ratios = reference.window_ratios(wave["time"], wave["header"], figures["dc_header_ua"], FROM_NS,
                                        RUN_NS - reference.SETTLE_WINDOW_NS)
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))
    return ratios[0], worst


def check(folder):
    points = reference.settle_points()
    lines = ["header current over its DC value at 30 ns / the farthest from 1 between 30 and "
             f"{RUN_NS} ns, nodes held from EN"]
    lines.append(f"{'variant':<24} " + " ".join(f"{point:>15}" for point in POINTS))
    for variant in VARIANTS:
        cells = []
        for point in POINTS:
            at_30, worst = settling(folder, f"{variant}_{point}", points[point]["supply"])
            cells.append(f"{at_30:.3f}/{worst:.3f}")
        lines.append(f"{variant:<24} " + " ".join(f"{cell:>15}" for cell in cells))
    for variant, setting in VARIANTS.items():
        offsets = ", ".join(f"{NODE_NAMES[node]} {1000 * value:+g} mV" for node, value in setting.get("offsets", {}).items())
        held = ", ".join(NODE_NAMES[node] for node in setting["nodes"])
        edits = {0: "", 1: ", tail boost held off", 2: ", tail boost and weak start held off"}[len(setting.get("edits", []))]
        lines.append(f"{variant}: {held} for {setting['ns']:g} ns" + (f", {offsets}" if offsets else "") + edits)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="preset", description=__doc__)
    parser.add_argument("step", choices=["ops", "decks", "check"])
    parser.add_argument("--runs", required=True, help="folder of the study's decks and runs")
    parser.add_argument("--netlist", default="cells/iref.spice", help="the reference's schematic, for decks")
    options = parser.parse_args(argv)
    try:
        if options.step == "ops":
            lines = op_decks(options.runs)
        elif options.step == "decks":
            lines = run_decks(options.runs, options.netlist)
        else:
            lines = check(options.runs)
    except (StudyError, reference.BenchError) as error:
        print(f"iref-preset: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
