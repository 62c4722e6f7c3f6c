"""Compares the primitives' simulated figures with hand values from params.tcl and the kit's models."""

import argparse
import math
import os
import re
import sys

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Figures that each deck prints
DECKS = {
    "mirror": ["mirror_ratio", "mirror_ratio_bias_p", "mirror_slope_pct", "mirror_vgs_mv", "mirror_ncopy_mv"],
    "pair": ["pair_samples", "pair_offset_sigma_mv", "pair_offset_mean_mv", "pair_id_over_gm_mv"],
    "npn": ["npn_dvbe_27_mv", "npn_dvbe_125_mv", "npn_vbe_27_mv"],
    "rstring": ["r1_kohm", "r2a_kohm", "r2b_kohm"],
    "mim": ["mim_c_ff", "mim_c_total_ff"],
}

# Relative tolerances, whose reasons doc/library.rst gives
TOLERANCES = {
    "mirror_ratio": 0.01,
    "mirror_ratio_bias_p": 0.01,
    "pair_offset_sigma_mv": 0.15,
    "npn_dvbe_27_mv": 0.015,
    "npn_dvbe_125_mv": 0.015,
    "r1_kohm": 0.005,
    "r2a_kohm": 0.005,
    "r2b_kohm": 0.005,
    "mim_c_ff": 0.01,
}

# Figures printed for the record and not compared
RECORDED = ["mirror_slope_pct", "mirror_vgs_mv", "mirror_ncopy_mv", "pair_offset_mean_mv",
            "pair_id_over_gm_mv", "npn_vbe_27_mv", "mim_c_total_ff"]

LEAST_SAMPLES = 200


class FigureError(Exception):
    pass


# Inputs

def read_text(path, what):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {what} {path}: {error.strerror}")


def read_params(path):
    """The set NAME(KEY) VALUE lines of params.tcl, a braced value as a dict,
    or as a list where it holds only numbers."""
    params = {}
    for line in read_text(path, "parameter file").splitlines():
        match = re.match(r"\s*set\s+(\w+)\((\w+)\)\s+(\{[^}]*\}|\S+)\s*$", line)
        if not match:
            continue
        name, key, value = match.groups()
        if value.startswith("{"):
            words = value[1:-1].split()
            if all(re.fullmatch(r"[-+.\de]+", word) for word in words):
                params[(name, key)] = words
                continue
            if len(words) % 2:
                raise FigureError(f"{path}: {name}({key}) is not a list of keys and values")
            value = dict(zip(words[0::2], words[1::2]))
        params[(name, key)] = value
    return params


def param_number(params, path, name, key, field=None):
    label = f"{name}({key})" + (f" {field}" if field else "")
    if (name, key) not in params:
        raise FigureError(f"{path}: no {label}")
    value = params[(name, key)]
    if field is not None:
        if not isinstance(value, dict) or field not in value:
            raise FigureError(f"{path}: no {label}")
        value = value[field]
    if isinstance(value, dict):
        raise FigureError(f"{path}: {label} is a list, not a number")
    try:
        number = float(value)
    except ValueError:
        raise FigureError(f"{path}: {label} is '{value}', not a number")
    if not math.isfinite(number) or number <= 0:
        raise FigureError(f"{path}: {label} is '{value}', not a positive number")
    return number


def section(text, path, start, end, what):
    """The lines between the first match of start and the next match of end."""
    opening = re.search(start, text, re.IGNORECASE | re.MULTILINE)
    if not opening:
        raise FigureError(f"{path}: no {what}")
    closing = re.compile(end, re.IGNORECASE | re.MULTILINE).search(text, opening.end())
    if not closing:
        raise FigureError(f"{path}: {what} does not end")
    return text[opening.end():closing.start()]


def kit_number(text, path, pattern, what):
    found = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise FigureError(f"{path}: no {what}")
    if len(set(found)) > 1:
        raise FigureError(f"{path}: {what} is given more than once, as {', '.join(sorted(set(found)))}")
    return float(found[0])


def assignment(name):
    return rf"(?<![\w.]){name}\s*=\s*({NUMBER})(?![\w.])"


