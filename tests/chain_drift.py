"""Tests of checks/chain_drift.py; writes build/tests/chain_drift.txt."""

import os
import re
import shutil
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "checks", "chain_drift.py")
CASES = os.path.join(ROOT, "tests", "cases", "chain_drift")
WORK = os.path.join(ROOT, "build", "tests", "chain_drift")

sys.path.insert(0, os.path.dirname(SCRIPT))
import chain_drift  # noqa: E402

STEP = 10e-12
END = 35e-9
EDGE = 50e-12


def read_base():
    """Run name to its figures, from the case file of runs that pass."""
    base = {}
    with open(os.path.join(CASES, "base.txt")) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            base[fields[0]] = dict(zip(("f", "bias_ua", "filter_mv", "vr"), [float(field) for field in fields[1:]]))
    return base


def wave(path, f_ghz, vr, start=0.0, end=END):
    suite.clock_wave(path, f_ghz, vr, STEP, EDGE, 0.2e-9, end, start)


def dc_lines(name, figures):
    temperature, supply = name.split("_")[1:]
    return [f"filter_mv_{name} = {figures['filter_mv']}",
            f"bias_ua_{name} = {figures['bias_ua']}",
            f"supply_v_{name} = {supply}",
            f"temperature_c_{name} = {temperature}",
            f"meas_ghz_{name} = {figures.get('meas', figures['f'])}"]


def write_runs(folder, base):
    os.makedirs(folder, exist_ok=True)
    for corner in chain_drift.CORNERS:
        lines = []
        for name, figures in base.items():
            if name.startswith(corner + "_"):
                lines += dc_lines(name, figures)
        with open(os.path.join(folder, f"{corner}.txt"), "w") as handle:
            print("\n".join(lines), file=handle)
    for name, figures in base.items():
        wave(os.path.join(folder, f"{name}.txt"), figures["f"], figures["vr"])


BASE = read_base()
BASE_RUNS = os.path.join(WORK, "base")


def case(name, changes=None):
    """A copy of the base runs with CHANGES (run name to figures) written over them."""
    if not os.path.isdir(BASE_RUNS):
        write_runs(BASE_RUNS, BASE)
    folder = os.path.join(WORK, name)
    shutil.copytree(BASE_RUNS, folder)
    if changes:
        figures = {run_name: dict(BASE[run_name]) for run_name in BASE}
        for run_name, change in changes.items():
            figures[run_name].update(change)
        write_runs(folder, figures)
    return folder


def drifted(point, pct):
    """The frequency at POINT that drifts by PCT from the base's 27 C run."""
    corner, _, supply = point.split("_")
    return {point: {"f": BASE[f"{corner}_27_{supply}"]["f"] * (1 + pct / 100)}}


def run(folder, *options):
    return subprocess.run([sys.executable, SCRIPT, "--runs", folder, *options], capture_output=True, text=True)


def lines_with(result, prefix):
    return [line for line in result.stdout.splitlines() if line.startswith(prefix)]


def expect_misses(result, expected):
    found = [line.split(": ")[0] for line in lines_with(result, "miss:")]
    assert found == expected, f"{found} against {expected}\n{result.stdout}{result.stderr}"
    assert result.returncode == (2 if expected else 0), result.returncode


expect_failure = suite.expect_failure


def worst_line(result):
    found = lines_with(result, "worst drift:")
    assert len(found) == 1, result.stdout
    return found[0]


