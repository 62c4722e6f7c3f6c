"""Chain push figures and their limits, from the runs of benches/chain."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "block"))
import measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = ("-40", "125")
SUPPLIES = ("1.08", "1.26")
CIRCUITS = ("chain", "ideal")
PASSES = ("low", "high")

PUSH_LIMIT_PCT = 3.0
PUSH_LIMIT_AT = {"ss_-40_1.08": 2.5}
SHARE_LIMIT_PCT = 1.0
FILTER_CHANGE_LIMIT_MV = 0.05
FILTER_ERROR_LIMIT_MV = 1.0

# The sizing script predicts BIAS_F - BIAS_P at ff, 125 C, 1.32 V, which is
# the high run of this point; the two must agree within this ratio
PREDICTED_POINT = "ff_125_1.26"
PREDICTED_NAME = "filter_mv_ff"
PREDICTION_RATIO = 1.25

# The ideal source takes the chain's BIAS_P current from a DC point with VR
# held at a first guess. A larger difference from the measured run's DC
# point means the two circuits were not fed alike, and the run is refused.
CURRENT_MATCH = 1e-3

DC_NAMES = ("ideal_ua", "filter_low_mv", "filter_high_mv", "bias_low_ua", "bias_high_ua",
            "supply_low_v", "supply_high_v")
LINE = re.compile(r"^(\S+) = (\S+)$")


class ChainError(Exception):
    pass


def points():
    return [f"{corner}_{temperature}_{supply}"
            for corner in CORNERS for temperature in TEMPERATURES for supply in SUPPLIES]


def read_dc(folder, corner):
    """NAME = VALUE lines that the deck of CORNER echoes, as floats."""
    path = os.path.join(folder, f"{corner}.txt")
    if not os.path.isfile(path):
        raise ChainError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line.strip())
            if not match:
                raise ChainError(f"{path}:{number}: not NAME = VALUE: {line.strip()}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ChainError(f"{path}:{number}: not a number: {line.strip()}")
    return values


def pushing_pct(low, high):
    """Signed change from LOW to HIGH scaled to 100 mV, or the stopped figure."""
    if low <= 0 or high <= 0:
        return measure.STOPPED_PCT
    return (high / low - 1) * 100 * 100 / measure.PUSH_STEP_MV


def figures(folder, point, dc):
    supply = float(point.rsplit("_", 1)[1])
    names = {name: f"{name}_{point}" for name in DC_NAMES}
    missing = [key for key in names.values() if key not in dc]
    if missing:
        raise ChainError(f"{point}: no {', '.join(missing)}")
    value = {name: dc[key] for name, key in names.items()}

    if abs(value["supply_low_v"] - supply) > 1e-6:
        raise ChainError(f"{point}: the low run was at {value['supply_low_v']} V")
    step_v = measure.PUSH_STEP_MV / 1000
    if abs(value["supply_high_v"] - value["supply_low_v"] - step_v) > 1e-6:
        raise ChainError(f"{point}: the high run was at {value['supply_high_v']} V")
    if abs(value["ideal_ua"] / value["bias_low_ua"] - 1) > CURRENT_MATCH:
        raise ChainError(f"{point}: ideal current {value['ideal_ua']} uA against the chain's "
                         f"{value['bias_low_ua']} uA")

    row = {"point": point}
    for circuit in CIRCUITS:
        for name in PASSES:
            path = os.path.join(folder, f"{point}_{circuit}_{name}.txt")
            row[f"{circuit}_{name}_ghz"] = measure.held_frequency(path)
    row["chain_push_pct"] = pushing_pct(row["chain_low_ghz"], row["chain_high_ghz"])
    row["ideal_push_pct"] = pushing_pct(row["ideal_low_ghz"], row["ideal_high_ghz"])
    if measure.STOPPED_PCT in (row["chain_push_pct"], row["ideal_push_pct"]):
        row["share_pct"] = measure.STOPPED_PCT
    else:
        row["share_pct"] = row["chain_push_pct"] - row["ideal_push_pct"]
    row["current_change_pct"] = pushing_pct(value["bias_low_ua"], value["bias_high_ua"])
    row["filter_low_mv"] = value["filter_low_mv"]
    row["filter_high_mv"] = value["filter_high_mv"]
    row["filter_change_mv"] = value["filter_high_mv"] - value["filter_low_mv"]
    row["filter_error_mv"] = max(value["filter_low_mv"], value["filter_high_mv"], key=abs)
    return row


def judge(row):
    """Miss lines of one point's row."""
    point = row["point"]
    misses = []
    limit = PUSH_LIMIT_AT.get(point, PUSH_LIMIT_PCT)
    if abs(row["chain_push_pct"]) > limit:
        misses.append(f"miss:chain_push:push:{point}: chain pushing {row['chain_push_pct']:+.3f}% "
                      f"per 100 mV, limit {limit}%")
    if abs(row["share_pct"]) > SHARE_LIMIT_PCT:
        misses.append(f"miss:chain_push:share:{point}: the reference's share {row['share_pct']:+.3f}% "
                      f"per 100 mV, limit {SHARE_LIMIT_PCT}%")
    if abs(row["filter_error_mv"]) > FILTER_ERROR_LIMIT_MV:
        misses.append(f"miss:chain_push:error:{point}: BIAS_F - BIAS_P {row['filter_low_mv']:+.4f} mV at V "
                      f"and {row['filter_high_mv']:+.4f} mV at V + 60 mV, limit {FILTER_ERROR_LIMIT_MV} mV")
    if abs(row["filter_change_mv"]) >= FILTER_CHANGE_LIMIT_MV:
        misses.append(f"miss:chain_push:filter:{point}: the filter error moves {row['filter_change_mv']:+.4f} mV "
                      f"from {row['filter_low_mv']:.4f} to {row['filter_high_mv']:.4f} mV, "
                      f"limit under {FILTER_CHANGE_LIMIT_MV} mV")
    return misses


