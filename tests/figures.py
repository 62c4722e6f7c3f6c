"""Tests of benches/primitives/figures.py; writes build/tests/figures.txt."""

import math
import os
import re
import shutil
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "primitives", "figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "figures")
WORK = os.path.join(ROOT, "build", "tests", "figures")

# Hand values of the made-up inputs in tests/cases/figures, worked out here
THERMAL_27 = 8.617333262e-5 * 300.15
THERMAL_125 = 8.617333262e-5 * 398.15
RPPD_UNIT = 250 * 10 / (2 + 0.01 + 0.01) + 2 * 40 / 2
HAND = {
    "mirror_ratio": 8 / 2,
    "mirror_ratio_bias_p": 8 / 2,
    "pair_offset_sigma_mv": 1000 * math.sqrt(2 / 4) * math.hypot(
        0.004 / math.sqrt(4), 0.050 * math.sqrt(0.006 ** 2 / 4 + (0.002 / 4) ** 2 + (0.001 / 1) ** 2)),
    "npn_dvbe_27_mv": 1000 * 1.02 * THERMAL_27 * math.log(24),
    "npn_dvbe_125_mv": 1000 * 1.02 * (1 + 0.0002 * 98) * THERMAL_125 * math.log(24),
    "r1_kohm": 5 * RPPD_UNIT / 1000,
    "r2a_kohm": 20 * RPPD_UNIT / 1000,
    "r2b_kohm": 20 * RPPD_UNIT / 1000,
    "mim_c_ff": 2 * (1.2 * 20 * 10 + 0.05 * 2 * (20 + 10)) + 10 + 2,
}
TOLERANCE = {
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
DECK = {
    "mirror_ratio": "mirror",
    "mirror_ratio_bias_p": "mirror",
    "pair_offset_sigma_mv": "pair",
    "pair_samples": "pair",
    "npn_dvbe_27_mv": "npn",
    "npn_dvbe_125_mv": "npn",
    "r1_kohm": "rstring",
    "r2a_kohm": "rstring",
    "r2b_kohm": "rstring",
    "mim_c_ff": "mim",
}


class Case:
    """A copy of the made-up inputs for one test."""

    def __init__(self, name):
        self.path = os.path.join(WORK, name)
        shutil.rmtree(self.path, ignore_errors=True)
        shutil.copytree(CASES, self.path)

    def file(self, *parts):
        return os.path.join(self.path, *parts)

    def edit(self, relative, old, new):
        path = self.file(relative)
        with open(path) as handle:
            text = handle.read()
        check(old in text, f"{relative} holds no '{old}'")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def drop_line(self, relative, pattern):
        path = self.file(relative)
        with open(path) as handle:
            lines = handle.readlines()
        kept = [line for line in lines if not re.search(pattern, line)]
        check(len(kept) == len(lines) - 1, f"'{pattern}' is not one line of {relative}")
        with open(path, "w") as handle:
            handle.writelines(kept)

    def set_figure(self, name, value):
        path = self.file("results", DECK[name] + ".out")
        with open(path) as handle:
            text = handle.read()
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
        check(count == 1, f"{name} is not in {path}")
        with open(path, "w") as handle:
            handle.write(text)

    def run(self):
        return subprocess.run(
            [sys.executable, SCRIPT, "--params", self.file("params.tcl"), "--models", self.file("models"),
             "--extracted", self.file("extracted"), "--results", self.file("results")],
            capture_output=True, text=True)


def check(condition, message):
    if not condition:
        raise AssertionError(message)


def passes(result):
    check(result.returncode == 0, f"exit {result.returncode}: {result.stderr}")


def fails(result, message):
    check(result.returncode == 1, f"exit {result.returncode}: {result.stdout}{result.stderr}")
    check(message in result.stderr, f"'{message}' not in: {result.stderr}")


def row(result, name):
    found = [line.split() for line in result.stdout.splitlines() if line.startswith(name + " ")]
    check(len(found) == 1, f"no row {name} in: {result.stdout}")
    return found[0]


# Cases

def test_made_up_inputs_pass_with_every_row():
    result = Case("pass").run()
    passes(result)
    for name, hand in HAND.items():
        cells = row(result, name)
        check(math.isclose(float(cells[2]), hand, rel_tol=1e-4), f"{name}: hand {cells[2]}, not {hand:.6g}")
        check(cells[-1] == "yes", cells)
    check(row(result, "mim_wiring_ff")[1] == "12", "the wiring is not the 12 fF of PCORE to VDD")


def make_limit_test(name, factor, inside):
    def test():
        for sign in (1, -1):
            value = HAND[name] * (1 + sign * factor * TOLERANCE[name])
            case = Case(f"{name}_{'inside' if inside else 'past'}_{'high' if sign > 0 else 'low'}")
            case.set_figure(name, f"{value:.9e}")
            result = case.run()
            if inside:
                passes(result)
            else:
                fails(result, f"figures: {name} is ")
                check("outside" in result.stderr, result.stderr)
    return test


for _name in HAND:
    globals()[f"test_{_name}_just_inside_both_sides"] = make_limit_test(_name, 0.98, True)
    globals()[f"test_{_name}_just_past_both_sides"] = make_limit_test(_name, 1.02, False)


def test_negative_dvbe_of_swapped_nodes_fails():
    case = Case("swapped_npn")
    case.set_figure("npn_dvbe_27_mv", f"{-HAND['npn_dvbe_27_mv']:.6e}")
    fails(case.run(), "figures: npn_dvbe_27_mv is -83.")


def test_inverted_mirror_ratio_fails():
    case = Case("inverted_mirror")
    case.set_figure("mirror_ratio", "2.500000e-01")
    fails(case.run(), "figures: mirror_ratio is 0.25, 0.0625 times its hand value 4")


def test_plain_mirror_ratio_at_bias_p_fails():
    case = Case("plain_mirror")
    case.set_figure("mirror_ratio_bias_p", "4.704000e+00")
    fails(case.run(), "figures: mirror_ratio_bias_p is 4.704, 1.1760 times its hand value 4")


def test_doubled_capacitance_fails():
    case = Case("doubled_mim")
    case.set_figure("mim_c_ff", f"{2 * HAND['mim_c_ff']:.6e}")
    fails(case.run(), "figures: mim_c_ff is 996,")


def test_samples_at_least_pass_and_one_fewer_fail():
    case = Case("samples_200")
    case.set_figure("pair_samples", "2.000000e+02")
    passes(case.run())
    case = Case("samples_199")
    case.set_figure("pair_samples", "1.990000e+02")
    fails(case.run(), "figures: the pair deck ran 199 mismatch samples, under the 200 its figure needs")


def test_missing_line_fails():
    case = Case("missing_line")
    case.drop_line(os.path.join("results", "rstring.out"), r"^r2b_kohm ")
    fails(case.run(), "rstring.out: no line 'r2b_kohm = ...'")


def test_line_printed_twice_fails():
    case = Case("twice")
    case.edit(os.path.join("results", "mim.out"), "mim_c_ff = 4.985000e+02\n",
              "mim_c_ff = 4.985000e+02\nmim_c_ff = 4.985000e+02\n")
    fails(case.run(), "mim.out: 'mim_c_ff' is printed 2 times")


def test_garbled_number_fails():
    case = Case("garbled")
    case.set_figure("r1_kohm", "6.39e+0x")
    fails(case.run(), "rstring.out: 'r1_kohm = 6.39e+0x' is not a number")


def test_nan_fails():
    case = Case("nan")
    case.set_figure("npn_dvbe_125_mv", "nan")
    fails(case.run(), "npn.out: 'npn_dvbe_125_mv = nan' is not a number")


def test_missing_output_file_fails():
    case = Case("missing_output")
    os.remove(case.file("results", "npn.out"))
    fails(case.run(), "figures: no output of the npn deck: ")


def test_missing_model_parameter_fails():
    case = Case("missing_tnf")
    case.drop_line(os.path.join("models", "sg13g2_hbt_mod.lib"), r"^\+ tnf ")
    fails(case.run(), "sg13g2_hbt_mod.lib: no tnf of npn13G2_NX_vbic")


def test_missing_mismatch_parameter_fails():
    case = Case("missing_delvto")
    case.drop_line(os.path.join("models", "sg13g2_moslv_mismatch.lib"), r"nmos_delvto_mm")
    fails(case.run(), "sg13g2_moslv_mismatch.lib: no sg13g2_lv_nmos_delvto_mm")


def test_sheet_resistance_of_another_corner_is_not_taken():
    case = Case("missing_typical_rsh")
    case.drop_line(os.path.join("models", "cornerRES.lib"), r"rsh_rppd  = 250")
    fails(case.run(), "cornerRES.lib: no rsh_rppd in res_typ")


def test_missing_model_file_fails():
    case = Case("missing_file")
    os.remove(case.file("models", "capacitors_mod.lib"))
    fails(case.run(), "figures: cannot read kit file ")


def test_capacitance_model_not_on_cap_carea_fails():
    case = Case("cj_retyped")
    case.edit(os.path.join("models", "capacitors_mod.lib"), "CJ=cap_carea", "CJ=1.5E-15")
    fails(case.run(), "capacitors_mod.lib: CJ of cmim_core is not cap_carea")


def test_missing_size_in_params_fails():
    case = Case("missing_size")
    case.drop_line("params.tcl", r"iref_r1\(units\)")
    fails(case.run(), "params.tcl: no iref_r1(units)")


def test_garbled_size_in_params_fails():
    case = Case("garbled_size")
    case.edit("params.tcl", "set iref_npn(ratio) 24", "set iref_npn(ratio) eight")
    fails(case.run(), "params.tcl: iref_npn(ratio) is 'eight', not a number")


def test_missing_extracted_netlist_fails():
    case = Case("missing_netlist")
    os.remove(case.file("extracted", "iref_cc.spice"))
    fails(case.run(), "figures: cannot read extracted netlist ")


def test_netlist_without_units_fails():
    case = Case("no_units")
    case.drop_line(os.path.join("extracted", "iref_cc.spice"), r"^X0 ")
    case.drop_line(os.path.join("extracted", "iref_cc.spice"), r"^X1 ")
    fails(case.run(), "iref_cc.spice: iref_cc holds no cap_cmim")


def test_garbled_wiring_capacitor_fails():
    case = Case("garbled_wiring")
    case.edit(os.path.join("extracted", "iref_cc.spice"), "Cw0 PCORE VDD 1e-14", "Cw0 PCORE VDD ten")
    fails(case.run(), "iref_cc.spice: cannot read 'Cw0 PCORE VDD ten'")


def main():
    return suite.run("figures", globals(), WORK)


if __name__ == "__main__":
    sys.exit(main())
