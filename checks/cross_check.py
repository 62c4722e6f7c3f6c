"""The chain and the reference loop on the schematics against the sizing script's predictions (doc/sizing.rst)."""

import argparse
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A mirror ratio off by a factor of two, or a frequency or VR law with its
# sense turned, lands far outside these
FREQUENCY_TOLERANCE = 0.03
CURRENT_TOLERANCE = 0.02
RAIL_TOLERANCE_V = 0.020
LEAST_CROSSINGS = 3

# The loop's slow pole is fitted where the response has fallen from 3% to
# 0.3% of its peak, after the fast pole has died out
LOOP_CORNERS = ["tt", "ss", "ff"]
LOOP_POINTS = {"tt": (1.2, 0.76), "ss": (1.08, 0.83), "ff": (1.32, 0.65), "ff_cold": (1.32, 0.71)}
# ff at -40 C and 1.32 V has no prediction of the sizing script; it is run
# for its undershoot and time to 1%
LOOP_LISTED = LOOP_CORNERS + ["ff_cold"]
LOOP_BAND = 0.01
LOOP_RUN_NS = 320
LOOP_TOLERANCE = 0.30
TAIL_START = 0.03
TAIL_END = 0.003
SETTING_TOLERANCE = 0.0005
WAVE_COLUMNS = ["time", "injected", "quiet"]


class CheckError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise CheckError(f"cannot read {what} {path}: {error.strerror}")


def read_figures(path, names, what):
    """The NAME = NUMBER lines of a file, each printed once and finite."""
    lines = read_text(path, what).splitlines()
    values = {}
    for figure in names:
        found = [line for line in lines if re.match(rf"{re.escape(figure)} =", line)]
        if not found:
            raise CheckError(f"{path}: no line '{figure} = ...'")
        if len(found) > 1:
            raise CheckError(f"{path}: '{figure}' is printed {len(found)} times")
        text = found[0].split("=", 1)[1].strip()
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise CheckError(f"{path}: '{found[0].strip()}' is not a number")
        values[figure] = float(text)
    return values


# Chain at TT

def ring(run_path, predictions_path):
    run = read_figures(run_path, ["f_ghz", "headers_ua", "vr_v", "filter_mv", "crossings"], "chain run")
    predicted = read_figures(predictions_path, ["ring_ghz_tt", "headers_ua_tt", "ring_vr_tt"],
                             "sizing predictions (make size writes them)")
    if run["f_ghz"] <= 0 or run["crossings"] < LEAST_CROSSINGS:
        raise CheckError(f"{run_path}: the ring stopped ({run['f_ghz']:g} GHz, {run['crossings']:g} crossings), "
                         "so nothing can be compared")
    for figure in ("ring_ghz_tt", "headers_ua_tt"):
        if predicted[figure] <= 0:
            raise CheckError(f"{predictions_path}: {figure} is {predicted[figure]:g}, not above zero")
    if run["headers_ua"] <= 0:
        raise CheckError(f"{run_path}: headers_ua is {run['headers_ua']:g}, not above zero")

    rows = [
        ("frequency", run["f_ghz"], predicted["ring_ghz_tt"], "GHz", "{:.4f}",
         run["f_ghz"] / predicted["ring_ghz_tt"] - 1, FREQUENCY_TOLERANCE),
        ("header current", run["headers_ua"], predicted["headers_ua_tt"], "uA", "{:.1f}",
         run["headers_ua"] / predicted["headers_ua_tt"] - 1, CURRENT_TOLERANCE),
        ("VR", run["vr_v"], predicted["ring_vr_tt"], "V", "{:.4f}",
         run["vr_v"] - predicted["ring_vr_tt"], RAIL_TOLERANCE_V),
    ]
    lines = ["chain at tt, 27 C, 1.2 V from its DC point, window 20 to 60 ns, against make size"]
    misses = []
    for label, simulated, expected, unit, form, off, tolerance in rows:
        verdict = "ok" if abs(off) <= tolerance else "MISS"
        if unit == "V":
            shown = f"{1000 * off:+.1f} mV, tolerance {1000 * tolerance:g} mV"
        else:
            shown = f"{100 * off:+.2f}%, tolerance {100 * tolerance:g}%"
        text = (f"{label:<15} simulated {form.format(simulated)} {unit}   sizing script {form.format(expected)} {unit}"
                f"   {shown}   {verdict}")
        lines.append(text)
        if verdict == "MISS":
            misses.append(f"miss:ring_check:{label.replace(' ', '_')}  simulated {form.format(simulated)} {unit} "
                          f"against {form.format(expected)} {unit} predicted, {shown}")
    lines.append(f"BIAS_F - BIAS_P over the window {run['filter_mv']:+.2f} mV, recorded and not compared")
    return lines, misses