def replace_in(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text, f"{old} not in {path}"
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


# Runs that pass

def test_base_passes():
    result = run(case("base_passes"))
    expect_misses(result, [])
    rows = [line for line in result.stdout.splitlines() if line.split()[0] in BASE]
    assert len(rows) == 20, result.stdout


def test_hand_drift():
    # 1.000 GHz at 27 C, 1.025 GHz at -40 C is +2.5%, and 0.980 GHz at
    # 125 C is -2.0%
    folder = case("hand_drift", {"tt_27_1.08": {"f": 1.0}, "tt_-40_1.08": {"f": 1.025},
                                 "tt_125_1.08": {"f": 0.98, "bias_ua": 88.5, "filter_mv": -0.41}})
    rows, found = chain_drift.check(folder)
    row = {row["point"]: row for row in rows}
    assert abs(row["tt_-40_1.08"]["room_ghz"] - 1.0) < 1e-9, row["tt_-40_1.08"]
    assert abs(row["tt_-40_1.08"]["f_ghz"] - 1.025) < 1e-9, row["tt_-40_1.08"]
    assert abs(row["tt_-40_1.08"]["drift_pct"] - 2.5) < 1e-6, row["tt_-40_1.08"]
    assert abs(row["tt_125_1.08"]["drift_pct"] + 2.0) < 1e-6, row["tt_125_1.08"]
    assert row["tt_125_1.08"]["bias_ua"] == 88.5 and row["tt_125_1.08"]["room_bias_ua"] == 97.0, row["tt_125_1.08"]
    assert row["tt_125_1.08"]["filter_mv"] == -0.41, row["tt_125_1.08"]
    assert found == []


# The limit, just inside and just past in both signs

def test_drift_inside_rising():
    expect_misses(run(case("drift_inside_rising", drifted("ss_125_1.32", 3.99))), [])


def test_drift_past_rising():
    expect_misses(run(case("drift_past_rising", drifted("ss_125_1.32", 4.01))), ["miss:chain_drift:drift:ss_125_1.32"])


def test_drift_inside_falling():
    expect_misses(run(case("drift_inside_falling", drifted("ff_-40_1.08", -3.99))), [])


def test_drift_past_falling():
    result = run(case("drift_past_falling", drifted("ff_-40_1.08", -4.01)))
    expect_misses(result, ["miss:chain_drift:drift:ff_-40_1.08"])
    assert "-4.010%" in lines_with(result, "miss:")[0], result.stdout


def test_stopped_ring_is_a_miss():
    result = run(case("stopped_ring", {"sf_-40_1.32": {"f": 0.0}}))
    expect_misses(result, ["miss:chain_drift:drift:sf_-40_1.32"])
    assert "+100.000%" in lines_with(result, "miss:")[0], result.stdout


def test_stopped_ring_at_27_c():
    expect_misses(run(case("stopped_ring_at_27_c", {"fs_27_1.08": {"f": 0.0}})),
                  ["miss:chain_drift:drift:fs_-40_1.08", "miss:chain_drift:drift:fs_125_1.08"])


# Worst point, unequal values in both orders

def test_worst_second():
    changes = {**drifted("tt_-40_1.08", -2.5), **drifted("ff_125_1.32", 3.0)}
    result = run(case("worst_second", changes))
    assert worst_line(result).endswith("+3.0000 % at ff_125_1.32"), result.stdout


def test_worst_first():
    changes = {**drifted("tt_-40_1.08", -3.0), **drifted("ff_125_1.32", 2.5)}
    result = run(case("worst_first", changes))
    assert worst_line(result).endswith("-3.0000 % at tt_-40_1.08"), result.stdout


def test_worst_of_each_corner():
    changes = {**drifted("sf_-40_1.32", -3.5), **drifted("sf_125_1.08", 2.0), **drifted("fs_125_1.08", 1.75),
               **drifted("fs_-40_1.32", -2.25)}
    result = run(case("worst_of_each_corner", changes))
    found = lines_with(result, "worst drift at ")
    assert len(found) == 5, result.stdout
    assert "worst drift at sf: -3.5000 % at sf_-40_1.32" in found, result.stdout
    assert "worst drift at fs: -2.2500 % at fs_-40_1.32" in found, result.stdout


# ngspice's count against the checker's

def meas_line(result):
    found = lines_with(result, "ngspice's meas")
    assert len(found) == 1, result.stdout
    return found[0]


def measured(point, pct):
    """ngspice's count at POINT PCT off the base frequency there."""
    return {point: {"meas": BASE[point]["f"] * (1 + pct / 100)}}


def test_meas_hand_difference():
    # 0.92000 GHz counted by the checker and 0.92023 GHz by ngspice is +0.025%
    result = run(case("meas_hand", {"tt_27_1.08": {"meas": 0.92023}}))
    expect_misses(result, [])
    assert "largest difference +0.02500% at tt_27_1.08" in meas_line(result), result.stdout


def test_meas_inside():
    for name, pct in (("meas_inside_rising", 0.049), ("meas_inside_falling", -0.049)):
        expect_misses(run(case(name, measured("ss_-40_1.08", pct))), [])


def test_meas_past():
    for name, pct in (("meas_past_rising", 0.051), ("meas_past_falling", -0.051)):
        expect_failure(run(case(name, measured("ss_-40_1.08", pct))), "ss_-40_1.08: ngspice's meas reads")


def test_meas_half():
    expect_failure(run(case("meas_half", measured("ff_27_1.32", -50.0))), "ff_27_1.32: ngspice's meas reads")


def test_meas_found_nothing():
    expect_failure(run(case("meas_found_nothing", {"tt_125_1.32": {"meas": 0.0}})),
                   "tt_125_1.32: ngspice's meas found no cycles")


def test_meas_not_a_number():
    expect_failure(run(case("meas_not_a_number", {"fs_125_1.08": {"meas": float("nan")}})),
                   "fs_125_1.08: meas_ghz not a finite number")


def test_meas_largest_second():
    changes = {**measured("tt_-40_1.08", 0.02), **measured("fs_27_1.32", -0.03)}
    result = run(case("meas_largest_second", changes))
    assert "largest difference -0.03000% at fs_27_1.32" in meas_line(result), result.stdout


def test_meas_largest_first():
    changes = {**measured("tt_27_1.08", -0.03), **measured("fs_125_1.32", 0.02)}
    result = run(case("meas_largest_first", changes))
    assert "largest difference -0.03000% at tt_27_1.08" in meas_line(result), result.stdout


def test_meas_of_a_stopped_ring():
    # The checker reads the ring as stopped, which is a miss, whatever
    # ngspice counted before it stopped
    result = run(case("meas_of_a_stopped_ring", {"sf_125_1.08": {"f": 0.0, "meas": 0.85}}))
    expect_misses(result, ["miss:chain_drift:drift:sf_125_1.08"])


# Runs that cannot be read

def test_missing_waveform():
    folder = case("missing_waveform")
    os.remove(os.path.join(folder, "ss_27_1.32.txt"))
    expect_failure(run(folder), "no such file")


def test_short_waveform():
    folder = case("short_waveform")
    wave(os.path.join(folder, "tt_125_1.32.txt"), 0.952, 0.74, end=30e-9)
    expect_failure(run(folder), "before 35.0 ns")


def test_garbled_waveform():
    folder = case("garbled_waveform")
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), os.path.join(folder, "ff_-40_1.32.txt"))
    expect_failure(run(folder), "not a number")


