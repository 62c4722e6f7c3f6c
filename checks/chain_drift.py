"""Chain drift figures and their limit, from the runs of benches/chain/drift_*.sp."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "block"))
import measure  # noqa: E402
from chain_push import ChainError, read_dc  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = ("-40", "125")
ROOM = "27"
SUPPLIES = ("1.08", "1.32")

DRIFT_LIMIT_PCT = 4.0

DC_NAMES = ("filter_mv", "bias_ua", "supply_v", "temperature_c", "meas_ghz")

# The deck's own count of the window's cycles with ngspice's meas must agree
# with measure.held_frequency within this, or the run is refused
MEAS_MATCH_PCT = 0.05

# The long start check of the design review, R3.2: the bench's 35 ns run
# against the last 15 ns of a run longer than five RC of the filter, at ff,
# 1.32 V, at 125 and 27 C. Each frequency, and the drift between the two,
# may differ by what the window study of DR5 allows the bench's window.
LONG_CORNER = "ff"
LONG_SUPPLY = "1.32"
LONG_RUNS_NS = {"125": 9000.0, ROOM: 12000.0}
LONG_WINDOW_NS = 15.0
LONG_LIMIT_PCT = measure.WINDOW_ERROR_LIMIT_PCT

# Exit status of --fault when no point misses the limit
NOT_CAUGHT = 3


def run(folder, corner, temperature, supply, dc):
    """Frequency and DC figures of one run, refused if it ran elsewhere than its name says."""
    point = f"{corner}_{temperature}_{supply}"
    missing = [f"{name}_{point}" for name in DC_NAMES if f"{name}_{point}" not in dc]
    if missing:
        raise ChainError(f"{point}: no {', '.join(missing)}")
    value = {name: dc[f"{name}_{point}"] for name in DC_NAMES}
    not_finite = [name for name in DC_NAMES if not math.isfinite(value[name])]
    if not_finite:
        raise ChainError(f"{point}: {', '.join(not_finite)} not a finite number")
    if abs(value["supply_v"] - float(supply)) > 1e-6:
        raise ChainError(f"{point}: the run was at {value['supply_v']} V")
    if abs(value["temperature_c"] - float(temperature)) > 1e-6:
        raise ChainError(f"{point}: the run was at {value['temperature_c']} C")
    value["f_ghz"] = measure.held_frequency(os.path.join(folder, f"{point}.txt"))
    value["meas_pct"] = meas_difference_pct(point, value["f_ghz"], value["meas_ghz"])
    return value


def meas_difference_pct(point, frequency, counted):
    """Signed difference of ngspice's count from the checker's in %, 0 for a stopped ring.

    A ring that the checker reads as stopped may still have run some cycles
    in the window, so ngspice's count is not held against it."""
    if frequency <= 0:
        return 0.0
    if counted <= 0:
        raise ChainError(f"{point}: ngspice's meas found no cycles where the checker reads {frequency:.5f} GHz")
    difference = (counted / frequency - 1) * 100
    if abs(difference) > MEAS_MATCH_PCT:
        raise ChainError(f"{point}: ngspice's meas reads {counted:.5f} GHz against the checker's "
                         f"{frequency:.5f} GHz, {difference:+.4f}%, limit {MEAS_MATCH_PCT:g}%")
    return difference


def drift_pct(frequency, room):
    """Signed change from ROOM to FREQUENCY in %, or the stopped figure."""
    if frequency <= 0 or room <= 0:
        return measure.STOPPED_PCT
    return (frequency / room - 1) * 100


def corner_rows(folder, corner):
    dc = read_dc(folder, corner)
    rows = []
    for supply in SUPPLIES:
        room = run(folder, corner, ROOM, supply, dc)
        for temperature in TEMPERATURES:
            other = run(folder, corner, temperature, supply, dc)
            rows.append({
                "point": f"{corner}_{temperature}_{supply}",
                "f_ghz": other["f_ghz"],
                "room_point": f"{corner}_{ROOM}_{supply}",
                "room_ghz": room["f_ghz"],
                "drift_pct": drift_pct(other["f_ghz"], room["f_ghz"]),
                "bias_ua": other["bias_ua"],
                "room_bias_ua": room["bias_ua"],
                "filter_mv": other["filter_mv"],
                "meas_pct": other["meas_pct"],
                "room_meas_pct": room["meas_pct"],
            })
    return rows


def judge(row):
    if abs(row["drift_pct"]) > DRIFT_LIMIT_PCT:
        return [f"miss:chain_drift:drift:{row['point']}: drift {row['drift_pct']:+.3f}% against 27 C, "
                f"limit {DRIFT_LIMIT_PCT:g}%"]
    return []


def worst(rows):
    """The row of the largest drift in size, the first of equals."""
    found = rows[0]
    for row in rows[1:]:
        if abs(row["drift_pct"]) > abs(found["drift_pct"]):
            found = row
    return found


def table(rows):
    lines = ["point         f        f 27 C   drift    BIAS_P    BIAS_P 27 C  filter",
             "              GHz      GHz      %        uA        uA           mV"]
    for row in rows:
        lines.append(f"{row['point']:<13} {row['f_ghz']:<8.5f} {row['room_ghz']:<8.5f} {row['drift_pct']:<+8.3f} "
                     f"{row['bias_ua']:<9.3f} {row['room_bias_ua']:<12.3f} {row['filter_mv']:+.4f}")
    for corner in dict.fromkeys(row["point"].split("_")[0] for row in rows):
        row = worst([row for row in rows if row["point"].startswith(corner + "_")])
        lines.append(f"worst drift at {corner}: {row['drift_pct']:+.4f} % at {row['point']}")
    row = worst(rows)
    lines.append(f"worst drift: {row['drift_pct']:+.4f} % at {row['point']}")
    point, difference = largest_meas_difference(rows)
    lines.append(f"ngspice's meas against the checker's count: largest difference {difference:+.5f}% at {point}, "
                 f"limit {MEAS_MATCH_PCT:g}%")
    return lines


