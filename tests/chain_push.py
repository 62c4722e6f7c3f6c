"""Tests of checks/chain_push.py; writes build/tests/chain.txt."""

import os
import shutil
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "checks", "chain_push.py")
CASES = os.path.join(ROOT, "tests", "cases", "chain")
WORK = os.path.join(ROOT, "build", "tests", "chain")

sys.path.insert(0, os.path.dirname(SCRIPT))
import chain_push  # noqa: E402

STEP = 10e-12
END = 35e-9
EDGE = 50e-12

# Scale from a pushing in % per 100 mV to the frequency ratio of a 60 mV step
STEP_SHARE = 60 / 100 / 100


def read_base():
    """Point name to its figures, from the case file of a run that passes."""
    base = {}
    with open(os.path.join(CASES, "base.txt")) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            base[fields[0]] = dict(zip(
                ("chain_low", "chain_high", "ideal_low", "ideal_high", "filter_low", "filter_high",
                 "ideal_ua", "bias_low_ua", "vr"),
                [float(field) for field in fields[1:]]))
    return base


def wave(path, f_ghz, vr, end=END):
    suite.clock_wave(path, f_ghz, vr, STEP, EDGE, 0.2e-9, end)


def dc_lines(point, figures):
    supply = float(point.rsplit("_", 1)[1])
    return [f"ideal_ua_{point} = {figures['ideal_ua']}",
            f"filter_low_mv_{point} = {figures['filter_low']}",
            f"bias_low_ua_{point} = {figures['bias_low_ua']}",
            f"supply_low_v_{point} = {supply}",
            f"filter_high_mv_{point} = {figures['filter_high']}",
            f"bias_high_ua_{point} = {figures['bias_low_ua'] * 1.001}",
            f"supply_high_v_{point} = {supply + 0.06:.2f}"]


def write_runs(folder, base):
    os.makedirs(folder, exist_ok=True)
    for corner in chain_push.CORNERS:
        lines = []
        for point, figures in base.items():
            if point.startswith(corner + "_"):
                lines += dc_lines(point, figures)
        with open(os.path.join(folder, f"{corner}.txt"), "w") as handle:
            print("\n".join(lines), file=handle)
    for point, figures in base.items():
        for circuit in chain_push.CIRCUITS:
            for name in chain_push.PASSES:
                wave(os.path.join(folder, f"{point}_{circuit}_{name}.txt"), figures[f"{circuit}_{name}"], figures["vr"])


BASE = read_base()
BASE_RUNS = os.path.join(WORK, "base")


def case(name, changes=None):
    """A copy of the base runs with CHANGES (point to figures) written over them."""
    if not os.path.isdir(BASE_RUNS):
        write_runs(BASE_RUNS, BASE)
    folder = os.path.join(WORK, name)
    shutil.copytree(BASE_RUNS, folder)
    if changes:
        figures = {point: dict(BASE[point]) for point in BASE}
        for point, change in changes.items():
            figures[point].update(change)
        write_runs(folder, figures)
    return folder


def pushed(point, chain_pct, ideal_pct=None):
    """Frequencies at POINT for the given pushings in % per 100 mV."""
    low = BASE[point]["chain_low"]
    change = {"chain_high": low * (1 + chain_pct * STEP_SHARE)}
    if ideal_pct is not None:
        change["ideal_low"] = low
        change["ideal_high"] = low * (1 + ideal_pct * STEP_SHARE)
    return change


PREDICTIONS = os.path.join(CASES, "predictions.txt")


def run(folder, predictions=PREDICTIONS):
    return subprocess.run([sys.executable, SCRIPT, "--runs", folder, "--predictions", predictions],
                          capture_output=True, text=True)


def predicted(name, value):
    """A predictions file of the case NAME with filter_mv_ff at VALUE."""
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, f"{name}_predictions.txt")
    with open(path, "w") as handle:
        print(f"filter_mv_ff = {value}", file=handle)
    return path


def misses(result):
    return [line for line in result.stdout.splitlines() if line.startswith("miss:")]


def expect_misses(result, expected):
    found = [line.split(": ")[0] for line in misses(result)]
    assert found == expected, f"{found} against {expected}\n{result.stdout}{result.stderr}"
    assert result.returncode == (2 if expected else 0), result.returncode


expect_failure = suite.expect_failure


