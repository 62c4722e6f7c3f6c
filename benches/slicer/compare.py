"""Figures of the slicer candidates' chain runs, their table and each candidate's worst duty and start-up."""

import argparse
import bisect
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CANDIDATES = {"inverter": "A", "pair": "B"}
CORNERS = ["tt", "ss", "sf", "fs"]
SAMPLES = 20
COLUMNS = ["time", "v(en)", "v(n1)", "v(vr)", "v(clk)", "i(vcore)", "i(vbuffer)"]

# The osc bench's window and the specification's duty and start-up rows
WINDOW_NS = (30.0, 50.0)
RUN_NS = 50.0
DUTY_LIMITS = (45.0, 55.0)
STARTUP_LIMIT_NS = 20.0
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9

# A run ends within this of 50 ns, or it stopped early
STOP_TOLERANCE_NS = 0.01


class BenchError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {what} {path}: {error.strerror}")


def read_wave(path):
    """Columns of a wrdata file written with one time column and the vector names."""
    lines = read_text(path, "wave").splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise BenchError(f"{path}: the first line is not the columns {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"{path}: line {number} is not {len(COLUMNS)} numbers")
        for name, field in zip(COLUMNS, fields):
            value = float(field)
            if not math.isfinite(value):
                raise BenchError(f"{path}: line {number} holds {field}")
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise BenchError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time does not rise from line to line")
    if abs(times[-1] * 1e9 - RUN_NS) > STOP_TOLERANCE_NS:
        raise BenchError(f"{path}: the run ends at {times[-1] * 1e9:.3f} ns, not {RUN_NS:g} ns")
    return columns


def read_margins(path):
    """The margin_mv_DEVICE lines of a run's figure file, at least one."""
    margins = {}
    for line in read_text(path, "figure file").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if not match:
            raise BenchError(f"{path}: '{line.strip()}' is not NAME = NUMBER")
        name, value = match.group(1), float(match.group(2))
        if name.startswith("margin_mv_"):
            if name in margins:
                raise BenchError(f"{path}: '{name}' is printed twice")
            margins[name[len("margin_mv_"):]] = value
    if not margins:
        raise BenchError(f"{path}: no margin_mv_ line")
    return margins


def crossings(times, values, level, rising, start=0.0, stop=math.inf):
    """Interpolated times where VALUES crosses LEVEL upwards (or downwards) between START and STOP."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            when = times[i - 1] + (times[i] - times[i - 1]) * before / (before - after)
            if start <= when <= stop:
                found.append(when)
    return found


def cycles(times, values, level, start, stop):
    """Frequency in GHz and duty in % of the whole cycles from START to STOP; 0 and 0 with fewer than two."""
    rises = crossings(times, values, level, True, start, stop)
    falls = crossings(times, values, level, False, start, stop)
    if len(rises) < 3:
        return 0.0, 0.0
    highs = []
    for begin, end in zip(rises, rises[1:]):
        fall = next((t for t in falls if begin < t < end), None)
        if fall is None:
            return 0.0, 0.0
        highs.append((fall - begin) / (end - begin))
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return 1e-9 / period, 100 * sum(highs) / len(highs)


def startup(times, enable, clock, supply):
    """Nanoseconds from EN at VDD/2 to the first CLK cycle after which every
    cycle swings below 10% and above 90% of VDD, or None."""
    en_rises = crossings(times, enable, supply / 2, True)
    if not en_rises:
        return None
    rises = crossings(times, clock, supply / 2, True)
    edges = [bisect.bisect_left(times, rise) for rise in rises]
    full = []
    for first, last in zip(edges, edges[1:]):
        span = clock[first - 1:last + 1]
        full.append(min(span) < LOW_FRACTION * supply and max(span) > HIGH_FRACTION * supply)
    if not full or not full[-1]:
        return None
    k = len(full)
    while k > 0 and full[k - 1]:
        k -= 1
    return (rises[k] - en_rises[0]) * 1e9


def mean(times, values, start, stop):
    """Time-weighted mean of VALUES from START to STOP, trapezoids over the steps inside."""
    area = 0.0
    for i in range(1, len(times)):
        if times[i - 1] >= start and times[i] <= stop:
            area += (values[i] + values[i - 1]) / 2 * (times[i] - times[i - 1])
    return area / (stop - start)


def figures(wave_path):
    wave = read_wave(wave_path)
    times = wave["time"]
    start, stop = WINDOW_NS[0] * 1e-9, WINDOW_NS[1] * 1e-9
    supply = wave["v(en)"][-1]
    if supply <= 0:
        raise BenchError(f"{wave_path}: EN ends at {supply:g} V")
    f_ghz, duty = cycles(times, wave["v(clk)"], supply / 2, start, stop)

    # A CLK that has stopped by the window has no start-up, whatever it did before
    started = startup(times, wave["v(en)"], wave["v(clk)"], supply) if f_ghz > 0 else None
    rail = mean(times, wave["v(vr)"], start, stop)
    ring_f, ring_duty = cycles(times, wave["v(n1)"], rail / 2, start, stop)
    return {
        "f_ghz": f_ghz, "duty_pct": duty, "ring_duty_pct": ring_duty,
        "tstart_ns": started,
        "core_ua": 1e6 * mean(times, wave["i(vcore)"], start, stop),
        "buffer_ua": 1e6 * mean(times, wave["i(vbuffer)"], start, stop),
        "off_na": 1e9 * (wave["i(vcore)"][0] + wave["i(vbuffer)"][0]),
        "clk_off_v": wave["v(clk)"][0],
        "vr_v": rail,
    }


def runs_of(folder, candidate, samples):
    """Run name, wave and figure file of each point of a candidate."""
    runs = [(corner, os.path.join(folder, f"{candidate}_{corner}.wave"),
             os.path.join(folder, f"{candidate}_{corner}.txt")) for corner in CORNERS]
    runs += [(f"mismatch {k}", os.path.join(folder, f"{candidate}_mismatch_{k}.wave"), None)
             for k in range(1, samples + 1)]
    return runs


def worst_duty(rows):
    """The row whose duty lies farthest from 50%, the first of equals."""
    return max(rows, key=lambda row: abs(row["duty_pct"] - 50.0))


def worst_startup(rows):
    """The row with the longest start-up, a run that never started first."""
    return max(rows, key=lambda row: math.inf if row["tstart_ns"] is None else row["tstart_ns"])


def least_margin(rows):
    """Device and margin of the least margin over the rows that carry margins."""
    least = None
    for row in rows:
        for device, margin in row.get("margins", {}).items():
            if least is None or margin < least[1]:
                least = (device, margin)
    return least


def misses(row):
    found = []
    low, high = DUTY_LIMITS
    if not low <= row["duty_pct"] <= high:
        found.append(f"duty {row['duty_pct']:.2f}% outside {low:g} to {high:g}%")
    if row["tstart_ns"] is None:
        found.append("no start-up within the run")
    elif row["tstart_ns"] > STARTUP_LIMIT_NS:
        found.append(f"start-up {row['tstart_ns']:.2f} ns over {STARTUP_LIMIT_NS:g} ns")
    return found


def text(value, form):
    return "none" if value is None else format(value, form)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(arguments)
    try:
        results = {}
        for candidate in CANDIDATES:
            rows = []
            for point, wave, figure_file in runs_of(options.runs, candidate, options.samples):
                row = figures(wave)
                row["point"] = point
                if figure_file is not None:
                    row["margins"] = read_margins(figure_file)
                rows.append(row)
            results[candidate] = rows
    except BenchError as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1

    print(f"{'candidate':10} {'point':12} {'f GHz':>6} {'duty %':>7} {'ring %':>7} {'start ns':>9} "
          f"{'core uA':>8} {'buffer uA':>9} {'off nA':>7} {'least margin':>22}")
    missed = []
    for candidate, rows in results.items():
        for row in rows:
            least = least_margin([row])
            margin = "" if least is None else f"{least[0]} {least[1]:.0f} mV"
            print(f"{CANDIDATES[candidate] + ' ' + candidate:10} {row['point']:12} {row['f_ghz']:6.3f} "
                  f"{row['duty_pct']:7.2f} {row['ring_duty_pct']:7.2f} {text(row['tstart_ns'], '9.2f'):>9} "
                  f"{row['core_ua']:8.1f} {row['buffer_ua']:9.1f} {row['off_na']:7.2f} {margin:>22}")
            missed += [f"miss: {candidate} {row['point']}: {miss}" for miss in misses(row)]
    print()
    for candidate, rows in results.items():
        duty = worst_duty(rows)
        late = worst_startup(rows)
        least = least_margin([row for row in rows if row["point"] == "ss"])
        samples = [row for row in rows if row["point"].startswith("mismatch")]
        duties = [row["duty_pct"] for row in samples]
        print(f"{CANDIDATES[candidate]} {candidate}: worst duty {duty['duty_pct']:.2f}% at {duty['point']}, "
              f"longest start-up {text(late['tstart_ns'], '.2f')} ns at {late['point']}, "
              f"least margin at ss {least[1]:.0f} mV ({least[0]})")
        if duties:
            print(f"  mismatch duty {min(duties):.2f} to {max(duties):.2f}%, "
                  f"frequency {min(r['f_ghz'] for r in samples):.3f} to {max(r['f_ghz'] for r in samples):.3f} GHz")
    for line in missed:
        print(line)
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