# Reference loop

def read_wave(path):
    lines = read_text(path, "waveform").splitlines()
    if not lines or lines[0].split() != WAVE_COLUMNS:
        raise CheckError(f"{path}: the first line is not the columns {' '.join(WAVE_COLUMNS)}")
    columns = [[] for _ in WAVE_COLUMNS]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(WAVE_COLUMNS) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise CheckError(f"{path} line {number}: cannot read '{line.strip()}'")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path} line {number}: cannot read '{line.strip()}'")
        if columns[0] and values[0] <= columns[0][-1]:
            raise CheckError(f"{path} line {number}: time does not rise")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise CheckError(f"{path}: fewer than two time points")
    return dict(zip(WAVE_COLUMNS, columns))


def settling(times, response):
    """Peak of the response, its 1/e time from the peak and the slow pole's
    time constant, fitted as a straight line of ln(response) against time
    from its last fall through TAIL_START of the peak to the next fall through
    TAIL_END. The fast pole may ring through both before the slow one takes
    over, so the span starts at the last fall. The tail is None when the
    response does not fall to TAIL_END, or when it changes its sign after
    the span's start by more than TAIL_END, as a ringing loop does."""
    peak_index = max(range(len(response)), key=lambda i: abs(response[i]))
    peak = response[peak_index]
    if peak == 0:
        return {"peak": 0.0, "one_over_e": None, "tail": None, "reason": "no response to the pulse"}
    ratio = [value / peak for value in response]
    level = math.exp(-1)
    one_over_e = next((times[i - 1] + (times[i] - times[i - 1]) * (ratio[i - 1] - level) / (ratio[i - 1] - ratio[i])
                       - times[peak_index] for i in range(peak_index + 1, len(ratio)) if ratio[i] <= level), None)
    start = next(i + 1 for i in range(len(ratio) - 1, peak_index - 1, -1) if abs(ratio[i]) > TAIL_START)
    end = next((i for i in range(start, len(ratio)) if ratio[i] <= TAIL_END), None)
    if end is None:
        return {"peak": peak, "one_over_e": one_over_e, "tail": None,
                "reason": f"the response does not fall to {100 * TAIL_END:g}% of its peak in the run"}
    span = range(start, end)
    if any(ratio[i] < -TAIL_END for i in range(start, len(ratio))) or any(ratio[i] <= 0 for i in span) \
            or end - start < 3:
        return {"peak": peak, "one_over_e": one_over_e, "tail": None,
                "reason": f"the response changes its sign after its last fall through {100 * TAIL_START:g}%"}
    xs = [times[i] for i in span]
    ys = [math.log(ratio[i]) for i in span]
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys))
             / sum((x - x_mean) ** 2 for x in xs))
    if slope >= 0:
        return {"peak": peak, "one_over_e": one_over_e, "tail": None, "reason": "the tail does not decay"}
    return {"peak": peak, "one_over_e": one_over_e, "tail": -1 / slope,
            "from": times[start], "to": times[end]}


def margin(times, response):
    """Undershoot after the peak, as a fraction of the peak, and the time
    after the pulse from which the response stays within LOOP_BAND of its
    peak, or None when the run ends outside it."""
    peak_index = max(range(len(response)), key=lambda i: abs(response[i]))
    peak = response[peak_index]
    if peak == 0:
        return 0.0, None
    ratio = [value / peak for value in response]
    undershoot = max([0.0] + [-value for value in ratio[peak_index:]])
    outside = [i for i, value in enumerate(ratio) if abs(value) > LOOP_BAND]
    if outside and outside[-1] == len(ratio) - 1:
        return undershoot, None
    return undershoot, times[outside[-1] + 1] if outside else times[0]


def loop_corner(runs, corner):
    out = os.path.join(runs, f"loop_{corner}.out")
    figures = read_figures(out, ["core_ua", "supply_v", "vr_v", "pulse_end_ns", "stop_ns"], "loop run")
    supply, rail = LOOP_POINTS[corner]
    for figure, expected in (("supply_v", supply), ("vr_v", rail)):
        if abs(figures[figure] - expected) > SETTING_TOLERANCE:
            raise CheckError(f"{out}: {figure} is {figures[figure]:g}, not the {expected:g} of the {corner} corner")
    wave_path = os.path.join(runs, f"loop_{corner}.wave")
    wave = read_wave(wave_path)
    stop = 1e9 * wave["time"][-1]
    if abs(stop - LOOP_RUN_NS) > 0.001 or abs(figures["stop_ns"] - LOOP_RUN_NS) > 0.001:
        raise CheckError(f"{wave_path}: the run stopped at {stop:g} ns, not {LOOP_RUN_NS} ns")
    pulse_end = 1e-9 * figures["pulse_end_ns"]
    times = [t - pulse_end for t in wave["time"] if t >= pulse_end]
    response = [a - b for t, a, b in zip(wave["time"], wave["injected"], wave["quiet"]) if t >= pulse_end]
    if len(times) < 3:
        raise CheckError(f"{wave_path}: no samples after the pulse at {figures['pulse_end_ns']:g} ns")
    found = settling(times, response)
    found["core_ua"] = figures["core_ua"]
    found["undershoot"], found["band"] = margin(times, response)
    return found