def worst_line(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(f"worst {name}:"):
            return line
    raise AssertionError(f"no worst {name} line\n{result.stdout}")


# Runs that pass

def test_base_passes():
    result = run(case("base_passes"))
    expect_misses(result, [])
    rows = [line for line in result.stdout.splitlines() if line.split()[0] in BASE]
    assert len(rows) == 12, result.stdout


def test_hand_pushing():
    # 1.000 to 1.009 GHz is 0.9% on 60 mV, 1.5% per 100 mV. 1.000 to 1.0048
    # GHz is 0.8% per 100 mV, so the share is 0.7%. The base runs' BIAS_P
    # current rises by 0.1% on the step, 1/6% per 100 mV.
    folder = case("hand_pushing", {"tt_-40_1.08": {"chain_low": 1.0, "chain_high": 1.009,
                                                    "ideal_low": 1.0, "ideal_high": 1.0048}})
    rows, found = chain_push.check(folder)
    row = [row for row in rows if row["point"] == "tt_-40_1.08"][0]
    assert abs(row["chain_low_ghz"] - 1.0) < 1e-9 and abs(row["chain_high_ghz"] - 1.009) < 1e-9, row
    assert abs(row["chain_push_pct"] - 1.5) < 1e-6, row
    assert abs(row["ideal_push_pct"] - 0.8) < 1e-6, row
    assert abs(row["share_pct"] - 0.7) < 1e-6, row
    assert abs(row["current_change_pct"] - 1 / 6) < 1e-6, row
    assert abs(row["filter_change_mv"] - (0.29 - 0.3)) < 1e-12, row
    assert found == []


# Limits, a case just inside and just past each

def test_push_inside():
    expect_misses(run(case("push_inside", {"ff_125_1.26": pushed("ff_125_1.26", 2.99, 2.0)})), [])


def test_push_past():
    expect_misses(run(case("push_past", {"ff_125_1.26": pushed("ff_125_1.26", 3.01, 2.1)})),
                  ["miss:chain_push:push:ff_125_1.26"])


def test_push_past_falling():
    expect_misses(run(case("push_past_falling", {"tt_125_1.08": pushed("tt_125_1.08", -3.01, -2.1)})),
                  ["miss:chain_push:push:tt_125_1.08"])


def test_push_inside_cold_ss():
    expect_misses(run(case("push_inside_cold_ss", {"ss_-40_1.08": pushed("ss_-40_1.08", 2.49, 1.6)})), [])


def test_push_past_cold_ss():
    expect_misses(run(case("push_past_cold_ss", {"ss_-40_1.08": pushed("ss_-40_1.08", 2.51, 1.6)})),
                  ["miss:chain_push:push:ss_-40_1.08"])


def test_cold_ss_limit_only_there():
    expect_misses(run(case("cold_ss_limit_only_there", {"ss_-40_1.26": pushed("ss_-40_1.26", 2.6, 1.7)})), [])


def test_share_inside():
    expect_misses(run(case("share_inside", {"tt_-40_1.26": pushed("tt_-40_1.26", 2.0, 1.01)})), [])


def test_share_past():
    expect_misses(run(case("share_past", {"tt_-40_1.26": pushed("tt_-40_1.26", 2.0, 0.99)})),
                  ["miss:chain_push:share:tt_-40_1.26"])


def test_share_past_below_ideal():
    expect_misses(run(case("share_past_below_ideal", {"ff_-40_1.08": pushed("ff_-40_1.08", 0.5, 1.51)})),
                  ["miss:chain_push:share:ff_-40_1.08"])


def test_filter_inside():
    expect_misses(run(case("filter_inside", {"ss_125_1.26": {"filter_low": 0.5, "filter_high": 0.451}})), [])


def test_filter_past():
    expect_misses(run(case("filter_past", {"ss_125_1.26": {"filter_low": 0.5, "filter_high": 0.449}})),
                  ["miss:chain_push:filter:ss_125_1.26"])


def test_filter_past_rising():
    expect_misses(run(case("filter_past_rising", {"ss_125_1.26": {"filter_low": 0.5, "filter_high": 0.551}})),
                  ["miss:chain_push:filter:ss_125_1.26"])


def test_error_inside():
    expect_misses(run(case("error_inside", {"tt_125_1.08": {"filter_low": 1.0, "filter_high": 0.99}})), [])


def test_error_past():
    expect_misses(run(case("error_past", {"tt_125_1.08": {"filter_low": 1.001, "filter_high": 0.991}})),
                  ["miss:chain_push:error:tt_125_1.08"])


def test_error_past_below_at_the_high_supply():
    expect_misses(run(case("error_past_below", {"ss_-40_1.26": {"filter_low": -0.991, "filter_high": -1.001}})),
                  ["miss:chain_push:error:ss_-40_1.26"])


def test_prediction_inside():
    # The base's 0.29 mV over 0.2323 is 1.248, and over 0.3622 is 0.8007
    for name, value in (("prediction_low_inside", 0.2323), ("prediction_high_inside", 0.3622)):
        result = run(case(name), predicted(name, value))
        expect_misses(result, [])


def test_prediction_past():
    for name, value in (("prediction_low_past", 0.2319), ("prediction_high_past", 0.3626),
                        ("prediction_sign", -0.29)):
        expect_misses(run(case(name), predicted(name, value)), ["miss:chain_push:prediction:ff_125_1.26"])


def test_stopped_ring_is_a_miss():
    result = run(case("stopped_ring", {"ff_-40_1.26": {"chain_high": 0.0}}))
    expect_misses(result, ["miss:chain_push:push:ff_-40_1.26", "miss:chain_push:share:ff_-40_1.26"])
    assert "+100.000%" in misses(result)[0], misses(result)


# Worst points, unequal values in both orders

def worst_case(name, first, second):
    return run(case(name, {"tt_-40_1.08": first, "ff_125_1.08": second}))


def test_worst_push_second():
    result = worst_case("worst_push_second", pushed("tt_-40_1.08", 1.2, 0.6), pushed("ff_125_1.08", 1.4, 0.6))
    assert worst_line(result, "chain pushing").endswith("+1.4000 % per 100 mV at ff_125_1.08"), result.stdout


def test_worst_push_first():
    result = worst_case("worst_push_first", pushed("tt_-40_1.08", 1.4, 0.6), pushed("ff_125_1.08", 1.2, 0.6))
    assert worst_line(result, "chain pushing").endswith("+1.4000 % per 100 mV at tt_-40_1.08"), result.stdout


def test_worst_share_second():
    result = worst_case("worst_share_second", pushed("tt_-40_1.08", 1.0, 0.5), pushed("ff_125_1.08", 1.0, 0.3))
    assert worst_line(result, "reference's share").endswith("+0.7000 % per 100 mV at ff_125_1.08"), result.stdout


def test_worst_share_first():
    result = worst_case("worst_share_first", pushed("tt_-40_1.08", 1.0, 0.3), pushed("ff_125_1.08", 1.0, 0.5))
    assert worst_line(result, "reference's share").endswith("+0.7000 % per 100 mV at tt_-40_1.08"), result.stdout


def test_worst_filter_second():
    result = worst_case("worst_filter_second", {"filter_high": 0.28}, {"filter_high": 0.33})
    assert worst_line(result, "filter error change").endswith("+0.0300 mV at ff_125_1.08"), result.stdout


def test_worst_filter_first():
    result = worst_case("worst_filter_first", {"filter_high": 0.33}, {"filter_high": 0.28})
    assert worst_line(result, "filter error change").endswith("+0.0300 mV at tt_-40_1.08"), result.stdout


def test_worst_error_second():
    result = worst_case("worst_error_second", {"filter_low": -0.6}, {"filter_high": 0.7})
    assert worst_line(result, "filter error").endswith("+0.7000 mV at ff_125_1.08"), result.stdout


def test_worst_error_first():
    result = worst_case("worst_error_first", {"filter_low": -0.7}, {"filter_high": 0.6})
    assert worst_line(result, "filter error").endswith("-0.7000 mV at tt_-40_1.08"), result.stdout


# Runs that cannot be read

def test_missing_waveform():
    folder = case("missing_waveform")
    os.remove(os.path.join(folder, "ss_125_1.08_ideal_high.txt"))
    expect_failure(run(folder), "no such file")


def test_missing_dc_file():
    folder = case("missing_dc_file")
    os.remove(os.path.join(folder, "ff.txt"))
    expect_failure(run(folder), "no such file")


def test_missing_dc_figure():
    folder = case("missing_dc_figure")
    path = os.path.join(folder, "ss.txt")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("filter_high_mv_ss_125_1.08 ")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    expect_failure(run(folder), "no filter_high_mv_ss_125_1.08")


def test_short_waveform():
    folder = case("short_waveform")
    wave(os.path.join(folder, "tt_125_1.26_chain_low.txt"), 0.93, 0.74, end=30e-9)
    expect_failure(run(folder), "before 35.0 ns")


def test_garbled_waveform():
    folder = case("garbled_waveform")
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), os.path.join(folder, "ff_-40_1.08_chain_high.txt"))
    expect_failure(run(folder), "not a number")


