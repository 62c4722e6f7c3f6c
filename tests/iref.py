"""Tests of benches/iref/reference.py; writes build/tests/iref.txt."""

import os
import shutil
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "iref", "reference.py")
CASES = os.path.join(ROOT, "tests", "cases", "iref")
WORK = os.path.join(ROOT, "build", "tests", "iref")

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = ["1.08", "1.2", "1.32"]
RAILS = {"tt": (0.76, 0.76), "ss": (0.83, 0.83), "ff": (0.71, 0.65), "sf": (0.76, 0.76), "fs": (0.76, 0.76)}
POINTS = {
    "tt": (1.2, 0.76), "ss": (1.08, 0.83), "ff": (1.32, 0.65), "sf": (1.2, 0.76), "fs": (1.2, 0.76),
    "ss_high": (1.32, 0.83), "ff_cold": (1.32, 0.71),
    "ramp_ss": (1.08, 0.83), "ramp_tt": (1.08, 0.76), "ramp_ff": (1.08, 0.71),
}
RAMP_POINTS = ("ramp_ss", "ramp_tt", "ramp_ff")

# tests/cases/iref/law.txt asks for 400 uA and -800 ppm/K
ASKED_UA = 400.0
ASKED_PPM_K = -800.0


def currents(slope_ppm_k, nominal=ASKED_UA):
    """Header currents at -40, 27 and 125 C for a slope over 165 K."""
    half = slope_ppm_k * 1e-6 * nominal * 165 / 2
    return {-40: nominal - half, 27: nominal, 125: nominal + half}