def loop(runs, predictions_path):
    predicted = read_figures(predictions_path, [f"loop_tau_ns_{corner}" for corner in LOOP_CORNERS],
                             "sizing predictions (make size writes them)")
    lines = ["reference loop: 1 fC into PCORE, CORE_A's current against a quiet copy; slow pole fitted from "
             f"{100 * TAIL_START:g}% to {100 * TAIL_END:g}% of the peak",
             f"{'point':<7} {'core':>7} {'peak':>7} {'1/e':>6} {'tail':>6} {'span':>12} {'script':>7} "
             f"{'off':>7} {'under':>6} {'1%':>6}  verdict"]
    misses = []
    for corner in LOOP_LISTED:
        found = loop_corner(runs, corner)
        expected = predicted.get(f"loop_tau_ns_{corner}")
        if expected is not None and expected <= 0:
            raise CheckError(f"{predictions_path}: loop_tau_ns_{corner} is {expected:g}, not above zero")
        one_over_e = "-" if found["one_over_e"] is None else f"{1e9 * found['one_over_e']:.2f}"
        band = "never" if found["band"] is None else f"{1e9 * found['band']:.1f}"
        margin_columns = f"{100 * found['undershoot']:5.1f}% {band:>6}"
        script = "-" if expected is None else f"{expected:.2f}"
        key = f"miss:iref_loop:{corner}"
        head = f"{corner:<7} {abs(found['core_ua']):7.3f} {1e9 * abs(found['peak']):7.2f} {one_over_e:>6}"
        if found["tail"] is None:
            lines.append(f"{head} {'-':>6} {'-':>12} {script:>7} {'-':>7} {margin_columns}  "
                         f"{'MISS, ' if expected is not None else ''}{found['reason']}")
            if expected is not None:
                misses.append(f"{key}:tail  {found['reason']}")
            continue
        tail = 1e9 * found["tail"]
        span = f"{1e9 * found['from']:.1f}-{1e9 * found['to']:.1f}"
        if expected is None:
            lines.append(f"{head} {tail:6.2f} {span:>12} {script:>7} {'-':>7} {margin_columns}  listed")
            continue
        off = expected / tail - 1
        verdict = "ok" if abs(off) <= LOOP_TOLERANCE else "MISS"
        lines.append(f"{head} {tail:6.2f} {span:>12} {script:>7} {100 * off:+6.1f}% {margin_columns}  {verdict}")
        if verdict == "MISS":
            misses.append(f"{key}:time_constant  simulated {tail:.2f} ns against the sizing script's {expected:.2f} ns, "
                          f"{100 * off:+.1f}%, tolerance {100 * LOOP_TOLERANCE:g}%")
    lines.append("core: CORE_A's DC current in uA; peak: the response in nA; 1/e, tail and script in ns, "
                 f"span in ns after the pulse; under: the undershoot after the peak; 1%: ns after the pulse "
                 f"from which the response stays within {100 * LOOP_BAND:g}% of its peak")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cross_check", description=__doc__)
    parser.add_argument("check", choices=["ring", "loop"])
    parser.add_argument("--run", help="build/ring_check/ring_check.txt, for ring")
    parser.add_argument("--runs", help="folder of the loop runs, for loop")
    parser.add_argument("--predictions", required=True, help="build/sizing/predictions.txt")
    parser.add_argument("--misses", help="file for the miss rows")
    options = parser.parse_args(argv)

    try:
        if options.check == "ring":
            if not options.run:
                raise CheckError("the ring check needs --run")
            lines, misses = ring(options.run, options.predictions)
        else:
            if not options.runs:
                raise CheckError("the loop check needs --runs")
            lines, misses = loop(options.runs, options.predictions)
    except CheckError as error:
        print(f"{options.check}-check: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"{options.check}-check: {len(misses)} misses")
    for miss in misses:
        print(miss)
    if options.misses:
        with open(options.misses, "w") as handle:
            handle.writelines(miss + "\n" for miss in misses)
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
