"""Figures of the osc, restart, powerup, drift and push benches from the waveforms their decks write."""

import argparse
import bisect
import os
import sys

# Window of the osc figures, from the specification's frequency row
OSC_WINDOW_NS = (30.0, 50.0)
OSC_END_NS = 50.0

# Window of the drift and push runs: the transient is 35 ns, and the
# window starts after the reference loop has settled from the kick
HELD_WINDOW_NS = (20.0, 35.0)

PUSH_STEP_MV = 60.0

# Window study of design review DR5: the window of a 12 ns run, the
# bench's window, and a settled one of the same run stretched to 150 ns
SHORT_WINDOW_NS = (6.0, 12.0)
SETTLED_WINDOW_NS = (120.0, 150.0)
WINDOW_ERROR_LIMIT_PCT = 0.2

# The osc window against the settled block (design review L11): the same
# run stretched to 400 ns, at every point of the current row and at TT
SETTLED_BLOCK_WINDOW_NS = (350.0, 400.0)
SETTLE_LIMIT_PCT = 1.0
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# Supply ramp of the powerup bench: the ramp ends where VDD comes within
# this fraction of its final value, and the run goes on this long after it
RAMP_TOLERANCE = 1e-6
POWERUP_AFTER_NS = 120.0

# A ring that stopped, or a figure that follows from one
STOPPED_PCT = 100.0


class MeasureError(Exception):
    pass


def read_waveforms(path, count):
    """Rows of wrdata: time and value for each of COUNT vectors, one time axis kept."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    times = []
    columns = [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if times and values[0] < times[-1]:
                raise MeasureError(f"{path}:{number}: time goes back")
            times.append(values[0])
            for index in range(count):
                columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return times, columns


def crossings(times, values, level, rising):
    """Interpolated times at which VALUES crosses LEVEL upwards (or downwards)."""
    found = []
    for i in range(1, len(times)):
        before = values[i - 1] - level
        after = values[i] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * before / (before - after))
    return found


def window_cycles(rises, start, end):
    """Rising crossings that bound whole cycles inside START to END, or [] if the
    clock stopped, started late or ran fewer than three cycles there."""
    inside = [time for time in rises if start <= time <= end]
    if len(inside) < 4:
        return []
    period = (inside[-1] - inside[0]) / (len(inside) - 1)
    if inside[0] - start > 2 * period or end - inside[-1] > 2 * period:
        return []
    return inside


def frequency_ghz(times, values, level, start_ns, end_ns):
    rises = crossings(times, values, level, True)
    inside = window_cycles(rises, start_ns * 1e-9, end_ns * 1e-9)
    if not inside:
        return 0.0, []
    return (len(inside) - 1) / (inside[-1] - inside[0]) / 1e9, inside


def duty_pct(times, values, level, inside):
    falls = crossings(times, values, level, False)
    high = 0.0
    for first, second in zip(inside, inside[1:]):
        between = [fall for fall in falls if first < fall < second]
        if len(between) != 1:
            return 0.0
        high += between[0] - first
    return 100 * high / (inside[-1] - inside[0])


def mean(times, values, start, end):
    """Trapezoidal mean of VALUES from START to END, which lie inside TIMES."""
    area = 0.0
    for i in range(1, len(times)):
        left = max(times[i - 1], start)
        right = min(times[i], end)
        if right <= left:
            continue
        slope = (values[i] - values[i - 1]) / (times[i] - times[i - 1])
        at_left = values[i - 1] + slope * (left - times[i - 1])
        at_right = values[i - 1] + slope * (right - times[i - 1])
        area += (at_left + at_right) / 2 * (right - left)
    return area / (end - start)


def start_ns(times, clock, enable, supply, edge=0):
    """From EN's rising crossing of VDD/2 numbered EDGE to the first CLK rising
    crossing after it from which every cycle falls below 10% and rises above
    90% of VDD; the run's end if none."""
    en_half = crossings(times, enable, supply / 2, True)
    if len(en_half) <= edge:
        raise MeasureError("EN never crosses VDD/2" if not en_half else f"EN crosses VDD/2 only {len(en_half)} times")
    return swing_ns(times, clock, supply, en_half[edge])


def swing_ns(times, clock, supply, start):
    """From START to the first CLK rising crossing of VDD/2 after it from which
    every cycle falls below 10% and rises above 90% of VDD; the run's end if
    none."""
    rises = [time for time in crossings(times, clock, supply / 2, True) if time >= start]
    settled = None
    for index in range(len(rises) - 2, -1, -1):
        cycle = clock[bisect.bisect_left(times, rises[index]):bisect.bisect_right(times, rises[index + 1])]
        if min(cycle) < 0.1 * supply and max(cycle) > 0.9 * supply:
            settled = rises[index]
        else:
            break
    if settled is None:
        return (times[-1] - start) * 1e9
    return (settled - start) * 1e9