def worst(rows, key):
    """The row whose KEY is largest in size, the first of equals."""
    found = rows[0]
    for row in rows[1:]:
        if abs(row[key]) > abs(found[key]):
            found = row
    return found


def table(rows):
    lines = ["point        f chain V   f chain V+  f ideal V   f ideal V+  chain    ideal    share    "
             "BIAS_P   filter V  filter V+  change",
             "             GHz         GHz         GHz         GHz         %/100mV  %/100mV  %/100mV  "
             "%/100mV  mV        mV         mV"]
    for row in rows:
        lines.append(f"{row['point']:<12} {row['chain_low_ghz']:<11.5f} {row['chain_high_ghz']:<11.5f} "
                     f"{row['ideal_low_ghz']:<11.5f} {row['ideal_high_ghz']:<11.5f} "
                     f"{row['chain_push_pct']:<+8.3f} {row['ideal_push_pct']:<+8.3f} {row['share_pct']:<+8.3f} "
                     f"{row['current_change_pct']:<+8.3f} {row['filter_low_mv']:<9.4f} {row['filter_high_mv']:<10.4f} {row['filter_change_mv']:+.4f}")
    for key, name, unit in (("chain_push_pct", "chain pushing", "% per 100 mV"),
                            ("share_pct", "reference's share", "% per 100 mV"),
                            ("filter_error_mv", "filter error", "mV"),
                            ("filter_change_mv", "filter error change", "mV")):
        row = worst(rows, key)
        lines.append(f"worst {name}: {row[key]:+.4f} {unit} at {row['point']}")
    return lines


def read_prediction(path):
    """The sizing script's BIAS_F - BIAS_P at ff, 125 C, 1.32 V, in mV."""
    if not os.path.isfile(path):
        raise ChainError(f"{path}: no such file")
    found = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            match = LINE.match(line.strip())
            if not match:
                raise ChainError(f"{path}:{number}: not NAME = VALUE: {line.strip()}")
            if match.group(1) == PREDICTED_NAME:
                try:
                    found = float(match.group(2))
                except ValueError:
                    raise ChainError(f"{path}:{number}: not a number: {line.strip()}")
    if found is None:
        raise ChainError(f"{path}: no {PREDICTED_NAME}")
    return found


def compare(rows, predicted):
    """A line comparing the prediction with the simulated error, and whether they agree."""
    row = next(row for row in rows if row["point"] == PREDICTED_POINT)
    simulated = row["filter_high_mv"]
    ratio = simulated / predicted if predicted else float("inf")
    agrees = 1 / PREDICTION_RATIO <= ratio <= PREDICTION_RATIO
    line = (f"BIAS_F - BIAS_P at ff, 125 C, 1.32 V: simulated {simulated:+.4f} mV, sizing script "
            f"{predicted:+.4f} mV, ratio {ratio:.3f}, allowed {1 / PREDICTION_RATIO:.2f} to {PREDICTION_RATIO}  "
            f"{'ok' if agrees else 'MISS'}")
    return line, agrees


def check(folder):
    """Rows of every point and their miss lines; ChainError or MeasureError if a run cannot be read."""
    dc = {corner: read_dc(folder, corner) for corner in CORNERS}
    rows = [figures(folder, point, dc[point.split("_")[0]]) for point in points()]
    misses = [miss for row in rows for miss in judge(row)]
    return rows, misses


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="the folder of the chain push runs")
    parser.add_argument("--predictions", required=True, help="predictions.txt of the sizing script")
    parser.add_argument("--table", help="a file for the table as printed")
    options = parser.parse_args(arguments)
    try:
        rows, misses = check(options.runs)
        comparison, agrees = compare(rows, read_prediction(options.predictions))
    except (ChainError, measure.MeasureError) as error:
        print(f"chain_push: {error}", file=sys.stderr)
        return 1
    if not agrees:
        misses.append(f"miss:chain_push:prediction:{PREDICTED_POINT}: {comparison}")
    lines = table(rows) + [comparison] + misses
    for line in lines:
        print(line)
    if options.table:
        with open(options.table, "w") as handle:
            print("\n".join(lines), file=handle)
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