def test_missing_dc_file():
    folder = case("missing_dc_file")
    os.remove(os.path.join(folder, "sf.txt"))
    expect_failure(run(folder), "no such file")


def test_garbled_dc_file():
    folder = case("garbled_dc_file")
    shutil.copy(os.path.join(CASES, "garbled_dc.txt"), os.path.join(folder, "tt.txt"))
    expect_failure(run(folder), "not NAME = VALUE")


def test_missing_dc_figure():
    folder = case("missing_dc_figure")
    path = os.path.join(folder, "fs.txt")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("bias_ua_fs_125_1.32 ")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    expect_failure(run(folder), "no bias_ua_fs_125_1.32")


def test_wrong_supply():
    folder = case("wrong_supply")
    replace_in(os.path.join(folder, "ff.txt"), "supply_v_ff_27_1.32 = 1.32", "supply_v_ff_27_1.32 = 1.2")
    expect_failure(run(folder), "ff_27_1.32: the run was at 1.2 V")


def test_wrong_temperature():
    folder = case("wrong_temperature")
    replace_in(os.path.join(folder, "ss.txt"), "temperature_c_ss_125_1.08 = 125", "temperature_c_ss_125_1.08 = 27")
    expect_failure(run(folder), "ss_125_1.08: the run was at 27.0 C")