def largest_meas_difference(rows):
    """The run whose two counts differ most, 27 C runs included, the first of equals."""
    found = None
    for row in rows:
        for point, difference in ((row["room_point"], row["room_meas_pct"]), (row["point"], row["meas_pct"])):
            if found is None or abs(difference) > abs(found[1]):
                found = (point, difference)
    return found


def check(folder, corners=CORNERS):
    """Rows of every point and their miss lines; ChainError or MeasureError if a run cannot be read."""
    rows = [row for corner in corners for row in corner_rows(folder, corner)]
    misses = [miss for row in rows for miss in judge(row)]
    return rows, misses


def long_run(folder, temperature, end_ns):
    """Frequencies of the 35 ns and the long run at TEMPERATURE, refused if they ran elsewhere."""
    dc = read_dc(folder, "dc")
    for name, unit, asked in (("supply_v", "V", LONG_SUPPLY), ("temperature_c", "C", temperature),
                              ("long_ns", "ns", end_ns)):
        if name not in dc:
            raise ChainError(f"{folder}: no {name}")
        if abs(dc[name] - float(asked)) > 1e-6:
            raise ChainError(f"{folder}: the run was at {dc[name]:g} {unit}")
    short = measure.held_frequency(os.path.join(folder, "short.txt"))

    # held_frequency allows a run to end 0.1% early, which is 9 ns of a 9 us
    # run and more than half its window, so the end is checked here
    path = os.path.join(folder, "long.txt")
    times = measure.read_waveforms(path, 2)[0]
    if times[-1] < end_ns * 1e-9 - 1e-12:
        raise ChainError(f"{path}: the run ends at {times[-1] * 1e9:.3f} ns, before {end_ns} ns")
    settled = measure.held_frequency(path, (end_ns - LONG_WINDOW_NS, end_ns))
    return short, settled


def long_check(folder):
    """Lines comparing the 35 ns and the long runs in their frequency and drift, and their miss lines."""
    lines = []
    misses = []
    frequencies = {}
    for temperature, end_ns in LONG_RUNS_NS.items():
        point = f"{LONG_CORNER}_{temperature}_{LONG_SUPPLY}"
        short, settled = long_run(os.path.join(folder, temperature), temperature, end_ns)
        frequencies[temperature] = (short, settled)
        difference = drift_pct(short, settled)
        lines.append(f"{point}: 35 ns run {short:.5f} GHz from {measure.HELD_WINDOW_NS[0]:g} to "
                     f"{measure.HELD_WINDOW_NS[1]:g} ns, {end_ns / 1000:g} us run {settled:.5f} GHz from "
                     f"{end_ns - LONG_WINDOW_NS:g} to {end_ns:g} ns, difference {difference:+.4f}%")
        if abs(difference) > LONG_LIMIT_PCT:
            misses.append(f"miss:chain_drift:long:{point}: the 35 ns run reads {difference:+.4f}% off the "
                          f"{end_ns / 1000:g} us run, limit {LONG_LIMIT_PCT:g}%")

    hot, room = LONG_RUNS_NS
    point = f"{LONG_CORNER}_{hot}_{LONG_SUPPLY}"
    bench = drift_pct(frequencies[hot][0], frequencies[room][0])
    settled = drift_pct(frequencies[hot][1], frequencies[room][1])
    if measure.STOPPED_PCT in (bench, settled):
        error = measure.STOPPED_PCT
    else:
        error = bench - settled
    lines.append(f"{point}: drift against {room} C {bench:+.4f}% from the 35 ns runs, {settled:+.4f}% from the "
                 f"long runs, difference {error:+.4f}%")
    if abs(error) > LONG_LIMIT_PCT:
        misses.append(f"miss:chain_drift:long_drift:{point}: the 35 ns runs read the drift {error:+.4f}% off "
                      f"the long runs, limit {LONG_LIMIT_PCT:g}%")
    return lines, misses


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="the folder of the drift runs, or of the long runs with --long")
    parser.add_argument("--table", help="a file for the lines as printed")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--fault", action="store_true",
                      help="runs of the tt deck on the HBT 1:1 fault; passes only when some point misses")
    mode.add_argument("--long", action="store_true", help="the long start check at ff, 1.32 V, 125 and 27 C")
    options = parser.parse_args(arguments)
    try:
        if options.long:
            lines, misses = long_check(options.runs)
        else:
            rows, misses = check(options.runs, ("tt",) if options.fault else CORNERS)
            lines = table(rows)
    except (ChainError, measure.MeasureError) as error:
        print(f"chain_drift: {error}", file=sys.stderr)
        return 1

    # A miss on the fault is the catch the design review asks for, not a
    # miss of the design, so it is printed without the miss prefix
    if options.fault:
        lines += [miss.replace("miss:chain_drift:", "caught:chain_drift_fault:", 1) for miss in misses]
        if misses:
            lines.append(f"chain_drift: the fault is caught at {len(misses)} of {len(rows)} points")
        else:
            lines.append(f"chain_drift: the fault is not caught, every point is inside {DRIFT_LIMIT_PCT:g}%")
    else:
        lines += misses
    for line in lines:
        print(line)
    if options.table:
        with open(options.table, "w") as handle:
            print("\n".join(lines), file=handle)
    if options.fault:
        return 0 if misses else NOT_CAUGHT
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
