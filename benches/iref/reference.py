"""Figures of the reference's benches against the sizing script's law and the design review's limits."""

import argparse
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [1.08, 1.2, 1.32]
NOMINAL_TEMPERATURE = 27
NOMINAL_SUPPLY = 1.2

# The ring's fixed VR at each corner, at -40 and at 125 C, linear between
RAILS = {"tt": (0.76, 0.76), "ss": (0.83, 0.83), "ff": (0.71, 0.65), "sf": (0.76, 0.76), "fs": (0.76, 0.76)}
RAIL_TOLERANCE_V = 0.0005

# A slope 150 ppm/K off the asked one moves the frequency by at most
# 0.79 x 150 ppm/K x 98 K = 1.2% at 125 C. Added to the sizing script's
# worst predicted drift, 2.24% at ss, 125 C (doc/sizing.rst), that stays
# under the 4% drift row. 15% on the current catches a mirror ratio off by
# a factor of two.
SLOPE_TOLERANCE_PPM_K = 150
PREDICTED_TOLERANCE = 0.15

# Start-up points: corner, temperature, supply, VR and the limits that apply
START_POINTS = {
    "tt": {"corner": "tt", "celsius": 27, "supply": 1.2, "rail": 0.76, "limits": ["settling", "final"]},
    "ss": {"corner": "ss", "celsius": -40, "supply": 1.08, "rail": 0.83, "limits": ["settling", "early", "final"]},
    "ff": {"corner": "ff", "celsius": 125, "supply": 1.32, "rail": 0.65, "limits": ["final"]},
    "sf": {"corner": "sf", "celsius": 27, "supply": 1.2, "rail": 0.76, "limits": ["final"]},
    "fs": {"corner": "fs", "celsius": 27, "supply": 1.2, "rail": 0.76, "limits": ["final"]},
    "ss_high": {"corner": "ss", "celsius": -40, "supply": 1.32, "rail": 0.83, "limits": ["final"]},
    "ff_cold": {"corner": "ff", "celsius": -40, "supply": 1.32, "rail": 0.71, "limits": ["early", "final"]},
    # The supply ramps from 0 in 10 us with EN tied to it (the second
    # review's case 2), and the run ends 5 us after the ramp
    "ramp_ss": {"corner": "ss", "celsius": -40, "supply": 1.08, "rail": 0.83, "limits": ["final"], "run_ns": 15000},
    "ramp_tt": {"corner": "tt", "celsius": -40, "supply": 1.08, "rail": 0.76, "limits": ["final"], "run_ns": 15000},
    "ramp_ff": {"corner": "ff", "celsius": -40, "supply": 1.08, "rail": 0.71, "limits": ["final"], "run_ns": 15000},
}
RUN_NS = 600
STOP_TOLERANCE_NS = 0.001

# Settling from EN at every point of the current row (the five locked
# corners, with their passives, at both temperature and supply ends) and at
# crossings that the specification's ranges allow: process, passives and
# HBTs each at their own worst case (L11)
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
CROSSINGS = [
    ("ss", "bcs", "bcs", "bcs", -40, 1.08),
    ("ss", "bcs", "bcs", "bcs", -40, 1.32),
    ("ff", "wcs", "wcs", "wcs", 125, 1.08),
    ("ff", "wcs", "wcs", "wcs", -40, 1.08),
    ("tt", "bcs", "wcs", "typ", -40, 1.08),
    ("tt", "wcs", "bcs", "typ", 125, 1.32),
]


def settle_points():
    """Point name to corner, resistor, HBT and capacitor libraries, temperature, supply and VR."""
    rows = [(corner, PASSIVES[corner], PASSIVES[corner], PASSIVES[corner], celsius, supply)
            for corner in CORNERS for celsius in (-40, 125) for supply in (1.08, 1.32)]
    points = {}
    for corner, resistor, hbt, capacitor, celsius, supply in rows + CROSSINGS:
        if (resistor, hbt, capacitor) == (PASSIVES[corner],) * 3:
            label = corner
        elif resistor == hbt == capacitor:
            label = f"{corner}_{resistor}"
        else:
            label = f"{corner}_r{resistor}_h{hbt}"
        cold, hot = RAILS[corner]
        points[f"{label}_{name(celsius)}_{name(supply)}"] = {
            "corner": corner, "res": resistor, "hbt": hbt, "cap": capacitor, "celsius": celsius,
            "supply": supply, "rail": cold if celsius < 0 else hot}
    return points


