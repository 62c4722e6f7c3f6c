"""Tests of benches/block/measure.py; writes build/tests/block.txt."""

import os
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "block", "measure.py")
CASES = os.path.join(ROOT, "tests", "cases", "block")
WORK = os.path.join(ROOT, "build", "tests", "block")

sys.path.insert(0, os.path.dirname(SCRIPT))
import measure  # noqa: E402

STEP = 5e-12
SUPPLY = 1.2


def clock(time, period, high, delay, edge=50e-12, stop=None, low_level=0.0, high_level=SUPPLY):
    """A trapezoidal clock from DELAY: EDGE-long ramps, HIGH from mid-rise to mid-fall."""
    if time < delay or (stop is not None and time >= stop):
        return low_level
    phase = (time - delay) % period
    span = high_level - low_level
    if phase < edge:
        return low_level + span * phase / edge
    if phase < high:
        return high_level
    if phase < high + edge:
        return high_level - span * (phase - high) / edge
    return low_level


def write(folder, name, columns, end):
    """A wrdata file: time and value of each column function, at STEP."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        count = int(round(end / STEP))
        for index in range(count + 1):
            time = index * STEP
            fields = []
            for column in columns:
                fields += [f"{time:.12e}", f"{column(time):.12e}"]
            print(" ".join(fields), file=handle)


def folder(name):
    path = os.path.join(WORK, name)
    os.makedirs(path, exist_ok=True)
    return path


def run(bench, path):
    return subprocess.run([sys.executable, SCRIPT, bench, "--dir", path], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if line.startswith("miss:"):
            continue
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def enable(time):
    return 0.0 if time < 1e-9 else (SUPPLY if time >= 1.1e-9 else SUPPLY * (time - 1e-9) / 0.1e-9)


def osc_case(name, clock_of, current_of=lambda time: -0.8e-3):
    path = folder(name)
    write(path, "osc.txt", [clock_of, enable, current_of], 50e-9)
    return run("osc", path)


def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} against {expected}"


def ngspice_measures(path, deck, names):
    """Run a committed deck of tests/cases/block in PATH and return the figures
    it echoes under NAMES, all of which must be there."""
    result = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    measured = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in names:
            measured[name] = float(value.split()[0])
    assert len(measured) == len(names), f"ngspice printed {sorted(measured)}"
    return measured


# osc: figures against hand values

def test_osc_hand_values():
    # 1.05 ns period; with 50 ps edges the mid-rise is 25 ps after the
    # cycle's start and the mid-fall 25 ps after HIGH, so the high time
    # at VDD/2 is HIGH itself: 0.65 ns, a duty of 61.905%
    result = osc_case("hand", lambda time: clock(time, 1.05e-9, 0.65e-9, 5e-9))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    close(values["f_ghz"], 1 / 1.05, 1e-5)
    close(values["duty_pct"], 100 * 0.65 / 1.05, 1e-3)
    close(values["idd_ma"], 0.8, 1e-6)
    # first cycle at 5 ns plus 25 ps, EN at VDD/2 at 1.05 ns
    close(values["tstart_ns"], 5.025 - 1.05, 1e-4)
    assert 30 <= values["window_start_ns"] <= 30 + 1.05


def test_osc_current_mean_of_a_ramp():
    # VDD current falling linearly from 1.0 to 0.6 mA over 50 ns: the mean
    # over the window is the value at its middle
    result = osc_case("ramp_current", lambda time: clock(time, 1.0e-9, 0.5e-9, 5e-9),
                      lambda time: -(1.0e-3 - 0.4e-3 * time / 50e-9))
    values = figures(result.stdout)
    start = values["window_start_ns"]
    cycles = int((50 - start) / 1.0)
    middle = start + cycles / 2
    close(values["idd_ma"], 1.0 - 0.4 * middle / 50, 1e-5)


def test_osc_duty_both_senses():
    low = figures(osc_case("duty_low", lambda time: clock(time, 1e-9, 0.3e-9, 5e-9)).stdout)
    high = figures(osc_case("duty_high", lambda time: clock(time, 1e-9, 0.7e-9, 5e-9)).stdout)
    close(low["duty_pct"], 30, 1e-3)
    close(high["duty_pct"], 70, 1e-3)


def test_osc_stopped_clock_gives_zero():
    values = figures(osc_case("stopped", lambda time: 0.0).stdout)
    assert values["f_ghz"] == 0 and values["duty_pct"] == 0
    close(values["tstart_ns"], 50 - 1.05, 1e-6)


def test_osc_stop_just_inside_two_periods():
    # the last rising crossing 1.9 periods before the window's end still counts
    stop = 50e-9 - 1.9e-9 + 25e-12
    values = figures(osc_case("stop_inside", lambda time: clock(time, 1e-9, 0.5e-9, 5e-9, stop=stop)).stdout)
    assert values["f_ghz"] > 0


def test_osc_stop_just_past_two_periods():
    stop = 50e-9 - 2.1e-9 + 25e-12
    values = figures(osc_case("stop_past", lambda time: clock(time, 1e-9, 0.5e-9, 5e-9, stop=stop)).stdout)
    assert values["f_ghz"] == 0 and values["duty_pct"] == 0


def test_osc_late_start_gives_zero():
    values = figures(osc_case("late", lambda time: clock(time, 1e-9, 0.5e-9, 33e-9)).stdout)
    assert values["f_ghz"] == 0


# A rise from 11% of VDD crosses VDD/2 this far into its 50 ps edge
PARTIAL_MID_RISE_NS = 0.05 * (0.5 - 0.11) / (1 - 0.11)


def test_osc_start_needs_full_swing():
    # the cycles before 12 ns swing only down to 11% of VDD, just past the
    # specification's 10%; those from 12 ns reach 9%
    def partial(time):
        if time < 12.3e-9:
            return clock(time, 1e-9, 0.5e-9, 5e-9, low_level=0.11 * SUPPLY)
        return clock(time, 1e-9, 0.5e-9, 5e-9, low_level=0.09 * SUPPLY)
    values = figures(osc_case("partial", partial).stdout)
    close(values["tstart_ns"], 12 + PARTIAL_MID_RISE_NS - 1.05, 1e-4)


def test_osc_start_needs_every_later_cycle():
    # a full swing at first, then 11% from 20 ns on: start at the first cycle
    # after which every cycle swings, which is none before 20 ns
    def sagging(time):
        if time < 20.3e-9:
            return clock(time, 1e-9, 0.5e-9, 5e-9)
        if time < 25.3e-9:
            return clock(time, 1e-9, 0.5e-9, 5e-9, low_level=0.11 * SUPPLY)
        return clock(time, 1e-9, 0.5e-9, 5e-9)
    values = figures(osc_case("sagging", sagging).stdout)
    close(values["tstart_ns"], 25 + PARTIAL_MID_RISE_NS - 1.05, 1e-4)


def test_osc_missing_file_fails():
    result = run("osc", folder("empty"))
    assert result.returncode == 1 and "no such file" in result.stderr


def garbled_case(name, bench, columns, end, line):
    """A run of BENCH whose waveform file ends in the garbled LINE."""
    path = folder(name)
    write(path, f"{bench}.txt", columns, end)
    with open(os.path.join(path, f"{bench}.txt"), "a") as handle:
        print(line, file=handle)
    return run(bench, path)


def test_osc_garbled_line_fails():
    result = garbled_case("garbled", "osc", [lambda time: clock(time, 1e-9, 0.5e-9, 5e-9), enable, lambda time: -1e-3],
                          50e-9, "5.0e-08 0.6 5.0e-08 nan-ish 5.0e-08 -1e-3")
    assert result.returncode == 1 and "not a number" in result.stderr


def test_osc_short_run_fails():
    path = folder("short")
    write(path, "osc.txt", [lambda time: clock(time, 1e-9, 0.5e-9, 5e-9), enable, lambda time: -1e-3], 40e-9)
    result = run("osc", path)
    assert result.returncode == 1 and "before 50" in result.stderr


def test_osc_wrong_columns_fails():
    path = folder("columns")
    write(path, "osc.txt", [lambda time: clock(time, 1e-9, 0.5e-9, 5e-9), enable], 50e-9)
    result = run("osc", path)
    assert result.returncode == 1 and "expected 6" in result.stderr


def test_osc_no_enable_edge_fails():
    path = folder("no_enable")
    write(path, "osc.txt", [lambda time: clock(time, 1e-9, 0.5e-9, 5e-9), lambda time: SUPPLY,
                            lambda time: -1e-3], 50e-9)
    result = run("osc", path)
    assert result.returncode == 1 and "EN never" in result.stderr


def test_no_folder_fails():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, SCRIPT, "osc"], capture_output=True, text=True, env=environment)
    assert result.returncode == 1 and "no run folder" in result.stderr


# restart: the osc figures from EN's second rising edge

def restart_enable(time, fall=60e-9, rise=90e-9):
    """EN high from 1 ns to FALL and again from RISE, with 100 ps edges."""
    def edge(start):
        return min(max((time - start) / 0.1e-9, 0.0), 1.0)
    return SUPPLY * (edge(1e-9) - edge(fall) + edge(rise))


def restart_case(name, clock_of, enable_of=restart_enable, current_of=lambda time: -0.8e-3, end=145e-9):
    path = folder(name)
    write(path, "restart.txt", [clock_of, enable_of, current_of], end)
    return run("restart", path)


def first_and_second(second_of):
    """The hand clock of 1.05 ns to 60.3 ns, held low while EN is low, then SECOND_OF."""
    def clock_of(time):
        if time < 60.3e-9:
            return clock(time, 1.05e-9, 0.65e-9, 5e-9)
        return second_of(time)
    return clock_of


def test_restart_hand_values():
    # EN at VDD/2 falling at 60.05 ns and rising at 90.05 ns; the second
    # clock's first mid-rise is at 93.025 ns, its high time 0.5 of 0.95 ns
    result = restart_case("restart_hand", first_and_second(lambda time: clock(time, 0.95e-9, 0.5e-9, 93e-9)),
                          current_of=lambda time: -0.9e-3 if time < 90e-9 else -0.7e-3)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    close(values["f_ghz"], 1 / 0.95, 1e-5)
    close(values["duty_pct"], 100 * 0.5 / 0.95, 1e-3)
    close(values["idd_ma"], 0.7, 1e-6)
    close(values["tstart_ns"], 93.025 - 90.05, 1e-4)
    close(values["en_low_ns"], 30.0, 1e-4)
    close(values["f_first_ghz"], 1 / 1.05, 1e-5)


def test_restart_counts_only_cycles_after_the_edge():
    # the cycle that spans the EN-low time swings fully, but the start-up
    # is counted from the first rise after EN's second edge
    result = restart_case("restart_span", first_and_second(lambda time: clock(time, 1e-9, 0.5e-9, 90.5e-9)))
    close(figures(result.stdout)["tstart_ns"], 90.525 - 90.05, 1e-4)


def test_restart_clock_running_through_a_short_low():
    # the clock never stops; the first rise after 62.05 ns is at 62.225 ns
    result = restart_case("restart_short_low", lambda time: clock(time, 1e-9, 0.5e-9, 0.2e-9),
                          enable_of=lambda time: restart_enable(time, 60e-9, 62e-9), end=115e-9)
    values = figures(result.stdout)
    close(values["en_low_ns"], 2.0, 1e-4)
    close(values["tstart_ns"], 62.225 - 62.05, 1e-4)
    close(values["f_ghz"], 1.0, 1e-5)


def test_restart_start_needs_full_swing():
    # after the second edge the cycles swing down to 11% of VDD until
    # 100 ns, just past the specification's 10%, and to 9% from there
    def second(time):
        return clock(time, 1e-9, 0.5e-9, 93e-9, low_level=(0.11 if time < 100.3e-9 else 0.09) * SUPPLY)
    values = figures(restart_case("restart_partial", first_and_second(second)).stdout)
    close(values["tstart_ns"], 100 + PARTIAL_MID_RISE_NS - 90.05, 1e-4)


def test_restart_start_just_inside_full_swing():
    def second(time):
        return clock(time, 1e-9, 0.5e-9, 93e-9, low_level=0.09 * SUPPLY)
    values = figures(restart_case("restart_full", first_and_second(second)).stdout)
    close(values["tstart_ns"], 93 + 0.05 * (0.5 - 0.09) / (1 - 0.09) - 90.05, 1e-4)


def test_restart_late_clock_gives_zero():
    result = restart_case("restart_late", first_and_second(lambda time: clock(time, 1e-9, 0.5e-9, 123e-9)))
    values = figures(result.stdout)
    assert values["f_ghz"] == 0 and values["duty_pct"] == 0


def test_restart_one_edge_fails():
    result = restart_case("restart_one_edge", lambda time: clock(time, 1e-9, 0.5e-9, 5e-9), enable_of=enable)
    assert result.returncode == 1 and "EN rises 1 and falls 0 times" in result.stderr, result.stderr


def test_restart_three_edges_fails():
    def three(time):
        edges = ((1e-9, 1), (60e-9, -1), (90e-9, 1), (100e-9, -1), (110e-9, 1))
        return SUPPLY * sum(sign * min(max((time - start) / 0.1e-9, 0.0), 1.0) for start, sign in edges)
    result = restart_case("restart_three_edges", lambda time: clock(time, 1e-9, 0.5e-9, 5e-9), enable_of=three)
    assert result.returncode == 1 and "EN rises 3 and falls 2 times" in result.stderr, result.stderr


def test_restart_short_run_fails():
    result = restart_case("restart_short_run", first_and_second(lambda time: clock(time, 1e-9, 0.5e-9, 93e-9)),
                          end=135e-9)
    assert result.returncode == 1 and "before 140.050 ns" in result.stderr, result.stderr


def test_restart_missing_file_fails():
    result = run("restart", folder("restart_empty"))
    assert result.returncode == 1 and "no such file" in result.stderr


def test_restart_garbled_line_fails():
    result = garbled_case("restart_garbled", "restart", [lambda time: 0.0, restart_enable, lambda time: -1e-3], 145e-9,
                          "1.46e-07 0 1.46e-07 1.2 1.46e-07")
    assert result.returncode == 1 and "expected 6" in result.stderr


def test_restart_against_ngspice_measure():
    path = folder("restart_ngspice")
    measured = ngspice_measures(path, "restart_pulse.sp", ("period", "duty", "start", "low"))
    values = figures(run("restart", path).stdout)
    close(values["f_ghz"], 1e-9 / measured["period"], 1e-4)
    close(values["duty_pct"], measured["duty"], 0.05)
    close(values["tstart_ns"], measured["start"] * 1e9, 1e-3)
    close(values["en_low_ns"], measured["low"] * 1e9, 1e-3)
    close(values["idd_ma"], 0.8, 1e-6)


# powerup: the start-up from the end of the supply ramp

def ramp(time, end=20e-9):
    return SUPPLY * min(time / end, 1.0)


def powerup_case(name, clock_of, supply_of=ramp, enable_of=ramp, end=140e-9):
    path = folder(name)
    write(path, "powerup.txt", [clock_of, enable_of, supply_of], end)
    return run("powerup", path)


def test_powerup_hand_values():
    # the ramp ends at 20 ns; the clock's first mid-rise is at 25.025 ns
    result = powerup_case("powerup_hand", lambda time: clock(time, 1e-9, 0.5e-9, 25e-9))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    close(values["ramp_ns"], 20.0, 1e-6)
    close(values["tstart_ns"], 5.025, 1e-4)


def test_powerup_counts_from_the_ramp_end():
    # a clock at full swing from 5 ns: its first mid-rise after 20 ns is at
    # 20.025 ns, whatever ran during the ramp
    values = figures(powerup_case("powerup_early", lambda time: clock(time, 1e-9, 0.5e-9, 5e-9)).stdout)
    close(values["tstart_ns"], 0.025, 1e-4)


def test_powerup_start_needs_full_swing():
    # cycles down to 11% of VDD until 40 ns, just past the specification's
    # 10%, and to 9% from there
    def partial(time):
        return clock(time, 1e-9, 0.5e-9, 25e-9, low_level=(0.11 if time < 40.3e-9 else 0.09) * SUPPLY)
    values = figures(powerup_case("powerup_partial", partial).stdout)
    close(values["tstart_ns"], 40 + PARTIAL_MID_RISE_NS - 20, 1e-4)


def test_powerup_start_just_inside_full_swing():
    def full(time):
        return clock(time, 1e-9, 0.5e-9, 25e-9, low_level=0.09 * SUPPLY, high_level=0.91 * SUPPLY)
    values = figures(powerup_case("powerup_full", full).stdout)
    close(values["tstart_ns"], 25 + 0.05 * (0.5 - 0.09) / (0.91 - 0.09) - 20, 1e-4)


def test_powerup_start_just_short_of_the_top():
    # the cycles rise to 89% of VDD, just under the specification's 90%
    values = figures(powerup_case("powerup_low_top",
                                  lambda time: clock(time, 1e-9, 0.5e-9, 25e-9, high_level=0.89 * SUPPLY)).stdout)
    close(values["tstart_ns"], 120.0, 1e-4)


def test_powerup_ramps_of_both_lengths():
    # a 100 ns ramp and a 20 ns ramp, each with its clock 7 ns after the
    # ramp, read the same start-up
    long_ramp = figures(powerup_case("powerup_long", lambda time: clock(time, 1e-9, 0.5e-9, 107e-9),
                                     supply_of=lambda time: ramp(time, 100e-9),
                                     enable_of=lambda time: ramp(time, 100e-9), end=220e-9).stdout)
    short_ramp = figures(powerup_case("powerup_short", lambda time: clock(time, 1e-9, 0.5e-9, 27e-9)).stdout)
    close(long_ramp["ramp_ns"], 100.0, 1e-6)
    close(long_ramp["tstart_ns"], 7.025, 1e-4)
    close(short_ramp["tstart_ns"], 7.025, 1e-4)


def test_powerup_stopped_clock_reads_the_run():
    values = figures(powerup_case("powerup_stopped", lambda time: 0.0).stdout)
    close(values["tstart_ns"], 120.0, 1e-4)


def test_powerup_supply_from_high_fails():
    result = powerup_case("powerup_no_ramp", lambda time: 0.0, supply_of=lambda time: SUPPLY)
    assert result.returncode == 1 and "where it should rise from 0" in result.stderr, result.stderr


def test_powerup_supply_falling_again_fails():
    def dip(time):
        return ramp(time) - (0.1 if 50e-9 <= time < 51e-9 else 0.0)
    result = powerup_case("powerup_dip", lambda time: 0.0, supply_of=dip)
    assert result.returncode == 1 and "falls again" in result.stderr, result.stderr


def test_powerup_enable_low_fails():
    result = powerup_case("powerup_enable_low", lambda time: 0.0, enable_of=lambda time: 0.0)
    assert result.returncode == 1 and "where it should be tied high" in result.stderr, result.stderr


def test_powerup_short_run_fails():
    result = powerup_case("powerup_short_run", lambda time: clock(time, 1e-9, 0.5e-9, 25e-9), end=139e-9)
    assert result.returncode == 1 and "before 120 ns" in result.stderr, result.stderr


def test_powerup_missing_file_fails():
    result = run("powerup", folder("powerup_empty"))
    assert result.returncode == 1 and "no such file" in result.stderr


def test_powerup_garbled_line_fails():
    result = garbled_case("powerup_garbled", "powerup", [lambda time: 0.0, ramp, ramp], 140e-9,
                          "1.41e-07 0 1.41e-07 1.2 1.41e-07 x")
    assert result.returncode == 1 and "not a number" in result.stderr


def test_powerup_against_ngspice_measure():
    path = folder("powerup_ngspice")
    measured = ngspice_measures(path, "powerup_ramp.sp", ("ramp", "start"))
    values = figures(run("powerup", path).stdout)
    close(values["ramp_ns"], measured["ramp"] * 1e9, 1e-3)
    close(values["tstart_ns"], measured["start"] * 1e9, 1e-3)


# drift and push

def held_case(name, files, periods):
    path = folder(name)
    for file, period in zip(files, periods):
        if period is None:
            write(path, file, [lambda time: 0.0, lambda time: SUPPLY], 35e-9)
        else:
            write(path, file, [lambda time, period=period: clock(time, period, period / 2, 0.2e-9),
                               lambda time: SUPPLY], 35e-9)
    return path


def test_drift_both_orders():
    fast_hot = figures(run("drift", held_case("drift_up", ["drift_corner.txt", "drift_nominal.txt"],
                                              [1e-9 / 1.03, 1e-9])).stdout)
    slow_hot = figures(run("drift", held_case("drift_down", ["drift_corner.txt", "drift_nominal.txt"],
                                              [1e-9 / 0.97, 1e-9])).stdout)
    close(fast_hot["drift_pct"], 3.0, 1e-3)
    close(slow_hot["drift_pct"], 3.0, 1e-3)


def test_drift_stopped_ring_is_hundred():
    values = figures(run("drift", held_case("drift_dead", ["drift_corner.txt", "drift_nominal.txt"],
                                            [None, 1e-9])).stdout)
    assert values["drift_pct"] == 100 and values["f_corner_ghz"] == 0


def test_push_hand_value():
    # 0.6% over 60 mV is 1.0% per 100 mV
    values = figures(run("push", held_case("push", ["push_low.txt", "push_high.txt"],
                                           [1e-9, 1e-9 / 1.006])).stdout)
    close(values["push_pct"], 1.0, 1e-3)
    close(values["f_high_ghz"], 1.006, 1e-5)


def test_push_falling_frequency_counts():
    values = figures(run("push", held_case("push_down", ["push_low.txt", "push_high.txt"],
                                           [1e-9, 1e-9 / 0.994])).stdout)
    close(values["push_pct"], 1.0, 1e-3)


def test_push_missing_run_fails():
    path = held_case("push_missing", ["push_low.txt"], [1e-9])
    result = run("push", path)
    assert result.returncode == 1 and "push_high.txt: no such file" in result.stderr


def test_drift_short_run_fails():
    path = folder("drift_short")
    write(path, "drift_corner.txt", [lambda time: clock(time, 1e-9, 0.5e-9, 0.2e-9), lambda time: SUPPLY], 30e-9)
    write(path, "drift_nominal.txt", [lambda time: clock(time, 1e-9, 0.5e-9, 0.2e-9), lambda time: SUPPLY], 35e-9)
    result = run("drift", path)
    assert result.returncode == 1 and "before 35" in result.stderr


# window study: the bench's window against a settled one of a 150 ns run

def window_case(name, late_corner_period):
    """Corner runs at 1 ns, except from 100 ns on, where the period is LATE_CORNER_PERIOD."""
    path = folder(name)

    def corner(time):
        if time < 100e-9:
            return clock(time, 1e-9, 0.5e-9, 0.2e-9)
        return clock(time - 100e-9, late_corner_period, late_corner_period / 2, 0.2e-9)
    write(path, "drift_corner.txt", [corner, lambda time: SUPPLY], 150e-9)
    write(path, "drift_nominal.txt", [lambda time: clock(time, 1.02e-9, 0.51e-9, 0.2e-9), lambda time: SUPPLY],
          150e-9)
    return run("window", path)


def test_window_error_inside_limit():
    # the settled corner runs 0.19% slower than in the bench's window
    result = window_case("window_inside", 1e-9 * 1.0019)
    assert result.returncode == 0, result.stdout
    values = figures(result.stdout)
    close(values["drift_bench_pct"], 2.0, 1e-3)
    close(values["error_bench_pct"], 0.19 * 1.02 / 1.0019, 2e-3)


def test_window_error_past_limit():
    result = window_case("window_past", 1e-9 * 1.0021)
    assert result.returncode == 2 and "miss:" in result.stdout


def test_window_error_past_limit_other_sense():
    result = window_case("window_past_faster", 1e-9 / 1.0021)
    assert result.returncode == 2 and "miss:" in result.stdout


# settle: the osc window against the settled block

def settle_case(name, window_period, settled_period, end=400e-9):
    """A clock of WINDOW_PERIOD to 200 ns and SETTLED_PERIOD after, each with
    a duty of 50%, and 0.9 mA of VDD current to 200 ns and 0.8 mA after."""
    def clock_of(time):
        if time < 200e-9:
            return clock(time, window_period, window_period / 2, 2e-9)
        return clock(time, settled_period, settled_period / 2, 200e-9)

    path = folder(name)
    write(path, "osc.txt", [clock_of, enable, lambda time: -0.9e-3 if time < 200e-9 else -0.8e-3], end)
    return run("settle", path)


def test_settle_hand_values():
    result = settle_case("settle_hand", 1.05e-9, 1.0e-9)
    assert result.returncode == 2, result.stdout + result.stderr
    values = figures(result.stdout)
    close(values["f_window_ghz"], 1 / 1.05, 1e-5)
    close(values["f_settled_ghz"], 1.0, 1e-5)
    close(values["f_error_pct"], 100 * (1 / 1.05 - 1), 1e-3)
    close(values["duty_window_pct"], 50.0, 1e-3)
    close(values["idd_window_ma"], 0.9, 1e-6)
    close(values["idd_settled_ma"], 0.8, 1e-6)


def test_settle_just_past_both_senses():
    for name, period in (("settle_past_fast", 1e-9 / 1.0102), ("settle_past_slow", 1e-9 * 1.0102)):
        result = settle_case(name, period, 1e-9)
        assert result.returncode == 2 and "miss: the osc window reads" in result.stdout, result.stdout


def test_settle_just_inside_both_senses():
    for name, period in (("settle_inside_fast", 1e-9 / 1.0098), ("settle_inside_slow", 1e-9 * 1.0098)):
        result = settle_case(name, period, 1e-9)
        assert result.returncode == 0, result.stdout


def test_settle_short_run_fails():
    result = settle_case("settle_short", 1e-9, 1e-9, end=380e-9)
    assert result.returncode == 1 and "before 400.0 ns" in result.stderr, result.stderr


# the wrdata format as ngspice writes it, against ngspice's own measure

def test_ngspice_wrdata_and_measure():
    path = folder("ngspice")
    deck = os.path.join(CASES, "pulse.sp")
    result = subprocess.run(["ngspice", "-b", deck], cwd=path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    period = None
    for line in result.stdout.splitlines():
        if line.startswith("period"):
            period = float(line.split("=")[1].split()[0])
    assert period is not None, "ngspice printed no period"
    values = figures(run("drift", path).stdout)
    close(values["f_corner_ghz"], 1e-9 / period, 1e-4)
    close(values["f_nominal_ghz"], 1 / 1.25, 1e-5)


def main():
    return suite.run("block", globals(), WORK)


if __name__ == "__main__":
    sys.exit(main())