class Case:
    """Made-up runs for one test: every law run at -800 ppm/K and 400 uA, and
    every start-up run settled 5 ns after EN, 1.01 times its final current at
    30 ns, at 400 uA, and 1.005 times the DC point's current at 600 ns."""

    def __init__(self, name):
        self.path = os.path.join(WORK, name)
        shutil.rmtree(self.path, ignore_errors=True)
        shutil.copytree(CASES, self.path)
        self.runs = os.path.join(self.path, "runs")
        os.makedirs(self.runs)
        self.law = {}
        for corner in CORNERS:
            self.law[corner] = {}
            for supply in SUPPLIES:
                self.set_slope(corner, supply, ASKED_PPM_K, write=False)
            self.write_law(corner)
        for point in POINTS:
            self.write_start(point)

    def file(self, *parts):
        return os.path.join(self.path, *parts)

    def set_slope(self, corner, supply, slope_ppm_k, nominal=ASKED_UA, write=True):
        for celsius, current in currents(slope_ppm_k, nominal).items():
            self.set_law(corner, celsius, supply, header_ua=current, copy_ua=current / 20, write=False)
        if write:
            self.write_law(corner)

    def set_law(self, corner, celsius, supply, write=True, **figures):
        point = self.law[corner].setdefault((celsius, supply), {
            "header_ua": ASKED_UA, "a_v": {-40: 0.75, 27: 0.65, 125: 0.5}[celsius],
            "vr_v": RAILS[corner][0] + (celsius + 40) * (RAILS[corner][1] - RAILS[corner][0]) / 165,
            "filter_mv": 1.5, "copy_ua": ASKED_UA / 20})
        point.update(figures)
        if write:
            self.write_law(corner)

    def write_law(self, corner):
        lines = ["Note: made up for the tests, in ngspice's form"]
        for celsius in TEMPERATURES:
            for supply in SUPPLIES:
                lines.append(f"Doing analysis at TEMP = {celsius:.6f} and TNOM = 27.000000")
                for figure, value in self.law[corner][(celsius, supply)].items():
                    lines.append(f"{figure}_{celsius}_{supply} = {value:g}" if isinstance(value, float)
                                 else f"{figure}_{celsius}_{supply} = {value}")
        with open(os.path.join(self.runs, f"law_{corner}.out"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def write_start(self, point, settling_ns=5.0, early=1.01, final_ua=400.0, final=1.005, stop_ns=None,
                    columns="time v(en) v(bias_p) header", extra=None):
        """A start-up run from breakpoints. EN crosses VDD/2 at 1.05 ns; BIAS_P
        falls from 10 mV above its final value to it over the nanosecond
        around the settling time, so it enters the 5 mV band exactly then;
        the header current is early x final from 29 to 31 ns and final from
        40 ns on."""
        if stop_ns is None:
            stop_ns = 15000.0 if point in RAMP_POINTS else 600.0
        supply, rail = POINTS[point]
        bias = supply - 0.5
        settled = 1.05 + settling_ns
        en = [(0, 0), (1.0, 0), (1.1, supply), (stop_ns, supply)]
        bias_p = [(0, supply), (1.1, supply), (settled - 0.5, bias + 0.010), (settled + 0.5, bias),
                  (stop_ns, bias)]
        header = [(0, 0), (1.1, 0), (29, early * final_ua), (31, early * final_ua), (40, final_ua),
                  (stop_ns, final_ua)]
        times = sorted({t for wave in (en, bias_p, header) for t, _ in wave if t <= stop_ns})
        rows = [columns]
        for t in times:
            rows.append(" ".join(f"{value:.9e}" for value in (
                t * 1e-9, at(en, t), at(bias_p, t), at(header, t) * 1e-6)))
        if extra:
            rows.append(extra)
        with open(os.path.join(self.runs, f"start_{point}.wave"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
        dc = final_ua / final if final else final_ua
        with open(os.path.join(self.runs, f"start_{point}.out"), "w") as handle:
            handle.write("Note: made up for the tests, in ngspice's form\n"
                         f"dc_header_ua = {dc:.9g}\ndc_filter_mv = 1.5\nsupply_v = {supply:g}\nvr_v = {rail:g}\n"
                         f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nstop_ns = {stop_ns:g}\n"
                         "end_filter_mv = -0.25\n")

    def edit(self, relative, old, new):
        path = os.path.join(self.runs, relative)
        with open(path) as handle:
            text = handle.read()
        check(old in text, f"{relative} holds no '{old}'")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, 1))

    def run(self, bench, *extra):
        arguments = [sys.executable, SCRIPT, bench, "--runs", self.runs]
        if bench in ("law", "fault"):
            arguments += ["--law", self.file("law.txt")]
        if bench == "fault":
            arguments += ["--npn", self.file("iref_npn_ratio1.spice")]
        return subprocess.run(arguments + list(extra), capture_output=True, text=True)


def at(wave, t):
    """A piecewise-linear wave at time t."""
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return wave[-1][1]


def check(condition, message):
    if not condition:
        raise AssertionError(message)


def passes(result):
    check(result.returncode == 0, f"exit {result.returncode}: {result.stdout}{result.stderr}")


def misses(result, *rows):
    """Exit 2, and every row among the printed miss rows and no other."""
    check(result.returncode == 2, f"exit {result.returncode}: {result.stdout}{result.stderr}")
    printed = [line for line in result.stdout.splitlines() if line.startswith("miss:")]
    check(len(printed) == len(rows), f"{len(printed)} miss rows, not {len(rows)}: {printed}")
    for row in rows:
        check(any(line.startswith(row) for line in printed), f"no miss row '{row}' in: {printed}")


def fails(result, message):
    check(result.returncode == 1, f"exit {result.returncode}: {result.stdout}{result.stderr}")
    check(message in result.stderr, f"'{message}' not in: {result.stderr}")


def line(result, start):
    found = [text for text in result.stdout.splitlines() if text.startswith(start)]
    check(len(found) == 1, f"no line '{start}' in: {result.stdout}")
    return found[0]


# Law

def test_law_at_the_asked_slope_passes():
    result = Case("law_nominal").run("law")
    passes(result)
    check(line(result, "tt      1.08").split()[2:6] == ["426.4", "400.0", "373.6", "-800"],
          line(result, "tt      1.08"))
    check("ratio 1.000" in line(result, "header current at tt, 27 C, 1.2 V"), result.stdout)
    check(line(result, "iref-law:") == "iref-law: 0 misses", result.stdout)


def test_law_slope_just_past_both_sides():
    for slope in (ASKED_PPM_K - 151, ASKED_PPM_K + 151):
        case = Case(f"law_past_{slope:+.0f}")
        case.set_slope("ss", "1.32", slope)
        result = case.run("law")
        misses(result, "miss:iref_law:ss:1.32:slope")
        check(f"{slope:+.0f} ppm/K, {slope - ASKED_PPM_K:+.0f} off the asked -800, limit 150" in result.stdout,
              result.stdout)


def test_law_slope_just_inside_both_sides():
    for slope in (ASKED_PPM_K - 149, ASKED_PPM_K + 149):
        case = Case(f"law_inside_{slope:+.0f}")
        case.set_slope("ss", "1.32", slope)
        passes(case.run("law"))


def test_law_slope_at_other_supply_is_not_compared():
    case = Case("law_nominal_supply")
    case.set_slope("ff", "1.2", ASKED_PPM_K + 400)
    passes(case.run("law"))


def test_law_largest_error_first_corner():
    case = Case("law_worst_first")
    case.set_slope("ss", "1.08", ASKED_PPM_K + 130)
    case.set_slope("ff", "1.08", ASKED_PPM_K - 120)
    result = case.run("law")
    passes(result)
    check(line(result, "largest slope error") == "largest slope error +130 ppm/K at ss, 1.08 V", result.stdout)


def test_law_largest_error_second_corner():
    case = Case("law_worst_second")
    case.set_slope("ss", "1.08", ASKED_PPM_K + 120)
    case.set_slope("ff", "1.08", ASKED_PPM_K - 130)
    result = case.run("law")
    passes(result)
    check(line(result, "largest slope error") == "largest slope error -130 ppm/K at ff, 1.08 V", result.stdout)


def test_law_predicted_current_just_past_both_sides():
    for ratio in (1.151, 0.849):
        case = Case(f"law_predicted_{ratio}")
        case.set_law("tt", 27, "1.2", header_ua=ASKED_UA * ratio)
        result = case.run("law")
        misses(result, "miss:iref_law:tt:predicted_current")
        check(f"ratio {ratio:.3f}, limit 15%" in result.stdout, result.stdout)


def test_law_predicted_current_just_inside_both_sides():
    for ratio in (1.149, 0.851):
        case = Case(f"law_predicted_inside_{ratio}")
        case.set_law("tt", 27, "1.2", header_ua=ASKED_UA * ratio)
        passes(case.run("law"))


def test_law_halved_current_is_caught():
    case = Case("law_halved")
    case.set_law("tt", 27, "1.2", header_ua=ASKED_UA / 2)
    misses(case.run("law"), "miss:iref_law:tt:predicted_current  200.0 uA against 400.0 uA predicted, ratio 0.500")


def test_law_dead_reference_is_a_miss_not_a_crash():
    case = Case("law_dead")
    case.set_law("sf", 27, "1.08", header_ua=0.0)
    misses(case.run("law"), "miss:iref_law:sf:1.08:slope  no header current at 27 C (0.0 uA)")


def test_law_misses_file():
    case = Case("law_misses_file")
    case.set_slope("fs", "1.32", 0.0)
    path = case.file("misses.txt")
    result = case.run("law", "--misses", path)
    misses(result, "miss:iref_law:fs:1.32:slope")
    with open(path) as handle:
        check(handle.read() == "miss:iref_law:fs:1.32:slope  +0 ppm/K, +800 off the asked -800, limit 150\n",
              "the misses file")


def test_law_missing_run_fails():
    case = Case("law_missing_run")
    os.remove(os.path.join(case.runs, "law_ff.out"))
    fails(case.run("law"), "iref-law: cannot read law run ")


def test_law_stopped_run_fails():
    case = Case("law_stopped")
    path = os.path.join(case.runs, "law_sf.out")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:len(lines) // 2])
    fails(case.run("law"), "law_sf.out: no line 'a_v_27_1.2 = ...'")


def test_law_empty_value_of_a_failed_point_fails():
    case = Case("law_empty")
    case.set_law("ss", -40, "1.08", a_v="")
    fails(case.run("law"), "law_ss.out: 'a_v_-40_1.08 =' is not a number")


def test_law_garbled_value_fails():
    case = Case("law_garbled")
    case.set_law("tt", 125, "1.32", header_ua="3.7e+0x")
    fails(case.run("law"), "law_tt.out: 'header_ua_125_1.32 = 3.7e+0x' is not a number")


def test_law_value_printed_twice_fails():
    case = Case("law_twice")
    case.edit("law_fs.out", "copy_ua_27_1.2 = 20\n", "copy_ua_27_1.2 = 20\ncopy_ua_27_1.2 = 20\n")
    fails(case.run("law"), "law_fs.out: 'copy_ua_27_1.2' is printed 2 times")


def test_law_wrong_rail_fails():
    case = Case("law_wrong_rail")
    case.set_law("ff", 27, "1.2", vr_v=0.71)
    fails(case.run("law"), "law_ff.out: VR at 27 C, 1.2 V is 0.71 V, not the 0.6856 V of the ff corner")


def test_law_missing_sizing_law_fails():
    case = Case("law_no_sizing")
    os.remove(case.file("law.txt"))
    fails(case.run("law"), "iref-law: cannot read sizing law (make size writes it) ")


def test_law_sizing_law_without_slope_fails():
    case = Case("law_no_slope")
    with open(case.file("law.txt"), "w") as handle:
        handle.write("branch_ua = 10.0000\nheader_ua = 400.000\n")
    fails(case.run("law"), "law.txt: no line 'slope_ppm_k = ...'")


# Start-up

def test_start_within_every_limit_passes():
    result = Case("start_nominal").run("start")
    passes(result)
    check(line(result, "ss ").split() == ["ss", "ss", "-40", "1.08", "0.83", "5.00", "1.0100", "400.0", "398.0",
                                          "1.0050", "-0.25", "+1.50", "ok"], line(result, "ss "))
    check(line(result, "iref-start:") == "iref-start: 0 misses", result.stdout)


def test_start_settling_just_past():
    for point in ("tt", "ss"):
        case = Case(f"start_settling_past_{point}")
        case.write_start(point, settling_ns=10.02)
        result = case.run("start")
        misses(result, f"miss:iref_start:{point}:settling  BIAS_P within 5 mV of its final value 10.02 ns after EN, "
                       "limit 10 ns (DR1)")


def test_start_settling_just_inside():
    case = Case("start_settling_inside")
    case.write_start("tt", settling_ns=9.98)
    case.write_start("ss", settling_ns=9.98)
    passes(case.run("start"))


def test_start_settling_not_limited_at_ff():
    case = Case("start_settling_ff")
    case.write_start("ff", settling_ns=60)
    passes(case.run("start"))


# BIAS_P still falling in the last 10 ns ends 7 mV from its mean there
def test_start_bias_p_not_settled_by_the_end():
    case = Case("start_not_settled")
    case.write_start("tt", settling_ns=595.0)
    misses(case.run("start"), "miss:iref_start:tt:settling  BIAS_P is not within 5 mV of its final value by 600 ns")


def test_start_early_current_just_past_both_sides():
    for point in ("ss", "ff_cold"):
        for early in (1.0201, 0.9799):
            case = Case(f"start_early_past_{point}_{early}")
            case.write_start(point, early=early)
            result = case.run("start")
            misses(result, f"miss:iref_start:{point}:early  header current at 30 ns {early:.4f} of its final value, "
                           "limit 2% (L3)")


def test_start_early_current_just_inside_both_sides():
    for early in (1.0199, 0.9801):
        case = Case(f"start_early_inside_{early}")
        case.write_start("ss", early=early)
        case.write_start("ff_cold", early=early)
        passes(case.run("start"))


def test_start_early_current_not_limited_at_tt():
    case = Case("start_early_tt")
    case.write_start("tt", early=1.25)
    passes(case.run("start"))


def test_start_final_current_just_past_both_sides():
    for point in POINTS:
        for final in (1.0101, 0.9899):
            case = Case(f"start_final_past_{point}_{final}")
            case.write_start(point, final=final)
            stop = 15000 if point in RAMP_POINTS else 600
            misses(case.run("start"), f"miss:iref_start:{point}:final  header current at {stop} ns {final:.4f} "
                                      "of the DC point's, limit 1% (L5)")


def test_start_final_current_just_inside_both_sides():
    for final in (1.0099, 0.9901):
        case = Case(f"start_final_inside_{final}")
        for point in POINTS:
            case.write_start(point, final=final)
        passes(case.run("start"))


def test_start_dead_reference_is_a_miss_not_a_crash():
    case = Case("start_dead")
    case.write_start("ss", final_ua=0.0, final=0.0, early=0.0)
    misses(case.run("start"), "miss:iref_start:ss:early  no header current at 600 ns",
           "miss:iref_start:ss:final  no header current at 600 ns (0.0 uA)")


def test_start_every_miss_of_one_point():
    case = Case("start_every_miss")
    case.write_start("ss", settling_ns=36, early=1.08, final=1.14)
    misses(case.run("start"), "miss:iref_start:ss:settling", "miss:iref_start:ss:early", "miss:iref_start:ss:final")


def test_start_slowest_first_point():
    case = Case("start_slowest_first")
    case.write_start("tt", settling_ns=8)
    case.write_start("ss", settling_ns=7)
    case.write_start("sf", final=1.008)
    case.write_start("fs", final=0.993)
    result = case.run("start")
    passes(result)
    check(line(result, "slowest settling") == "slowest settling at tt, farthest I30/Iend from 1 at tt, "
                                              "farthest Iend/IDC from 1 at sf", result.stdout)


def test_start_slowest_second_point():
    case = Case("start_slowest_second")
    case.write_start("tt", settling_ns=7)
    case.write_start("ss", settling_ns=8)
    case.write_start("sf", final=1.007)
    case.write_start("fs", final=0.992)
    result = case.run("start")
    passes(result)
    check(line(result, "slowest settling").startswith("slowest settling at ss,"), result.stdout)
    check(line(result, "slowest settling").endswith("farthest Iend/IDC from 1 at fs"), result.stdout)


def test_start_stopped_run_fails():
    case = Case("start_stopped")
    case.write_start("ff", stop_ns=300.0)
    fails(case.run("start"), "start_ff.wave: the run stopped at 300 ns, not 600 ns")


def test_start_stop_figure_disagreeing_fails():
    case = Case("start_stop_figure")
    case.edit("start_fs.out", "stop_ns = 600", "stop_ns = 412.5")
    fails(case.run("start"), "start_fs.out: stop_ns is 412.5, not 600")


def test_start_missing_wave_fails():
    case = Case("start_missing_wave")
    os.remove(os.path.join(case.runs, "start_sf.wave"))
    fails(case.run("start"), "iref-start: cannot read waveform ")


def test_start_missing_output_fails():
    case = Case("start_missing_output")
    os.remove(os.path.join(case.runs, "start_ff_cold.out"))
    fails(case.run("start"), "iref-start: cannot read start-up run ")


def test_start_garbled_wave_line_fails():
    case = Case("start_garbled_wave")
    case.write_start("tt", extra="6.01e-07 1.2 0.7 nan")
    fails(case.run("start"), "start_tt.wave line 11: cannot read '6.01e-07 1.2 0.7 nan'")


def test_start_wave_columns_fail():
    case = Case("start_columns")
    case.write_start("ss_high", columns="time v(en) v(bias_f) header")
    fails(case.run("start"), "start_ss_high.wave: the first line is not the columns time v(en) v(bias_p) header")


def test_start_wave_time_not_rising_fails():
    case = Case("start_time")
    case.write_start("ss", extra="5.0e-07 1.08 0.58 4e-4")
    fails(case.run("start"), "start_ss.wave line 11: time does not rise")


def test_start_enable_never_rising_fails():
    case = Case("start_no_enable")
    case.write_start("tt")
    path = os.path.join(case.runs, "start_tt.wave")
    with open(path) as handle:
        rows = handle.read().splitlines()
    rows = [rows[0]] + [" ".join([row.split()[0], "0"] + row.split()[2:]) for row in rows[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    fails(case.run("start"), "start_tt.wave: EN never rises through VDD/2")


def test_start_missing_filter_figure_fails():
    case = Case("start_no_filter")
    case.edit("start_ff.out", "end_filter_mv = -0.25\n", "")
    fails(case.run("start"), "start_ff.out: no line 'end_filter_mv = ...'")


def test_start_wrong_supply_fails():
    case = Case("start_supply")
    case.edit("start_ss.out", "supply_v = 1.08", "supply_v = 1.2")
    fails(case.run("start"), "start_ss.out: supply_v is 1.2, not the 1.08 of point ss")


def test_start_empty_dc_point_fails():
    case = Case("start_empty_dc")
    case.edit("start_sf.out", "dc_header_ua = ", "dc_header_ua = \nold = ")
    fails(case.run("start"), "start_sf.out: 'dc_header_ua =' is not a number")


# Fault

def test_fault_defined_everywhere_passes():
    result = Case("fault_nominal").run("fault")
    passes(result)
    check(line(result, "tt      -40  1.08").split() == ["tt", "-40", "1.08", "426.4", "106.6%", "0.750", "+6.60%",
                                                       "defined"], line(result, "tt      -40  1.08"))
    check("tt 1.08 V -800 (" in result.stdout, result.stdout)


def test_fault_current_just_past_both_ends():
    for share in (0.049, 3.01):
        case = Case(f"fault_past_{share}")
        case.set_law("ss", 125, "1.32", header_ua=ASKED_UA * share)
        misses(case.run("fault"), f"miss:iref_fault:ss:125:1.32:operating_point  header current "
                                  f"{ASKED_UA * share:.1f} uA ({share:.1%} of 400.0)")


def test_fault_current_just_inside_both_ends():
    for share in (0.051, 2.99):
        case = Case(f"fault_inside_{share}")
        case.set_law("ss", 125, "1.32", header_ua=ASKED_UA * share)
        passes(case.run("fault"))


def test_fault_node_a_just_past():
    case = Case("fault_node_a_past")
    case.set_law("fs", -40, "1.08", a_v=0.299)
    misses(case.run("fault"), "miss:iref_fault:fs:-40:1.08:operating_point  header current 426.4 uA (106.6% of 400.0), "
                              "node A 0.299 V")


def test_fault_node_a_just_inside():
    case = Case("fault_node_a_inside")
    case.set_law("fs", -40, "1.08", a_v=0.301)
    passes(case.run("fault"))


def test_fault_dead_at_27_is_a_miss_not_a_crash():
    case = Case("fault_dead")
    case.set_law("ff", 27, "1.32", header_ua=0.0, a_v=0.0)
    result = case.run("fault")
    misses(result, "miss:iref_fault:ff:27:1.32:operating_point")
    check("ff 1.32 V none" in result.stdout, result.stdout)


def write_predictions(case, tt, ss):
    with open(case.file("predictions.txt"), "w") as handle:
        handle.write(f"settling_ns_tt = {tt}\nsettling_ns_ss = {ss}\n")
    return case.file("predictions.txt")


def test_start_settling_prediction_within_a_factor_of_two():
    case = Case("prediction_inside")
    for point, ns in (("tt", 9.0), ("ss", 9.0)):
        case.write_start(point, settling_ns=ns)
    # 9.0 ns simulated against 4.51 and 17.99 ns predicted: ratios 1.996 and 0.500
    result = case.run("start", "--predictions", write_predictions(case, 4.51, 17.99))
    passes(result)
    check("settling at tt: simulated 9.00 ns, sizing script 4.51 ns, ratio 2.00" in result.stdout, result.stdout)


def test_start_settling_prediction_just_past_in_both_senses():
    case = Case("prediction_past")
    for point, ns in (("tt", 9.0), ("ss", 9.0)):
        case.write_start(point, settling_ns=ns)
    result = case.run("start", "--predictions", write_predictions(case, 4.49, 18.01))
    misses(result, "miss:iref_start:tt:settling_prediction  simulated 9.00 ns against the sizing script's 4.49 ns",
           "miss:iref_start:ss:settling_prediction  simulated 9.00 ns against the sizing script's 18.01 ns")


def test_start_settling_prediction_missing_fails():
    case = Case("prediction_missing")
    fails(case.run("start", "--predictions", case.file("none.txt")), "cannot read sizing predictions")


def test_start_ramp_just_past_and_inside():
    case = Case("ramp_final")
    case.write_start("ramp_tt", final=1.0101, stop_ns=15000.0)
    case.write_start("ramp_ff", final=0.9901, stop_ns=15000.0)
    misses(case.run("start"), "miss:iref_start:ramp_tt:final  header current at 15000 ns 1.0101 of the DC point's")
    case.write_start("ramp_tt", final=1.0099, stop_ns=15000.0)
    passes(case.run("start"))


def test_start_ramp_cut_short_fails():
    case = Case("ramp_short")
    case.write_start("ramp_ss", stop_ns=600.0)
    fails(case.run("start"), "start_ramp_ss.wave: the run stopped at 600 ns, not 15000 ns")


def test_fault_point_without_dc_solution_is_a_miss():
    case = Case("fault_no_solution")
    case.set_law("fs", 27, "1.08", header_ua="", a_v="", vr_v="", filter_mv="", copy_ua="")
    result = case.run("fault")
    misses(result, "miss:iref_fault:fs:27:1.08:operating_point  ngspice found no DC point")
    check("fs 1.08 V none" in result.stdout, result.stdout)


def test_fault_point_with_signed_nan_is_a_miss():
    # ngspice prints a device's current after a failed DC point as -NAN
    case = Case("fault_signed_nan")
    case.set_law("ff", -40, "1.08", header_ua="", a_v="", vr_v="", filter_mv="", copy_ua="-NAN")
    misses(case.run("fault"), "miss:iref_fault:ff:-40:1.08:operating_point  ngspice found no DC point")


def test_law_point_with_signed_nan_fails():
    case = Case("law_signed_nan")
    case.set_law("ff", -40, "1.08", copy_ua="-NAN")
    fails(case.run("law"), "law_ff.out: 'copy_ua_-40_1.08 = -NAN' is not a number")


def test_law_point_without_dc_solution_fails():
    case = Case("law_no_solution")
    case.set_law("fs", 27, "1.08", header_ua="")
    fails(case.run("law"), "law_fs.out: 'header_ua_27_1.08 =' is not a number")


def test_fault_patch_not_taken_fails():
    case = Case("fault_not_taken")
    shutil.copy(case.file("iref_npn_ratio8.spice"), case.file("iref_npn_ratio1.spice"))
    fails(case.run("fault"), "iref_npn_ratio1.spice: 8 Q2 units, not the 1 of the fault; the patch did not take")


def test_fault_missing_npn_fails():
    case = Case("fault_missing_npn")
    os.remove(case.file("iref_npn_ratio1.spice"))
    fails(case.run("fault"), "iref-fault: cannot read schematic ")


def test_fault_npn_without_subcircuit_fails():
    case = Case("fault_no_subcircuit")
    with open(case.file("iref_npn_ratio1.spice"), "w") as handle:
        handle.write("* nokit\n")
    fails(case.run("fault"), "iref_npn_ratio1.spice: no subcircuit iref_npn")


def test_fault_garbled_run_fails():
    case = Case("fault_garbled")
    case.set_law("sf", 125, "1.08", header_ua="-")
    fails(case.run("fault"), "law_sf.out: 'header_ua_125_1.08 = -' is not a number")


# Settling at every point

sys.path.insert(0, os.path.dirname(SCRIPT))
import reference  # noqa: E402

SETTLE_POINTS = reference.settle_points()
SETTLE_DC_UA = 400.0


class SettleCase:
    """Made-up settling runs: at every point the header current rises from
    zero at EN to its DC value at 20 ns and stays there to 250 ns."""

    def __init__(self, name):
        self.runs = os.path.join(WORK, name)
        shutil.rmtree(self.runs, ignore_errors=True)
        os.makedirs(self.runs)
        for point in SETTLE_POINTS:
            self.write(point, [(20, 1.0), (250, 1.0)])

    def write(self, point, ratios, stop_ns=250.0, supply=None, extra=None):
        """RATIOS: (ns, header current over its DC value) after EN at 1 ns."""
        setting = SETTLE_POINTS[point]
        supply = setting["supply"] if supply is None else supply
        en = [(0, 0), (1.0, 0), (1.1, supply), (stop_ns, supply)]
        header = [(0, 0), (1.1, 0)] + [(t, ratio) for t, ratio in ratios]
        times = sorted({t for wave in (en, header) for t, _ in wave if t <= stop_ns} | {stop_ns})
        rows = ["time v(en) header"]
        rows += [f"{1e-9 * t:.9e} {at(en, t):.9e} {1e-6 * SETTLE_DC_UA * at(header, t):.9e}" for t in times]
        if extra:
            rows.append(extra)
        with open(os.path.join(self.runs, f"settle_{point}.wave"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
        with open(os.path.join(self.runs, f"settle_{point}.out"), "w") as handle:
            handle.write("Note: made up for the tests, in ngspice's form\n"
                         f"dc_header_ua = {SETTLE_DC_UA:g}\nsupply_v = {supply:g}\nvr_v = {setting['rail']:g}\n"
                         f"stop_ns = {stop_ns:g}\n")

    def run(self):
        return subprocess.run([sys.executable, SCRIPT, "settle", "--runs", self.runs],
                              capture_output=True, text=True)


def test_settle_every_point_settled_passes():
    result = SettleCase("settle_nominal").run()
    passes(result)
    check(len([text for text in result.stdout.splitlines() if text.endswith("  ok")]) == 26, result.stdout)


def test_settle_just_past_both_sides():
    case = SettleCase("settle_past")
    case.write("ss_-40_1.08", [(20, 1.0), (35, 1.0), (36, 1.0102), (45, 1.0102), (46, 1.0), (250, 1.0)])
    case.write("ff_125_1.32", [(20, 1.0), (35, 1.0), (36, 0.9898), (45, 0.9898), (46, 1.0), (250, 1.0)])
    misses(case.run(), "miss:iref_settle:ss_-40_1.08  header current 1.0102 of its DC value at 37 ns (1.0000 at 30 ns), "
           "within 1% only from 45 ns",
           "miss:iref_settle:ff_125_1.32  header current 0.9898 of its DC value at 37 ns")


def test_settle_just_inside_both_sides():
    case = SettleCase("settle_inside")
    case.write("ss_-40_1.08", [(20, 1.0), (35, 1.0), (36, 1.0098), (45, 1.0098), (46, 1.0), (250, 1.0)])
    case.write("ff_125_1.32", [(20, 1.0), (35, 1.0), (36, 0.9902), (45, 0.9902), (46, 1.0), (250, 1.0)])
    passes(case.run())


def test_settle_before_30_ns_is_not_read():
    case = SettleCase("settle_early")
    case.write("tt_-40_1.08", [(20, 1.5), (29.4, 1.5), (29.5, 1.0), (250, 1.0)])
    passes(case.run())


def test_settle_worst_first_point():
    case = SettleCase("settle_worst_first")
    case.write("tt_-40_1.08", [(20, 1.03), (250, 1.0)])
    case.write("fs_125_1.32", [(20, 1.02), (250, 1.0)])
    check("worst point tt_-40_1.08:" in case.run().stdout, "the larger error was not picked")


def test_settle_worst_second_point():
    case = SettleCase("settle_worst_second")
    case.write("tt_-40_1.08", [(20, 1.02), (250, 1.0)])
    case.write("fs_125_1.32", [(20, 0.97), (250, 1.0)])
    result = case.run()
    check("worst point fs_125_1.32: 0.9" in result.stdout, result.stdout)


def test_settle_not_settled_by_the_end():
    case = SettleCase("settle_never")
    case.write("ff_wcs_-40_1.08", [(20, 1.2), (250, 1.05)])
    misses(case.run(), "miss:iref_settle:ff_wcs_-40_1.08  header current 1.1")
    check("within 1% not by the end of the run" in case.run().stdout, "the end of the run was not named")


def test_settle_missing_run_fails():
    case = SettleCase("settle_missing")
    os.remove(os.path.join(case.runs, "settle_tt_rwcs_hbcs_125_1.32.wave"))
    fails(case.run(), "settle_tt_rwcs_hbcs_125_1.32.wave")


def test_settle_garbled_run_fails():
    case = SettleCase("settle_garbled")
    case.write("sf_125_1.08", [(20, 1.0), (250, 1.0)], extra="2.0e-07 1.08 nan")
    fails(case.run(), "settle_sf_125_1.08.wave line")


def test_settle_stopped_run_fails():
    case = SettleCase("settle_stopped")
    case.write("ss_bcs_-40_1.32", [(20, 1.0), (120, 1.0)], stop_ns=120.0)
    fails(case.run(), "the run stopped at 120 ns, not 250 ns")


def test_settle_wrong_supply_fails():
    case = SettleCase("settle_wrong_supply")
    case.write("tt_125_1.08", [(20, 1.0), (250, 1.0)], supply=1.2)
    fails(case.run(), "supply_v is 1.2, not the 1.08 of point tt_125_1.08")


def test_settle_point_table():
    # Twenty points of the current row and six crossings, each VR its corner's
    check(len(SETTLE_POINTS) == 26, sorted(SETTLE_POINTS))
    check(SETTLE_POINTS["ff_125_1.32"]["rail"] == 0.65 and SETTLE_POINTS["ff_-40_1.08"]["rail"] == 0.71,
          SETTLE_POINTS["ff_125_1.32"])
    check(SETTLE_POINTS["ss_-40_1.08"]["res"] == "wcs" and SETTLE_POINTS["ss_bcs_-40_1.08"]["res"] == "bcs",
          SETTLE_POINTS["ss_bcs_-40_1.08"])


# Preset study

import preset  # noqa: E402

PRESET_SCRIPT = os.path.join(os.path.dirname(SCRIPT), "preset.py")
NODE_VALUES = {"pcore": 0.6, "a": 0.77, "b": 0.7701, "nmir": 0.38, "ncopy": 0.81, "tail": 0.41, "db": 0.59,
               "bias_p": 0.59, "bias_f": 0.5901}


class PresetCase:
    """Made-up DC points of the study's five points, and a netlist with one
    '.ends iref' and the tail boost's and the weak start's lines."""

    def __init__(self, name):
        self.runs = os.path.join(WORK, name)
        shutil.rmtree(self.runs, ignore_errors=True)
        os.makedirs(self.runs)
        self.netlist = os.path.join(self.runs, "iref.spice")
        with open(self.netlist, "w") as handle:
            handle.write(".subckt iref VDD VSS EN BIAS_P BIAS_F\n"
                         "XTAIL_SWITCH TAIL_SWITCH BOOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
                         "XNUDGE_ENABLE NUDGE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n.ends iref\n")
        for point in preset.POINTS:
            self.write_op(point)

    def write_op(self, point, skip=None, garble=None):
        setting = SETTLE_POINTS[point]
        lines = ["Note: made up for the tests, in ngspice's form", f"dc_header_ua = {SETTLE_DC_UA:g}",
                 f"supply_v = {setting['supply']:g}", f"vr_v = {setting['rail']:g}"]
        for node, value in NODE_VALUES.items():
            if node != skip:
                lines.append(f"node_{node} = {'x' if node == garble else value}")
        with open(os.path.join(self.runs, f"op_{point}.out"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def decks(self):
        return subprocess.run([sys.executable, PRESET_SCRIPT, "decks", "--runs", self.runs, "--netlist", self.netlist],
                              capture_output=True, text=True)

    def write_run(self, variant, point, ratio, stop_ns=120.0):
        """A run whose header current is RATIO of its DC value from 20 ns on."""
        run = f"{variant}_{point}"
        supply = SETTLE_POINTS[point]["supply"]
        rows = ["time v(en) header"]
        for t in (0.0, 1.0, 1.1, 20.0, stop_ns):
            header = 0.0 if t < 20 else ratio * SETTLE_DC_UA * 1e-6
            rows.append(f"{1e-9 * t:.9e} {supply if t >= 1.1 else 0.0:.9e} {header:.9e}")
        with open(os.path.join(self.runs, f"{run}.wave"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
        with open(os.path.join(self.runs, f"{run}.out"), "w") as handle:
            handle.write(f"dc_header_ua = {SETTLE_DC_UA:g}\nsupply_v = {supply:g}\nstop_ns = {stop_ns:g}\n")

    def check(self):
        return subprocess.run([sys.executable, PRESET_SCRIPT, "check", "--runs", self.runs],
                              capture_output=True, text=True)


def test_preset_decks_hold_the_dc_values():
    case = PresetCase("preset_decks")
    passes(case.decks())
    with open(os.path.join(case.runs, "pcore_up_3mv_ss_125_1.08.spice")) as handle:
        text = handle.read()
    check("VPRESET_PCORE PRESET_PCORE 0 0.603000" in text, text)
    check("VPRESET_A PRESET_A 0 0.770000" in text and "pulse(0 1 1n 0.05n 0.05n 5n 1)" in text, text)
    with open(os.path.join(case.runs, "core_only_tt_-40_1.08.spice")) as handle:
        check("PRESET_BIAS_P" not in handle.read(), "core_only holds BIAS_P")


def test_preset_decks_apply_the_edits():
    case = PresetCase("preset_edits")
    passes(case.decks())
    with open(os.path.join(case.runs, "every_5ns_no_starts_fs_-40_1.08.spice")) as handle:
        text = handle.read()
    check("XTAIL_SWITCH TAIL_SWITCH VSS VSS VSS" in text and "XNUDGE_ENABLE NUDGE VSS VSS VSS" in text, text)


def test_preset_missing_node_fails():
    case = PresetCase("preset_missing_node")
    case.write_op("ff_125_1.32", skip="ncopy")
    fails(case.decks(), "op_ff_125_1.32.out: no line 'node_ncopy = ...'")


def test_preset_garbled_node_fails():
    case = PresetCase("preset_garbled_node")
    case.write_op("tt_125_1.32", garble="db")
    fails(case.decks(), "'node_db = x' is not a number")


def test_preset_netlist_without_edit_line_fails():
    case = PresetCase("preset_no_edit_line")
    with open(case.netlist, "w") as handle:
        handle.write(".subckt iref VDD VSS EN BIAS_P BIAS_F\n.ends iref\n")
    fails(case.decks(), "no single 'XTAIL_SWITCH TAIL_SWITCH BOOST VSS VSS'")


def preset_runs(case, ratios=None):
    for variant in preset.VARIANTS:
        for point in preset.POINTS:
            case.write_run(variant, point, (ratios or {}).get((variant, point), 1.0))


def test_preset_check_picks_the_farthest():
    case = PresetCase("preset_check")
    preset_runs(case, {("core_only", "ss_125_1.08"): 1.2, ("no_mirror", "tt_-40_1.08"): 0.9})
    result = case.check()
    passes(result)
    check(line(result, "core_only ").split()[2] == "1.200/1.200", result.stdout)
    check(line(result, "no_mirror ").split()[1] == "0.900/0.900", result.stdout)


def test_preset_stopped_run_fails():
    case = PresetCase("preset_stopped")
    preset_runs(case)
    case.write_run("every_15ns", "fs_-40_1.08", 1.0, stop_ns=80.0)
    fails(case.check(), "every_15ns_fs_-40_1.08: the run stopped at 80 ns, not 120 ns")


def test_preset_missing_run_fails():
    case = PresetCase("preset_missing_run")
    preset_runs(case)
    os.remove(os.path.join(case.runs, "every_5ns_tt_125_1.32.wave"))
    fails(case.check(), "every_5ns_tt_125_1.32.wave")


def main():
    return suite.run("iref", globals(), WORK)


if __name__ == "__main__":
    sys.exit(main())