SETTLE_RUN_NS = 250
SETTLE_FROM_NS = 30
SETTLE_LIMIT = 0.01
SETTLE_WINDOW_NS = 1
SETTLE_COLUMNS = ["time", "v(en)", "header"]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SETTLING_BAND_V = 0.005
SETTLING_LIMIT_NS = 10
EARLY_NS = 30
EARLY_LIMIT = 0.02
FINAL_LIMIT = 0.01

# The header current rings from step to step by about 0.2% under the
# trapezoidal rule, so its values are means over short windows
EARLY_WINDOW_NS = 1
FINAL_WINDOW_NS = 10
WAVE_COLUMNS = ["time", "v(en)", "v(bias_p)", "header"]

# Fault: a defined operating point
# The sizing script's settling time against the simulated one at tt and
# ss: a factor of two either way is a disagreement
SETTLING_PREDICTION_FACTOR = 2.0
SETTLING_PREDICTED = ("tt", "ss")

LEAST_SHARE = 0.05
MOST_SHARE = 3.0
LEAST_NODE_A_V = 0.3


class BenchError(Exception):
    pass


def name(value):
    """A number as ngspice prints a loop value: 1.20 as 1.2, 27.0 as 27."""
    return f"{value:g}"


# Inputs

def read_text(path, what):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {what} {path}: {error.strerror}")


def read_figures(path, names, what, empty_allowed=False):
    """The NAME = NUMBER lines of a run's output, each printed once. With
    empty_allowed, a line left empty by a DC point that did not converge
    gives None; anything else that is not a number still fails."""
    lines = read_text(path, what).splitlines()
    values = {}
    for figure in names:
        found = [line for line in lines if re.match(rf"{re.escape(figure)} =", line)]
        if not found:
            raise BenchError(f"{path}: no line '{figure} = ...'")
        if len(found) > 1:
            raise BenchError(f"{path}: '{figure}' is printed {len(found)} times")
        text = found[0].split("=", 1)[1].strip()
        if empty_allowed and re.fullmatch(r"([+-]?(NAN|nan))?", text):
            values[figure] = None
            continue
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise BenchError(f"{path}: '{found[0].strip()}' is not a number")
        values[figure] = float(text)
    return values


def read_law(path):
    return read_figures(path, ["header_ua", "slope_ppm_k"], "sizing law (make size writes it)")


def law_figures(runs, corner, empty_allowed=False):
    """Header current, node A, VR, BIAS_F - BIAS_P and the core's copy current of one corner's law run.
    With empty_allowed, a point whose DC solution was not found is None."""
    path = os.path.join(runs, f"law_{corner}.out")
    names = []
    for celsius in TEMPERATURES:
        for supply in SUPPLIES:
            names += [f"{figure}_{name(celsius)}_{name(supply)}" for figure in ("header_ua", "a_v", "vr_v", "filter_mv", "copy_ua")]
    values = read_figures(path, names, "law run", empty_allowed)
    points = {}
    for celsius in TEMPERATURES:
        cold, hot = RAILS[corner]
        rail = cold + (celsius - TEMPERATURES[0]) * (hot - cold) / (TEMPERATURES[-1] - TEMPERATURES[0])
        for supply in SUPPLIES:
            suffix = f"{name(celsius)}_{name(supply)}"
            if any(values[f"{figure}_{suffix}"] is None for figure in ("header_ua", "a_v", "vr_v", "filter_mv", "copy_ua")):
                points[(celsius, supply)] = None
                continue
            if abs(values[f"vr_v_{suffix}"] - rail) > RAIL_TOLERANCE_V:
                raise BenchError(f"{path}: VR at {name(celsius)} C, {name(supply)} V is "
                                 f"{values[f'vr_v_{suffix}']:g} V, not the {rail:.4f} V of the {corner} corner")
            points[(celsius, supply)] = {figure: values[f"{figure}_{suffix}"]
                                        for figure in ("header_ua", "a_v", "filter_mv", "copy_ua")}
    return points