def window_figures(times, clock, current, level, span):
    """Frequency, duty and VDD current over the whole cycles inside SPAN in ns."""
    f_ghz, inside = frequency_ghz(times, clock, level, *span)
    if not inside:
        return 0.0, 0.0, -mean(times, current, span[0] * 1e-9, span[1] * 1e-9) * 1e3
    return f_ghz, duty_pct(times, clock, level, inside), -mean(times, current, inside[0], inside[-1]) * 1e3


def osc(folder):
    times, (clock, enable, current) = read_waveforms(os.path.join(folder, "osc.txt"), 3)
    supply = max(enable)
    level = supply / 2
    f_ghz, inside = frequency_ghz(times, clock, level, *OSC_WINDOW_NS)
    if inside:
        window = (inside[0], inside[-1])
        duty = duty_pct(times, clock, level, inside)
    else:
        window = (OSC_WINDOW_NS[0] * 1e-9, OSC_WINDOW_NS[1] * 1e-9)
        duty = 0.0
    if times[-1] < OSC_END_NS * 1e-9 * 0.999:
        raise MeasureError(f"the run ends at {times[-1] * 1e9:.3f} ns, before {OSC_END_NS} ns")
    return {
        "f_ghz": f_ghz,
        "duty_pct": duty,
        "idd_ma": -mean(times, current, *window) * 1e3,
        "tstart_ns": start_ns(times, clock, enable, supply),
        "window_start_ns": window[0] * 1e9,
    }


def restart(folder):
    """The osc figures counted from EN's second rising edge, in a run in which
    EN rose, fell and rose again, beside the first edge's frequency."""
    times, (clock, enable, current) = read_waveforms(os.path.join(folder, "restart.txt"), 3)
    supply = max(enable)
    level = supply / 2
    rises = crossings(times, enable, level, True)
    falls = crossings(times, enable, level, False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"EN rises {len(rises)} and falls {len(falls)} times, where it should rise, fall "
                           "and rise again")
    edge_ns = rises[1] * 1e9
    if times[-1] < (edge_ns + OSC_END_NS) * 1e-9 * 0.999:
        raise MeasureError(f"the run ends at {times[-1] * 1e9:.3f} ns, before {edge_ns + OSC_END_NS:.3f} ns")
    f_ghz, duty, current_ma = window_figures(times, clock, current, level,
                                             (edge_ns + OSC_WINDOW_NS[0], edge_ns + OSC_WINDOW_NS[1]))
    return {
        "f_ghz": f_ghz,
        "duty_pct": duty,
        "idd_ma": current_ma,
        "tstart_ns": start_ns(times, clock, enable, supply, edge=1),
        "en_low_ns": (rises[1] - falls[0]) * 1e9,
        "f_first_ghz": frequency_ghz(times, clock, level, *OSC_WINDOW_NS)[0],
    }


def powerup(folder):
    """The start-up counted from the end of the supply ramp, in a run in which
    EN follows VDD."""
    times, (clock, enable, supply) = read_waveforms(os.path.join(folder, "powerup.txt"), 3)
    final = max(supply)
    if final <= 0 or supply[0] > 0.1 * final:
        raise MeasureError(f"VDD starts at {supply[0]:.4g} V and reaches {final:.4g} V, where it should rise from 0")
    ramp_end = times[next(index for index, value in enumerate(supply) if value >= final * (1 - RAMP_TOLERANCE))]
    if min(value for time, value in zip(times, supply) if time >= ramp_end) < final * (1 - RAMP_TOLERANCE):
        raise MeasureError("VDD falls again after its ramp")
    if times[-1] < ramp_end + POWERUP_AFTER_NS * 1e-9 * 0.999:
        raise MeasureError(f"the run ends {(times[-1] - ramp_end) * 1e9:.3f} ns after the ramp, before "
                           f"{POWERUP_AFTER_NS:g} ns")
    if enable[-1] < 0.9 * final:
        raise MeasureError(f"EN ends at {enable[-1]:.4g} V with VDD at {final:.4g} V, where it should be tied high")
    return {
        "tstart_ns": swing_ns(times, clock, final, ramp_end),
        "ramp_ns": ramp_end * 1e9,
    }


def held_frequency(path, window=HELD_WINDOW_NS):
    times, (clock, supply) = read_waveforms(path, 2)
    if times[-1] < window[1] * 1e-9 * 0.999:
        raise MeasureError(f"{path}: the run ends at {times[-1] * 1e9:.3f} ns, before {window[1]} ns")
    return frequency_ghz(times, clock, supply[0] / 2, *window)[0]


def change_pct(reference, other, scale=1.0):
    if reference <= 0 or other <= 0:
        return STOPPED_PCT
    return abs(other / reference - 1) * 100 * scale


def drift(folder):
    corner = held_frequency(os.path.join(folder, "drift_corner.txt"))
    nominal = held_frequency(os.path.join(folder, "drift_nominal.txt"))
    return {
        "f_corner_ghz": corner,
        "f_nominal_ghz": nominal,
        "drift_pct": change_pct(nominal, corner),
        "window_start_ns": HELD_WINDOW_NS[0],
    }