def read_kit(models):
    """The kit's model parameters that the hand values use."""
    kit = {}

    path = os.path.join(models, "sg13g2_moslv_mismatch.lib")
    text = read_text(path, "kit file")
    for field in ("delvto", "factuo", "dw", "dl"):
        name = f"sg13g2_lv_nmos_{field}_mm"
        kit[name] = kit_number(text, path, r"^\s*\.param\s+" + assignment(name), name)

    path = os.path.join(models, "sg13g2_hbt_mod.lib")
    text = read_text(path, "kit file")
    model = section(text, path, r"^\s*\.model\s+npn13G2_NX_vbic\b", r"^\s*\.ends\b", "model npn13G2_NX_vbic")
    for name in ("nf", "tnf", "tnom"):
        kit[f"npn_{name}"] = kit_number(model, path, r"^\+\s*" + assignment(name), f"{name} of npn13G2_NX_vbic")

    path = os.path.join(models, "cornerRES.lib")
    text = read_text(path, "kit file")
    typical = section(text, path, r"^\s*\.lib\s+res_typ\s*$", r"^\s*\.endl\b", "section res_typ")
    kit["rsh_rppd"] = kit_number(typical, path, r"^\s*\.param\s+" + assignment("rsh_rppd"), "rsh_rppd in res_typ")

    path = os.path.join(models, "resistors_mod.lib")
    text = read_text(path, "kit file")
    subcircuit = section(text, path, r"^\s*\.subckt\s+rppd\b", r"^\s*\.ends\b", "subcircuit rppd")
    kit["rppd_weff"] = kit_number(subcircuit, path, rf"^\+\s*weff\s*=\s*w\s*\+\s*({NUMBER})\s*$",
                                  "weff = w + offset of rppd")
    kit["rppd_rzspec"] = kit_number(subcircuit, path, r"^\+\s*" + assignment("rzspec"), "rzspec of rppd")
    model = section(subcircuit, path, r"^\s*\.model\s+res_rppd\b", r"^\s*$|^\s*\.ends\b", "model res_rppd")
    kit["rppd_xw_um"] = kit_number(model, path, r"^\+\s*" + assignment("xw"), "xw of res_rppd")

    path = os.path.join(models, "cornerCAP.lib")
    text = read_text(path, "kit file")
    typical = section(text, path, r"^\s*\.lib\s+cap_typ\s*$", r"^\s*\.endl\b", "section cap_typ")
    kit["cap_carea"] = kit_number(typical, path, r"^\s*\.param\s+" + assignment("cap_carea"), "cap_carea in cap_typ")

    path = os.path.join(models, "capacitors_mod.lib")
    text = read_text(path, "kit file")
    model = section(text, path, r"^\s*\.model\s+cmim_core\b", r"$", "model cmim_core")
    if not re.search(r"(?<![\w.])CJ\s*=\s*cap_carea(?![\w.])", model, re.IGNORECASE):
        raise FigureError(f"{path}: CJ of cmim_core is not cap_carea")
    kit["cmim_cjsw"] = kit_number(model, path, assignment("CJSW"), "CJSW of cmim_core")
    return kit


def read_wiring(path):
    """Capacitance in fF between PCORE and VDD that Magic extracted outside the cap_cmim units."""
    text = read_text(path, "extracted netlist")
    body = section(text, path, r"^\s*\.subckt\s+iref_cc\b", r"^\s*\.ends\b", "subcircuit iref_cc")
    if not re.search(r"^\s*x\S*\s.*\bcap_cmim\b", body, re.IGNORECASE | re.MULTILINE):
        raise FigureError(f"{path}: iref_cc holds no cap_cmim")
    wiring = 0.0
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise FigureError(f"{path}: cannot read '{line.strip()}'")
        try:
            value = float(words[3])
        except ValueError:
            raise FigureError(f"{path}: cannot read '{line.strip()}'")
        if {words[1], words[2]} == {"PCORE", "VDD"}:
            wiring += value / 1e-15
    return wiring


def read_outputs(results):
    """The name = value lines that the decks printed, one file for each deck."""
    values = {}
    for deck, names in DECKS.items():
        path = os.path.join(results, deck + ".out")
        if not os.path.isfile(path):
            raise FigureError(f"no output of the {deck} deck: {path}")
        lines = read_text(path, "deck output").splitlines()
        for name in names:
            found = [line for line in lines if re.match(rf"{name}\s*=", line)]
            if not found:
                raise FigureError(f"{path}: no line '{name} = ...'")
            if len(found) > 1:
                raise FigureError(f"{path}: '{name}' is printed {len(found)} times")
            text = found[0].split("=", 1)[1].strip()
            if not re.fullmatch(NUMBER, text):
                raise FigureError(f"{path}: '{found[0].strip()}' is not a number")
            value = float(text)
            if not math.isfinite(value):
                raise FigureError(f"{path}: '{found[0].strip()}' is not a number")
            values[name] = value
    return values


# Hand values