def read_wave(path, names=WAVE_COLUMNS):
    """Columns of a transient's wrdata file, with time rising."""
    lines = read_text(path, "waveform").splitlines()
    if not lines or lines[0].split() != names:
        raise BenchError(f"{path}: the first line is not the columns {' '.join(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BenchError(f"{path} line {number}: cannot read '{line.strip()}'")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number}: cannot read '{line.strip()}'")
        if columns[0] and values[0] <= columns[0][-1]:
            raise BenchError(f"{path} line {number}: time does not rise")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return dict(zip(names, columns))


# Law

def slope_ppm_k(points, supply, figure="header_ua"):
    """A current's slope from -40 to 125 C over its value at 27 C, or None without a current at 27 C
    or without a DC point at one of the three temperatures."""
    if any(points[(celsius, supply)] is None for celsius in TEMPERATURES):
        return None
    nominal = points[(NOMINAL_TEMPERATURE, supply)][figure]
    if nominal <= 0:
        return None
    low, high = TEMPERATURES[0], TEMPERATURES[-1]
    return 1e6 * (points[(high, supply)][figure] - points[(low, supply)][figure]) / (nominal * (high - low))


def law(runs, law_path):
    asked = read_law(law_path)
    corners = {corner: law_figures(runs, corner) for corner in CORNERS}
    lines = [f"asked slope {asked['slope_ppm_k']:+.0f} ppm/K (rounded design of make size), "
             f"tolerance {SLOPE_TOLERANCE_PPM_K} ppm/K",
             f"{'corner':<6} {'VDD':>5} {'I(-40 C)':>9} {'I(27 C)':>9} {'I(125 C)':>9} {'slope':>7} {'off':>6}  "
             f"{'verdict':<7} {'copy':>6}  BIAS_F - BIAS_P in mV"]
    misses = []
    worst = None
    for corner, points in corners.items():
        for supply in (SUPPLIES[0], SUPPLIES[-1]):
            currents = [points[(celsius, supply)]["header_ua"] for celsius in TEMPERATURES]
            slope = slope_ppm_k(points, supply)
            key = f"miss:iref_law:{corner}:{name(supply)}:slope"
            if slope is None:
                verdict = "MISS"
                misses.append(f"{key}  no header current at 27 C ({currents[1]:.1f} uA)")
                text = f"{'-':>7} {'-':>6}"
            else:
                off = slope - asked["slope_ppm_k"]
                verdict = "ok" if abs(off) <= SLOPE_TOLERANCE_PPM_K else "MISS"
                if verdict == "MISS":
                    misses.append(f"{key}  {slope:+.0f} ppm/K, {off:+.0f} off the asked "
                                  f"{asked['slope_ppm_k']:+.0f}, limit {SLOPE_TOLERANCE_PPM_K}")
                if worst is None or abs(off) > abs(worst[0]):
                    worst = (off, corner, supply)
                text = f"{slope:+7.0f} {off:+6.0f}"
            filters = " ".join(f"{points[(celsius, supply)]['filter_mv']:+.2f}" for celsius in TEMPERATURES)
            copy = slope_ppm_k(points, supply, "copy_ua")
            copy = f"{'-':>6}" if copy is None else f"{copy:+6.0f}"
            lines.append(f"{corner:<6} {name(supply):>5} {currents[0]:9.1f} {currents[1]:9.1f} {currents[2]:9.1f} "
                         f"{text}  {verdict:<7} {copy}  {filters}")
    lines.append("currents in uA, slopes in ppm/K; copy is the slope of the core's copy current, recorded "
                 "and not compared; BIAS_F - BIAS_P at -40, 27 and 125 C")
    if worst is not None:
        lines.append(f"largest slope error {worst[0]:+.0f} ppm/K at {worst[1]}, {name(worst[2])} V")

    simulated = corners["tt"][(NOMINAL_TEMPERATURE, NOMINAL_SUPPLY)]["header_ua"]
    ratio = simulated / asked["header_ua"]
    verdict = "ok" if abs(ratio - 1) <= PREDICTED_TOLERANCE else "MISS"
    lines.append(f"header current at tt, {NOMINAL_TEMPERATURE} C, {name(NOMINAL_SUPPLY)} V: {simulated:.1f} uA "
                 f"against {asked['header_ua']:.1f} uA predicted, ratio {ratio:.3f}, "
                 f"tolerance {100 * PREDICTED_TOLERANCE:g}%  {verdict}")
    if verdict == "MISS":
        misses.append(f"miss:iref_law:tt:predicted_current  {simulated:.1f} uA against {asked['header_ua']:.1f} uA "
                      f"predicted, ratio {ratio:.3f}, limit {100 * PREDICTED_TOLERANCE:g}%")
    return lines, misses