def test_garbled_dc_file():
    folder = case("garbled_dc_file")
    shutil.copy(os.path.join(CASES, "garbled_dc.txt"), os.path.join(folder, "tt.txt"))
    expect_failure(run(folder), "not NAME = VALUE")


def test_missing_predictions():
    expect_failure(run(case("missing_predictions"), os.path.join(WORK, "no_predictions.txt")), "no such file")


def test_predictions_without_the_figure():
    path = os.path.join(WORK, "predictions_without.txt")
    os.makedirs(WORK, exist_ok=True)
    with open(path, "w") as handle:
        print("filter_mv_tt = 0.29", file=handle)
    expect_failure(run(case("predictions_without"), path), "no filter_mv_ff")


def test_garbled_predictions():
    expect_failure(run(case("garbled_predictions"), os.path.join(CASES, "garbled_predictions.txt")),
                   "not NAME = VALUE")


def test_ideal_current_not_the_chains():
    expect_failure(run(case("ideal_current", {"ss_-40_1.26": {"ideal_ua": 91.0}})), "ideal current")


def test_wrong_supply_step():
    folder = case("wrong_supply_step")
    path = os.path.join(folder, "ff.txt")
    with open(path) as handle:
        text = handle.read().replace("supply_high_v_ff_125_1.26 = 1.32", "supply_high_v_ff_125_1.26 = 1.31")
    with open(path, "w") as handle:
        handle.write(text)
    expect_failure(run(folder), "the high run was at 1.31 V")


if __name__ == "__main__":
    sys.exit(suite.run("chain", globals(), WORK))