def push(folder):
    low = held_frequency(os.path.join(folder, "push_low.txt"))
    high = held_frequency(os.path.join(folder, "push_high.txt"))
    return {
        "f_low_ghz": low,
        "f_high_ghz": high,
        "push_pct": change_pct(low, high, 100.0 / PUSH_STEP_MV),
        "window_start_ns": HELD_WINDOW_NS[0],
    }


def window(folder):
    """Drift in the short, the bench's and the settled window of one pair of
    long runs, and the first two's error against the settled one."""
    figures = {}
    for name, span in (("short", SHORT_WINDOW_NS), ("bench", HELD_WINDOW_NS), ("settled", SETTLED_WINDOW_NS)):
        corner = held_frequency(os.path.join(folder, "drift_corner.txt"), span)
        nominal = held_frequency(os.path.join(folder, "drift_nominal.txt"), span)
        figures[f"f_corner_{name}_ghz"] = corner
        figures[f"f_nominal_{name}_ghz"] = nominal
        figures[f"drift_{name}_pct"] = (corner / nominal - 1) * 100 if corner > 0 and nominal > 0 else STOPPED_PCT
    for name in ("short", "bench"):
        figures[f"error_{name}_pct"] = abs(figures[f"drift_{name}_pct"] - figures["drift_settled_pct"])
    return figures


def settle_points():
    """Point name to corner, temperature and supply: the current row's twenty and TT."""
    points = {"tt_27_1.2": ("tt", 27, 1.2)}
    for corner in PASSIVES:
        for celsius in (-40, 125):
            for supply in (1.08, 1.32):
                points[f"{corner}_{celsius:g}_{supply:g}"] = (corner, celsius, supply)
    return points


def settle_decks(folder):
    for point, (corner, celsius, supply) in settle_points().items():
        passives = PASSIVES[corner]
        os.makedirs(os.path.join(folder, point), exist_ok=True)
        with open(os.path.join(folder, f"{point}.sp"), "w") as handle:
            handle.write(f"* The block from EN for 400 ns, {corner} with {passives} passives, {celsius:g} C, "
                         f"{supply:g} V\n"
                         f".lib {MODELS}/cornerMOSlv.lib mos_{corner}\n"
                         f".lib {MODELS}/cornerHBT.lib hbt_{passives}\n"
                         f".lib {MODELS}/cornerRES.lib res_{passives}\n"
                         f".lib {MODELS}/cornerCAP.lib cap_{passives}\n"
                         f".temp {celsius:g}\n.param vdd={supply:g}\n\n"
                         f".control\nset out = {folder}/{point}\n.endc\n\n"
                         ".include benches/block/settle.inc\n.end\n")
    return {"decks": len(settle_points())}


def settle(folder):
    """The osc window's figures beside the settled block's, from one 400 ns run."""
    times, (clock, enable, current) = read_waveforms(os.path.join(folder, "osc.txt"), 3)
    if times[-1] < SETTLED_BLOCK_WINDOW_NS[1] * 1e-9 * 0.999:
        raise MeasureError(f"the run ends at {times[-1] * 1e9:.3f} ns, before {SETTLED_BLOCK_WINDOW_NS[1]} ns")
    level = max(enable) / 2
    figures = {}
    for name, span in (("window", OSC_WINDOW_NS), ("settled", SETTLED_BLOCK_WINDOW_NS)):
        f_ghz, duty, current_ma = window_figures(times, clock, current, level, span)
        figures[f"f_{name}_ghz"] = f_ghz
        figures[f"duty_{name}_pct"] = duty
        figures[f"idd_{name}_ma"] = current_ma
    if figures["f_settled_ghz"] > 0:
        figures["f_error_pct"] = (figures["f_window_ghz"] / figures["f_settled_ghz"] - 1) * 100
    else:
        figures["f_error_pct"] = STOPPED_PCT
    return figures


BENCHES = {"osc": osc, "restart": restart, "powerup": powerup, "drift": drift, "push": push, "window": window,
           "settle": settle, "settle-decks": settle_decks}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        print("measure: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[options.bench](options.dir)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if options.bench == "settle" and abs(figures["f_error_pct"]) > SETTLE_LIMIT_PCT:
        print(f"miss: the osc window reads {figures['f_window_ghz']:.4f} GHz, {figures['duty_window_pct']:.2f}% and "
              f"{figures['idd_window_ma']:.3f} mA against {figures['f_settled_ghz']:.4f} GHz, "
              f"{figures['duty_settled_pct']:.2f}% and {figures['idd_settled_ma']:.3f} mA settled, "
              f"{figures['f_error_pct']:+.2f}% in frequency, limit {SETTLE_LIMIT_PCT:g}% (design review L11)")
        return 2
    if options.bench == "window" and figures["error_bench_pct"] > WINDOW_ERROR_LIMIT_PCT:
        print(f"miss: the bench's window reads the drift {figures['error_bench_pct']:.4f}% off the settled "
              f"window, limit {WINDOW_ERROR_LIMIT_PCT}% (design review DR5)")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