# Start-up

def crossing(times, values, level):
    """First time VALUES rises through LEVEL, linear between points, or None."""
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            return times[i - 1] + (times[i] - times[i - 1]) * (level - values[i - 1]) / (values[i] - values[i - 1])
    return None


def mean(times, values, start, end):
    """Time average of VALUES from START to END, trapezoidal, linear between points."""
    if start < times[0] or end > times[-1] or end <= start:
        raise BenchError(f"no samples from {1e9 * start:g} to {1e9 * end:g} ns")

    def at(t):
        for i in range(1, len(times)):
            if times[i] >= t:
                return values[i - 1] + (values[i] - values[i - 1]) * (t - times[i - 1]) / (times[i] - times[i - 1])
        return values[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < end] + [(end, at(end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def settling(times, values, final, band):
    """Time after which VALUES stays within BAND of FINAL, or None if the run ends outside it."""
    outside = [i for i, value in enumerate(values) if abs(value - final) > band]
    if not outside:
        return times[0]
    last = outside[-1]
    if last == len(values) - 1:
        return None
    before = abs(values[last] - final)
    after = abs(values[last + 1] - final)
    return times[last] + (times[last + 1] - times[last]) * (before - band) / (before - after)


def start_point(runs, point):
    setting = START_POINTS[point]
    out = os.path.join(runs, f"start_{point}.out")
    figures = read_figures(out, ["dc_header_ua", "dc_filter_mv", "supply_v", "vr_v", "stop_ns", "end_filter_mv"],
                           "start-up run")
    for figure, expected in (("supply_v", setting["supply"]), ("vr_v", setting["rail"])):
        if abs(figures[figure] - expected) > RAIL_TOLERANCE_V:
            raise BenchError(f"{out}: {figure} is {figures[figure]:g}, not the {expected:g} of point {point}")
    wave_path = os.path.join(runs, f"start_{point}.wave")
    wave = read_wave(wave_path)
    times = wave["time"]
    stop = 1e9 * times[-1]
    run_ns = setting.get("run_ns", RUN_NS)
    if abs(stop - run_ns) > STOP_TOLERANCE_NS:
        raise BenchError(f"{wave_path}: the run stopped at {stop:g} ns, not {run_ns} ns")
    if abs(figures["stop_ns"] - run_ns) > STOP_TOLERANCE_NS:
        raise BenchError(f"{out}: stop_ns is {figures['stop_ns']:g}, not {run_ns}")

    enable = crossing(times, wave["v(en)"], setting["supply"] / 2)
    if enable is None:
        raise BenchError(f"{wave_path}: EN never rises through VDD/2")
    end = times[-1]
    final_bias = mean(times, wave["v(bias_p)"], end - 1e-9 * FINAL_WINDOW_NS, end)
    settled = settling(times, wave["v(bias_p)"], final_bias, SETTLING_BAND_V)
    final = 1e6 * mean(times, wave["header"], end - 1e-9 * FINAL_WINDOW_NS, end)
    early = 1e6 * mean(times, wave["header"], 1e-9 * (EARLY_NS - EARLY_WINDOW_NS / 2),
                       1e-9 * (EARLY_NS + EARLY_WINDOW_NS / 2))
    return {
        "enable_ns": 1e9 * enable,
        "settling_ns": None if settled is None else max(0.0, 1e9 * (settled - enable)),
        "early_ua": early,
        "final_ua": final,
        "dc_ua": figures["dc_header_ua"],
        "dc_filter_mv": figures["dc_filter_mv"],
        "end_filter_mv": figures["end_filter_mv"],
        "early": early / final if final > 0 else None,
        "final": final / figures["dc_header_ua"] if final > 0 and figures["dc_header_ua"] > 0 else None,
    }


def start_misses(point, setting, figures):
    misses = []
    key = f"miss:iref_start:{point}"
    run_ns = setting.get("run_ns", RUN_NS)
    if "settling" in setting["limits"]:
        if figures["settling_ns"] is None:
            misses.append(f"{key}:settling  BIAS_P is not within {1000 * SETTLING_BAND_V:g} mV of its final value "
                          f"by {run_ns} ns, limit {SETTLING_LIMIT_NS} ns (DR1)")
        elif figures["settling_ns"] > SETTLING_LIMIT_NS:
            misses.append(f"{key}:settling  BIAS_P within {1000 * SETTLING_BAND_V:g} mV of its final value "
                          f"{figures['settling_ns']:.2f} ns after EN, limit {SETTLING_LIMIT_NS} ns (DR1)")
    if "early" in setting["limits"]:
        if figures["early"] is None:
            misses.append(f"{key}:early  no header current at {run_ns} ns, limit {100 * EARLY_LIMIT:g}% (L3)")
        elif abs(figures["early"] - 1) > EARLY_LIMIT:
            misses.append(f"{key}:early  header current at {EARLY_NS} ns {figures['early']:.4f} of its final value, "
                          f"limit {100 * EARLY_LIMIT:g}% (L3)")
    if "final" in setting["limits"]:
        if figures["final"] is None:
            misses.append(f"{key}:final  no header current at {run_ns} ns ({figures['final_ua']:.1f} uA) or at "
                          f"the DC point ({figures['dc_ua']:.1f} uA), limit {100 * FINAL_LIMIT:g}% (L5)")
        elif abs(figures["final"] - 1) > FINAL_LIMIT:
            misses.append(f"{key}:final  header current at {run_ns} ns {figures['final']:.4f} of the DC point's, "
                          f"limit {100 * FINAL_LIMIT:g}% (L5)")
    return misses


def settling_predictions(path):
    return read_figures(path, [f"settling_ns_{point}" for point in SETTLING_PREDICTED],
                        "sizing predictions (make size writes them)")


def start(runs, predictions_path=None):
    lines = [f"{'point':<8} {'corner':<6} {'T':>4} {'VDD':>5} {'VR':>5} {'settled':>8} {'I30/Iend':>8} "
             f"{'Iend':>7} {'IDC':>7} {'Iend/IDC':>8} {'F-P end':>7} {'F-P DC':>7}  verdict"]
    misses = []
    worst = {}
    for point, setting in START_POINTS.items():
        figures = start_point(runs, point)
        found = start_misses(point, setting, figures)
        misses += found
        settled = "none" if figures["settling_ns"] is None else f"{figures['settling_ns']:.2f}"
        early = "-" if figures["early"] is None else f"{figures['early']:.4f}"
        final = "-" if figures["final"] is None else f"{figures['final']:.4f}"
        lines.append(f"{point:<8} {setting['corner']:<6} {setting['celsius']:>4} {name(setting['supply']):>5} "
                     f"{name(setting['rail']):>5} {settled:>8} {early:>8} {figures['final_ua']:7.1f} "
                     f"{figures['dc_ua']:7.1f} {final:>8} {figures['end_filter_mv']:+7.2f} "
                     f"{figures['dc_filter_mv']:+7.2f}  {'MISS' if found else 'ok'}")
        for figure in ("settling_ns", "early", "final"):
            value = figures[figure]
            error = math.inf if value is None else (value if figure == "settling_ns" else abs(value - 1))
            if figure not in worst or error > worst[figure][0]:
                worst[figure] = (error, point)
    lines.append("settled: ns from EN at VDD/2 until BIAS_P stays within 5 mV of its final value; "
                 "currents in uA, Iend the mean of the last 10 ns; F-P: BIAS_F - BIAS_P in mV at 600 ns "
                 "and at the DC point")
    lines.append(f"slowest settling at {worst['settling_ns'][1]}, farthest I30/Iend from 1 at {worst['early'][1]}, "
                 f"farthest Iend/IDC from 1 at {worst['final'][1]}")
    if predictions_path:
        predicted = settling_predictions(predictions_path)
        for point in SETTLING_PREDICTED:
            simulated = start_point(runs, point)["settling_ns"]
            expected = predicted[f"settling_ns_{point}"]
            if simulated is None or expected <= 0:
                ratio = None
                agrees = False
            else:
                ratio = simulated / expected
                agrees = 1 / SETTLING_PREDICTION_FACTOR <= ratio <= SETTLING_PREDICTION_FACTOR
            shown = "none" if simulated is None else f"{simulated:.2f} ns"
            lines.append(f"settling at {point}: simulated {shown}, sizing script {expected:.2f} ns, "
                         f"ratio {'-' if ratio is None else f'{ratio:.2f}'}, allowed "
                         f"{1 / SETTLING_PREDICTION_FACTOR:g} to {SETTLING_PREDICTION_FACTOR:g}  "
                         f"{'ok' if agrees else 'MISS'}")
            if not agrees:
                misses.append(f"miss:iref_start:{point}:settling_prediction  simulated {shown} against "
                              f"the sizing script's {expected:.2f} ns, more than a factor of "
                              f"{SETTLING_PREDICTION_FACTOR:g} apart")
    return lines, misses


# Settling at every point

def point_libraries(setting):
    """The model libraries, temperature, supply and VR of a settling point, as deck lines."""
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{setting['corner']}\n"
            f".lib {MODELS}/cornerHBT.lib hbt_{setting['hbt']}\n"
            f".lib {MODELS}/cornerRES.lib res_{setting['res']}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{setting['cap']}\n"
            f".temp {name(setting['celsius'])}\n"
            f".param supply={name(setting['supply'])} rail={name(setting['rail'])}\n")


def window_ratios(times, header, dc_ua, first_ns, last_ns):
    """Header current over DC_UA, as means over windows of SETTLE_WINDOW_NS
    centred on FIRST_NS, FIRST_NS + 1 ns, ... up to LAST_NS, because the
    header current rings from step to step."""
    centres = [first_ns + k * SETTLE_WINDOW_NS for k in range(int((last_ns - first_ns) / SETTLE_WINDOW_NS) + 1)]
    ratios = [1e6 * mean(times, header, 1e-9 * (centre - SETTLE_WINDOW_NS / 2),
                         1e-9 * (centre + SETTLE_WINDOW_NS / 2)) / dc_ua for centre in centres]
    return centres, ratios


def settle_decks(folder):
    """One deck for each settling point, each including benches/iref/settle.inc."""
    os.makedirs(folder, exist_ok=True)
    for point, setting in settle_points().items():
        with open(os.path.join(folder, f"settle_{point}.sp"), "w") as handle:
            handle.write(
                f"* Settling of the reference, {setting['corner']}, resistors {setting['res']}, HBTs "
                f"{setting['hbt']}, capacitors {setting['cap']}, {name(setting['celsius'])} C, "
                f"{name(setting['supply'])} V, VR {name(setting['rail'])} V\n"
                f"{point_libraries(setting)}\n"
                f".control\nset run = settle_{point}\n.endc\n\n"
                ".include benches/iref/settle.inc\n.end\n")
    return [f"written {len(settle_points())} decks in {folder}"], []


def settle_point(runs, point, setting):
    out = os.path.join(runs, f"settle_{point}.out")
    figures = read_figures(out, ["dc_header_ua", "supply_v", "vr_v", "stop_ns"], "settling run")
    for figure, expected in (("supply_v", setting["supply"]), ("vr_v", setting["rail"])):
        if abs(figures[figure] - expected) > RAIL_TOLERANCE_V:
            raise BenchError(f"{out}: {figure} is {figures[figure]:g}, not the {expected:g} of point {point}")
    if figures["dc_header_ua"] <= 0:
        raise BenchError(f"{out}: the DC point's header current is {figures['dc_header_ua']:g} uA")
    wave_path = os.path.join(runs, f"settle_{point}.wave")
    wave = read_wave(wave_path, SETTLE_COLUMNS)
    times = wave["time"]
    for stop, source in ((1e9 * times[-1], wave_path), (figures["stop_ns"], out)):
        if abs(stop - SETTLE_RUN_NS) > STOP_TOLERANCE_NS:
            raise BenchError(f"{source}: the run stopped at {stop:g} ns, not {SETTLE_RUN_NS} ns")
    if crossing(times, wave["v(en)"], setting["supply"] / 2) is None:
        raise BenchError(f"{wave_path}: EN never rises through VDD/2")

    dc = figures["dc_header_ua"]
    centres, ratios = window_ratios(times, wave["header"], dc, SETTLE_FROM_NS, SETTLE_RUN_NS - SETTLE_WINDOW_NS)
    errors = [abs(ratio - 1) for ratio in ratios]
    worst = max(range(len(errors)), key=lambda k: errors[k])
    outside = [k for k, error in enumerate(errors) if error > SETTLE_LIMIT]
    if not outside:
        within = centres[0]
    elif outside[-1] == len(errors) - 1:
        within = None
    else:
        within = centres[outside[-1] + 1]
    return {"dc_ua": dc, "at_30": ratios[0], "worst": ratios[worst], "worst_ns": centres[worst],
            "within_ns": within}


def settle(runs):
    lines = [f"{'point':<24} {'T':>4} {'VDD':>5} {'IDC':>7} {'I30/IDC':>8} {'worst':>8} {'at':>5} "
             f"{'within 1%':>9}  verdict"]
    misses = []
    worst = None
    for point, setting in settle_points().items():
        found = settle_point(runs, point, setting)
        error = abs(found["worst"] - 1)
        within = "never" if found["within_ns"] is None else f"{found['within_ns']:g}"
        verdict = "MISS" if error > SETTLE_LIMIT else "ok"
        lines.append(f"{point:<24} {name(setting['celsius']):>4} {name(setting['supply']):>5} "
                     f"{found['dc_ua']:7.1f} {found['at_30']:8.4f} {found['worst']:8.4f} "
                     f"{found['worst_ns']:5g} {within:>9}  {verdict}")
        if verdict == "MISS":
            shown = ("not by the end of the run" if found["within_ns"] is None
                     else f"only from {found['within_ns']:g} ns")
            misses.append(f"miss:iref_settle:{point}  header current {found['worst']:.4f} of its DC value at "
                          f"{found['worst_ns']:g} ns ({found['at_30']:.4f} at 30 ns), within 1% {shown}, "
                          f"limit 1% from {SETTLE_FROM_NS} ns (L11)")
        if worst is None or error > worst[0]:
            worst = (error, point, found)
    lines.append("currents: IDC the DC point's in uA; I30, worst: means over 1 ns windows after EN at 1 ns, "
                 f"from {SETTLE_FROM_NS} to {SETTLE_RUN_NS} ns; within 1%: ns from which every window is")
    lines.append(f"worst point {worst[1]}: {worst[2]['worst']:.4f} of its DC value at {worst[2]['worst_ns']:g} ns, "
                 f"{worst[2]['at_30']:.4f} at 30 ns")
    return lines, misses


# Fault

def npn_ratio(path):
    text = read_text(path, "schematic")
    if not re.search(r"^\s*\.subckt\s+iref_npn\b", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{path}: no subcircuit iref_npn")
    return len(re.findall(r"^XQ2_\d+\s", text, re.MULTILINE))


def fault(runs, law_path, npn_path):
    units = npn_ratio(npn_path)
    if units != 1:
        raise BenchError(f"{npn_path}: {units} Q2 units, not the 1 of the fault; the patch did not take")
    asked = read_law(law_path)
    nominal = asked["header_ua"]
    lines = [f"iref_npn with 1 Q2 unit; defined: header current {100 * LEAST_SHARE:g}% to "
             f"{100 * MOST_SHARE:g}% of the predicted {nominal:.1f} uA and node A above {LEAST_NODE_A_V} V",
             f"{'corner':<6} {'T':>4} {'VDD':>5} {'I':>8} {'share':>6} {'A':>6} {'I/I(27 C)':>9}  verdict"]
    misses = []
    slopes = []
    for corner in CORNERS:
        points = law_figures(runs, corner, empty_allowed=True)
        for supply in (SUPPLIES[0], SUPPLIES[-1]):
            reference = points[(NOMINAL_TEMPERATURE, supply)]["header_ua"] if points[(NOMINAL_TEMPERATURE, supply)] else 0
            for celsius in TEMPERATURES:
                figures = points[(celsius, supply)]
                if figures is None:
                    lines.append(f"{corner:<6} {celsius:>4} {name(supply):>5} {'-':>8} {'-':>6} {'-':>6} {'-':>9}  MISS, no DC point")
                    misses.append(f"miss:iref_fault:{corner}:{name(celsius)}:{name(supply)}:operating_point  "
                                  "ngspice found no DC point (an undecided point, not a pass)")
                    continue
                share = figures["header_ua"] / nominal
                defined = LEAST_SHARE <= share <= MOST_SHARE and figures["a_v"] > LEAST_NODE_A_V
                change = f"{figures['header_ua'] / reference - 1:+9.2%}" if reference > 0 else f"{'-':>9}"
                lines.append(f"{corner:<6} {celsius:>4} {name(supply):>5} {figures['header_ua']:8.1f} {share:6.1%} "
                             f"{figures['a_v']:6.3f} {change}  {'defined' if defined else 'MISS'}")
                if not defined:
                    misses.append(f"miss:iref_fault:{corner}:{name(celsius)}:{name(supply)}:operating_point  "
                                  f"header current {figures['header_ua']:.1f} uA ({share:.1%} of {nominal:.1f}), "
                                  f"node A {figures['a_v']:.3f} V")
            slope = slope_ppm_k(points, supply)
            if slope is not None:
                slopes.append(f"{corner} {name(supply)} V {slope:+.0f} ({slope - asked['slope_ppm_k']:+.0f})")
            else:
                slopes.append(f"{corner} {name(supply)} V none")
    lines.append(f"slope in ppm/K and its distance from the asked {asked['slope_ppm_k']:+.0f}: " + ", ".join(slopes))
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reference", description=__doc__)
    parser.add_argument("bench", choices=["law", "start", "settle", "decks", "fault"])
    parser.add_argument("--runs", required=True, help="folder of the runs' outputs, or of the decks for decks")
    parser.add_argument("--law", help="build/sizing/law.txt, for law and fault")
    parser.add_argument("--npn", help="the faulted iref_npn.spice, for fault")
    parser.add_argument("--predictions", help="build/sizing/predictions.txt, for start")
    parser.add_argument("--misses", help="file for the miss rows")
    options = parser.parse_args(argv)

    try:
        if options.bench == "start":
            lines, misses = start(options.runs, options.predictions)
        elif options.bench == "settle":
            lines, misses = settle(options.runs)
        elif options.bench == "decks":
            lines, misses = settle_decks(options.runs)
        elif not options.law:
            raise BenchError(f"the {options.bench} bench needs --law")
        elif options.bench == "law":
            lines, misses = law(options.runs, options.law)
        elif not options.npn:
            raise BenchError("the fault bench needs --npn")
        else:
            lines, misses = fault(options.runs, options.law, options.npn)
    except BenchError as error:
        print(f"iref-{options.bench}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    if options.bench == "decks":
        return 0
    print(f"iref-{options.bench}: {len(misses)} misses")
    for miss in misses:
        print(miss)
    if options.misses:
        with open(options.misses, "w") as handle:
            handle.writelines(miss + "\n" for miss in misses)
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