# The HBT 1:1 fault, read at tt only

def fault_case(name, changes=None):
    folder = case(name, changes)
    for corner in chain_drift.CORNERS[1:]:
        os.remove(os.path.join(folder, f"{corner}.txt"))
    return folder


def test_fault_caught():
    result = run(fault_case("fault_caught", drifted("tt_125_1.08", -25.0)), "--fault")
    assert result.returncode == 0, f"exit {result.returncode}\n{result.stdout}{result.stderr}"
    assert [line.split(": ")[0] for line in lines_with(result, "caught:")] == \
        ["caught:chain_drift_fault:drift:tt_125_1.08"], result.stdout
    assert lines_with(result, "miss:") == [], result.stdout
    assert len([line for line in result.stdout.splitlines() if line.split()[0] in BASE]) == 4, result.stdout


def test_fault_caught_by_a_stopped_ring():
    result = run(fault_case("fault_stopped", {"tt_27_1.32": {"f": 0.0}}), "--fault")
    assert result.returncode == 0, f"exit {result.returncode}\n{result.stdout}{result.stderr}"
    assert len(lines_with(result, "caught:")) == 2, result.stdout


def test_fault_not_caught():
    result = run(fault_case("fault_not_caught", drifted("tt_125_1.08", -3.99)), "--fault")
    assert result.returncode == chain_drift.NOT_CAUGHT, f"exit {result.returncode}\n{result.stdout}"
    assert "the fault is not caught" in result.stdout, result.stdout


def test_fault_unreadable():
    folder = fault_case("fault_unreadable")
    os.remove(os.path.join(folder, "tt_-40_1.08.txt"))
    expect_failure(run(folder, "--fault"), "no such file")


# The long start check

LONG_F = {"125": 1.12, "27": 1.10}
LONG_KEPT = 20e-9


def long_case(name, changes=None):
    """Long runs at both temperatures, with CHANGES (temperature to short, settled,
    end_ns, temperature_c or long_ns) written over them."""
    folder = os.path.join(WORK, name)
    for temperature, end_ns in chain_drift.LONG_RUNS_NS.items():
        figures = {"short": LONG_F[temperature], "settled": LONG_F[temperature], "end_ns": end_ns,
                   "temperature_c": temperature, "long_ns": end_ns}
        figures.update((changes or {}).get(temperature, {}))
        run_folder = os.path.join(folder, temperature)
        os.makedirs(run_folder)
        with open(os.path.join(run_folder, "dc.txt"), "w") as handle:
            print(f"supply_v = 1.32\ntemperature_c = {figures['temperature_c']}\nlong_ns = {figures['long_ns']}",
                  file=handle)
        wave(os.path.join(run_folder, "short.txt"), figures["short"], 0.64)
        wave(os.path.join(run_folder, "long.txt"), figures["settled"], 0.64, start=end_ns * 1e-9 - LONG_KEPT,
             end=figures["end_ns"] * 1e-9)
    return folder


def off(temperature, pct, name="short"):
    """The run at TEMPERATURE with its NAME frequency PCT off the base."""
    return {temperature: {name: LONG_F[temperature] * (1 + pct / 100)}}


def long_misses(result):
    return [line.split(": ")[0] for line in lines_with(result, "miss:")]


def test_long_passes():
    result = run(long_case("long_passes"), "--long")
    expect_misses(result, [])
    assert len(re.findall(r"difference [+-]0\.0000%", result.stdout)) == 3, result.stdout