def hand_values(params, params_path, kit, wiring, pair_id_over_gm_mv):
    def number(name, key, field=None):
        return param_number(params, params_path, name, key, field)

    hand = {}
    hand["mirror_ratio"] = number("core_nmirror", "output") / number("core_nmirror", "reference")
    hand["mirror_ratio_bias_p"] = hand["mirror_ratio"]

    # Pelgrom's law for n fingers of W x L a side, each with its own draws
    fingers = number("iref_pair", "units") * number("unit", "nmos", "fingers")
    w = number("unit", "nmos", "w")
    l = number("unit", "nmos", "l")
    area = w * l
    sigma_vt = kit["sg13g2_lv_nmos_delvto_mm"] / math.sqrt(area)
    sigma_beta = math.sqrt(kit["sg13g2_lv_nmos_factuo_mm"] ** 2 / area
                           + (kit["sg13g2_lv_nmos_dw_mm"] * 1e6 / w) ** 2
                           + (kit["sg13g2_lv_nmos_dl_mm"] * 1e6 / l) ** 2)
    per_device = math.hypot(sigma_vt, pair_id_over_gm_mv / 1000 * sigma_beta)
    hand["pair_offset_sigma_mv"] = 1000 * math.sqrt(2 / fingers) * per_device

    ratio = number("iref_npn", "ratio")
    for temperature in (27, 125):
        nf = kit["npn_nf"] * (1 + kit["npn_tnf"] * (temperature - kit["npn_tnom"]))
        thermal = BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)
        hand[f"npn_dvbe_{temperature}_mv"] = 1000 * nf * thermal * math.log(ratio)

    w = number("unit", "rppd", "w")
    l = number("unit", "rppd", "l")
    unit = kit["rsh_rppd"] * l / (w + kit["rppd_weff"] * 1e6 + kit["rppd_xw_um"]) + 2 * kit["rppd_rzspec"] * 1e6 / w
    hand["r1_kohm"] = number("iref_r1", "units") * unit / 1000
    hand["r2a_kohm"] = hand["r2b_kohm"] = number("iref_r2", "units") * unit / 1000

    w = number("iref_cc", "w")
    l = number("iref_cc", "l")
    unit = (kit["cap_carea"] * w * l + kit["cmim_cjsw"] * 2 * (w + l)) / 1e-15
    hand["mim_units_ff"] = number("iref_cc", "units") * unit
    hand["mim_c_ff"] = hand["mim_units_ff"] + wiring
    return hand


# Comparison

def compare(values, hand):
    rows = []
    failures = []
    for name, tolerance in TOLERANCES.items():
        ratio = values[name] / hand[name]
        ok = abs(ratio - 1) <= tolerance
        rows.append((name, values[name], hand[name], ratio, tolerance, ok))
        if not ok:
            failures.append(f"{name} is {values[name]:.6g}, {ratio:.4f} times its hand value "
                            f"{hand[name]:.6g}, outside {100 * tolerance:g}%")
    return rows, failures


def table(rows, values, hand, wiring):
    lines = [f"{'figure':<22} {'simulated':>12} {'hand':>12} {'ratio':>8} {'tolerance':>10}  ok"]
    for name, simulated, expected, ratio, tolerance, ok in rows:
        lines.append(f"{name:<22} {simulated:12.5g} {expected:12.5g} {ratio:8.4f} "
                     f"{100 * tolerance:9g}%  {'yes' if ok else 'NO'}")
    lines.append("")
    lines.append("recorded, not compared")
    for name in RECORDED:
        lines.append(f"{name:<22} {values[name]:12.5g}")
    lines.append(f"{'mim_units_ff':<22} {hand['mim_units_ff']:12.5g}   hand, the cap_cmim units alone")
    lines.append(f"{'mim_wiring_ff':<22} {wiring:12.5g}   PCORE to VDD outside the units, from the extracted netlist")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figures", description=__doc__)
    parser.add_argument("--params", required=True, help="design/ringosc/params.tcl")
    parser.add_argument("--models", required=True, help="the kit's ngspice models folder")
    parser.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    parser.add_argument("--results", required=True, help="folder of the decks' outputs")
    parser.add_argument("--table", help="file for the table")
    options = parser.parse_args(argv)

    try:
        params = read_params(options.params)
        kit = read_kit(options.models)
        wiring = read_wiring(os.path.join(options.extracted, "iref_cc.spice"))
        values = read_outputs(options.results)
        samples = values["pair_samples"]
        if samples != int(samples) or samples < LEAST_SAMPLES:
            raise FigureError(f"the pair deck ran {samples:g} mismatch samples, under the {LEAST_SAMPLES} its figure needs")
        hand = hand_values(params, options.params, kit, wiring, values["pair_id_over_gm_mv"])
        rows, failures = compare(values, hand)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    text = table(rows, values, hand, wiring)
    print(text)
    if options.table:
        with open(options.table, "w") as handle:
            print(text, file=handle)
    for failure in failures:
        print(f"figures: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