def test_long_hand_difference():
    # At 125 C 1.12 GHz in the short run against 1.11 GHz in the long one is
    # +0.9009%, at 27 C 1.10 against 1.095 GHz is +0.4566%. The drift is then
    # 1.12 / 1.10 - 1 = +1.8182% from the short runs and 1.11 / 1.095 - 1 =
    # +1.3699% from the long ones, +0.4483% apart.
    result = run(long_case("long_hand", {"125": {"short": 1.12, "settled": 1.11},
                                         "27": {"short": 1.10, "settled": 1.095}}), "--long")
    lines = result.stdout.splitlines()
    assert "35 ns run 1.12000 GHz" in lines[0] and "9 us run 1.11000 GHz" in lines[0], result.stdout
    assert "difference +0.9009%" in lines[0], result.stdout
    assert "12 us run 1.09500 GHz" in lines[1] and "difference +0.4566%" in lines[1], result.stdout
    assert "+1.8182% from the 35 ns runs, +1.3699% from the long runs, difference +0.4483%" in lines[2], \
        result.stdout
    assert long_misses(result) == ["miss:chain_drift:long:ff_125_1.32", "miss:chain_drift:long:ff_27_1.32",
                                   "miss:chain_drift:long_drift:ff_125_1.32"], result.stdout


def test_long_inside():
    for name, pct in (("long_inside_rising", 0.19), ("long_inside_falling", -0.19)):
        expect_misses(run(long_case(name, off("125", pct)), "--long"), [])


def test_long_past():
    # Only the 125 C run is off, so the drift is off by nearly as much
    for name, pct in (("long_past_rising", 0.21), ("long_past_falling", -0.21)):
        expect_misses(run(long_case(name, off("125", pct)), "--long"),
                      ["miss:chain_drift:long:ff_125_1.32", "miss:chain_drift:long_drift:ff_125_1.32"])


def test_long_past_at_27_c():
    expect_misses(run(long_case("long_past_at_27_c", off("27", 0.21, "settled")), "--long"),
                  ["miss:chain_drift:long:ff_27_1.32", "miss:chain_drift:long_drift:ff_125_1.32"])


def test_long_frequencies_off_alike():
    # Both short runs read 0.3% high, so the drift between them holds
    result = run(long_case("long_off_alike", {**off("125", 0.3), **off("27", 0.3)}), "--long")
    expect_misses(result, ["miss:chain_drift:long:ff_125_1.32", "miss:chain_drift:long:ff_27_1.32"])


def test_long_drift_inside():
    for name, hot, room in (("long_drift_inside_rising", 0.1, -0.09), ("long_drift_inside_falling", -0.1, 0.09)):
        expect_misses(run(long_case(name, {**off("125", hot), **off("27", room)}), "--long"), [])


def test_long_drift_past():
    for name, hot, room in (("long_drift_past_rising", 0.11, -0.1), ("long_drift_past_falling", -0.11, 0.1)):
        expect_misses(run(long_case(name, {**off("125", hot), **off("27", room)}), "--long"),
                      ["miss:chain_drift:long_drift:ff_125_1.32"])


def test_long_stopped():
    expect_misses(run(long_case("long_stopped", {"125": {"settled": 0.0}}), "--long"),
                  ["miss:chain_drift:long:ff_125_1.32", "miss:chain_drift:long_drift:ff_125_1.32"])


def test_long_short_run():
    expect_failure(run(long_case("long_short_run", {"27": {"end_ns": 11995.0}}), "--long"), "before 12000.0 ns")


def test_long_wrong_temperature():
    expect_failure(run(long_case("long_wrong_temperature", {"27": {"temperature_c": 125}}), "--long"),
                   "the run was at 125 C")


def test_long_wrong_length():
    expect_failure(run(long_case("long_wrong_length", {"125": {"long_ns": 900}}), "--long"),
                   "the run was at 900 ns")


def test_long_missing():
    folder = long_case("long_missing")
    os.remove(os.path.join(folder, "125", "long.txt"))
    expect_failure(run(folder, "--long"), "no such file")


def test_long_missing_temperature():
    folder = long_case("long_missing_temperature")
    shutil.rmtree(os.path.join(folder, "27"))
    expect_failure(run(folder, "--long"), "no such file")


if __name__ == "__main__":
    sys.exit(suite.run("chain_drift", globals(), WORK))
