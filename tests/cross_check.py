"""Tests of checks/cross_check.py; writes build/tests/cross_check.txt."""

import math
import os
import shutil
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "checks", "cross_check.py")
CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "cross_check")

# The made-up loop runs: a response of 50 nA that decays with 20 ns from the
# end of the pulse at 21.2 ns, sampled every 0.4 ns up to 320 ns
PULSE_END_NS = 21.2
RUN_NS = 320.0
STEP_NS = 0.4


class Case:
    """A copy of tests/cases/ring_check and tests/cases/iref_loop for one test,
    with every loop run a single exponential of 20 ns."""

    def __init__(self, name):
        self.path = os.path.join(WORK, name)
        shutil.rmtree(self.path, ignore_errors=True)
        shutil.copytree(os.path.join(CASES, "ring_check"), os.path.join(self.path, "ring"))
        shutil.copytree(os.path.join(CASES, "iref_loop"), os.path.join(self.path, "loop"))
        for corner in ("tt", "ss", "ff", "ff_cold"):
            self.write_wave(corner, lambda t: 50e-9 * math.exp(-t / 20e-9))

    def file(self, *parts):
        return os.path.join(self.path, *parts)

    def set_figure(self, path, figure, value=None):
        with open(path) as handle:
            lines = handle.read().splitlines()
        found = [i for i, line in enumerate(lines) if line.startswith(f"{figure} =")]
        if len(found) != 1:
            raise AssertionError(f"{path} has {len(found)} lines of {figure}")
        if value is None:
            del lines[found[0]]
        else:
            lines[found[0]] = f"{figure} = {value}"
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def write_wave(self, corner, response, stop_ns=RUN_NS):
        """RESPONSE(t) after the pulse's end is the injected copy's current less the quiet one's."""
        lines = ["time injected quiet"]
        steps = int(round(stop_ns / STEP_NS))
        for step in range(steps + 1):
            t = 1e-9 * step * STEP_NS
            after = t - 1e-9 * PULSE_END_NS
            extra = response(after) if after >= 0 else 0.0
            lines.append(f"{t:.6e} {-9.8e-6 + extra:.12e} {-9.8e-6:.12e}")
        with open(self.file("loop", f"loop_{corner}.wave"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def ring(self):
        return run("ring", "--run", self.file("ring", "ring_check.txt"),
                   "--predictions", self.file("ring", "predictions.txt"))

    def loop(self):
        return run("loop", "--runs", self.file("loop"), "--predictions", self.file("loop", "predictions.txt"))


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def check(condition, text):
    if not condition:
        raise AssertionError(text)


def passes(result):
    check(result.returncode == 0, f"exit {result.returncode}\n{result.stdout}{result.stderr}")


def misses(result, *rows):
    check(result.returncode == 2, f"exit {result.returncode}, not 2\n{result.stdout}{result.stderr}")
    for row in rows:
        check(row in result.stdout, f"no '{row}' in\n{result.stdout}")


def fails(result, message):
    check(result.returncode == 1, f"exit {result.returncode}, not 1\n{result.stdout}{result.stderr}")
    check(message in result.stderr, f"no '{message}' in\n{result.stderr}")


# Chain at TT

def test_ring_nominal():
    result = Case("ring_nominal").ring()
    passes(result)
    check("frequency       simulated 1.0000 GHz   sizing script 1.0000 GHz   +0.00%, tolerance 3%   ok"
          in result.stdout, result.stdout)


def test_ring_frequency_just_past_in_both_senses():
    case = Case("ring_frequency_past")
    case.set_figure(case.file("ring", "ring_check.txt"), "f_ghz", 1.0301)
    misses(case.ring(), "miss:ring_check:frequency  simulated 1.0301 GHz against 1.0000 GHz predicted, +3.01%")
    case.set_figure(case.file("ring", "ring_check.txt"), "f_ghz", 0.9699)
    misses(case.ring(), "miss:ring_check:frequency  simulated 0.9699 GHz against 1.0000 GHz predicted, -3.01%")


def test_ring_frequency_just_inside():
    case = Case("ring_frequency_inside")
    case.set_figure(case.file("ring", "ring_check.txt"), "f_ghz", 1.0299)
    passes(case.ring())
    case.set_figure(case.file("ring", "ring_check.txt"), "f_ghz", 0.9701)
    passes(case.ring())


def test_ring_current_just_past_and_inside():
    case = Case("ring_current")
    case.set_figure(case.file("ring", "ring_check.txt"), "headers_ua", 408.04)
    misses(case.ring(), "miss:ring_check:header_current  simulated 408.0 uA against 400.0 uA predicted, +2.01%")
    case.set_figure(case.file("ring", "ring_check.txt"), "headers_ua", 391.96)
    misses(case.ring(), "miss:ring_check:header_current  simulated 392.0 uA against 400.0 uA predicted, -2.01%")
    case.set_figure(case.file("ring", "ring_check.txt"), "headers_ua", 407.96)
    passes(case.ring())


def test_ring_current_off_by_two():
    case = Case("ring_current_two")
    case.set_figure(case.file("ring", "ring_check.txt"), "headers_ua", 800)
    misses(case.ring(), "miss:ring_check:header_current  simulated 800.0 uA against 400.0 uA predicted, +100.00%")


def test_ring_rail_just_past_and_inside():
    case = Case("ring_rail")
    case.set_figure(case.file("ring", "ring_check.txt"), "vr_v", 0.7701)
    misses(case.ring(), "miss:ring_check:VR  simulated 0.7701 V against 0.7500 V predicted, +20.1 mV")
    case.set_figure(case.file("ring", "ring_check.txt"), "vr_v", 0.7299)
    misses(case.ring(), "miss:ring_check:VR  simulated 0.7299 V against 0.7500 V predicted, -20.1 mV")
    case.set_figure(case.file("ring", "ring_check.txt"), "vr_v", 0.7699)
    passes(case.ring())


def test_ring_every_miss_listed():
    case = Case("ring_all_misses")
    case.set_figure(case.file("ring", "ring_check.txt"), "f_ghz", 0.5)
    case.set_figure(case.file("ring", "ring_check.txt"), "vr_v", 0.9)
    result = case.ring()
    misses(result, "miss:ring_check:frequency", "miss:ring_check:VR", "ring-check: 2 misses")


def test_ring_stopped_fails():
    case = Case("ring_stopped")
    case.set_figure(case.file("ring", "ring_check.txt"), "f_ghz", 0)
    case.set_figure(case.file("ring", "ring_check.txt"), "crossings", 0)
    fails(case.ring(), "the ring stopped (0 GHz, 0 crossings)")


def test_ring_missing_run_fails():
    case = Case("ring_missing")
    os.remove(case.file("ring", "ring_check.txt"))
    fails(case.ring(), "cannot read chain run")


def test_ring_garbled_run_fails():
    case = Case("ring_garbled")
    case.set_figure(case.file("ring", "ring_check.txt"), "headers_ua", "")
    fails(case.ring(), "ring_check.txt: 'headers_ua =' is not a number")


def test_ring_figure_missing_fails():
    case = Case("ring_figure_missing")
    case.set_figure(case.file("ring", "ring_check.txt"), "vr_v")
    fails(case.ring(), "ring_check.txt: no line 'vr_v = ...'")


def test_ring_figure_twice_fails():
    case = Case("ring_twice")
    with open(case.file("ring", "ring_check.txt"), "a") as handle:
        handle.write("f_ghz = 1.1\n")
    fails(case.ring(), "ring_check.txt: 'f_ghz' is printed 2 times")


def test_ring_prediction_missing_fails():
    case = Case("ring_prediction_missing")
    case.set_figure(case.file("ring", "predictions.txt"), "ring_vr_tt")
    fails(case.ring(), "predictions.txt: no line 'ring_vr_tt = ...'")


# Reference loop

def test_loop_nominal():
    result = Case("loop_nominal").loop()
    passes(result)
    check("tt        9.800   50.00  20.00  20.00" in result.stdout, result.stdout)


def test_loop_just_past_in_both_senses():
    case = Case("loop_past")
    case.set_figure(case.file("loop", "predictions.txt"), "loop_tau_ns_tt", 26.02)
    case.set_figure(case.file("loop", "predictions.txt"), "loop_tau_ns_ff", 13.98)
    misses(case.loop(), "miss:iref_loop:tt:time_constant  simulated 20.00 ns against the sizing script's 26.02 ns, +30.1%",
           "miss:iref_loop:ff:time_constant  simulated 20.00 ns against the sizing script's 13.98 ns, -30.1%")


def test_loop_just_inside():
    case = Case("loop_inside")
    case.set_figure(case.file("loop", "predictions.txt"), "loop_tau_ns_tt", 25.98)
    case.set_figure(case.file("loop", "predictions.txt"), "loop_tau_ns_ff", 14.02)
    passes(case.loop())


def test_loop_tail_after_a_fast_pole():
    # A fast part of 0.9 at 4 ns rings through 3% before the slow 0.1 at 22 ns takes over
    case = Case("loop_two_poles")
    case.write_wave("ss", lambda t: 50e-9 * (0.9 * math.exp(-t / 4e-9) * math.cos(t / 4e-9) + 0.1 * math.exp(-t / 22e-9)))
    case.set_figure(case.file("loop", "predictions.txt"), "loop_tau_ns_ss", 22)
    result = case.loop()
    passes(result)
    check(" 22.00 " in result.stdout.splitlines()[3], result.stdout)


def test_loop_peak_after_the_pulse():
    # A response that rises for 5 ns before it decays: the 1/e time runs from the peak
    case = Case("loop_late_peak")
    case.write_wave("tt", lambda t: 50e-9 * (math.exp(-t / 20e-9) - math.exp(-t / 1e-9)))
    result = case.loop()
    passes(result)
    check(result.stdout.splitlines()[2].startswith("tt        9.800   "), result.stdout)


def test_loop_negative_response():
    case = Case("loop_negative")
    case.write_wave("ff", lambda t: -50e-9 * math.exp(-t / 20e-9))
    passes(case.loop())


def loop_row(result, point):
    """The undershoot, the time to 1% and the verdict of a point's row."""
    found = [text for text in result.stdout.splitlines() if text.split()[:1] == [point]]
    check(len(found) == 1, f"no row of {point} in: {result.stdout}")
    # The two columns after the fixed-width head of 66 characters
    return found[0][66:80].split() + [found[0][80:].strip()]


def test_loop_time_to_one_percent_by_hand():
    # 20 ns x ln(100) = 92.1 ns, the next sample of 0.4 ns is at 92.4 ns
    result = Case("loop_one_percent").loop()
    passes(result)
    check(loop_row(result, "tt") == ["0.0%", "92.4", "ok"], result.stdout)


def test_loop_undershoot_by_hand():
    # 1.3 exp(-t/4) - 0.3 exp(-t/20) has its least value at t = 15.38 ns,
    # -0.111 of the peak, and its tail falls within 1% at 20 ln(30) = 68.0 ns
    case = Case("loop_undershoot")
    case.write_wave("ff_cold", lambda t: 50e-9 * (1.3 * math.exp(-t / 4e-9) - 0.3 * math.exp(-t / 20e-9)))
    result = case.loop()
    passes(result)
    row = loop_row(result, "ff_cold")
    check(row[0] == "11.1%" and 67.8 <= float(row[1]) <= 68.4, row)


def test_loop_cold_point_not_compared():
    # ff_cold has no prediction: a tail ten times the others' is listed, not a miss
    case = Case("loop_cold_slow")
    case.write_wave("ff_cold", lambda t: 50e-9 * math.exp(-t / 40e-9))
    result = case.loop()
    passes(result)
    check(loop_row(result, "ff_cold")[-1] == "listed", result.stdout)


def test_loop_cold_point_never_within_one_percent():
    case = Case("loop_cold_never")
    case.write_wave("ff_cold", lambda t: 50e-9 * math.exp(-t / 200e-9))
    result = case.loop()
    passes(result)
    check(loop_row(result, "ff_cold")[1] == "never", result.stdout)


def test_loop_missing_cold_run_fails():
    case = Case("loop_missing_cold")
    os.remove(case.file("loop", "loop_ff_cold.out"))
    result = case.loop()
    check(result.returncode == 1 and "loop_ff_cold.out" in result.stderr, result.stdout + result.stderr)


def test_loop_ringing_in_the_tail_is_a_miss():
    case = Case("loop_ringing")
    case.write_wave("tt", lambda t: 50e-9 * math.exp(-t / 40e-9) * math.cos(t / 10e-9))
    misses(case.loop(), "miss:iref_loop:tt:tail  the response changes its sign after its last fall through 3%")


def test_loop_not_settled_is_a_miss():
    case = Case("loop_slow")
    case.write_wave("ss", lambda t: 50e-9 * math.exp(-t / 200e-9))
    misses(case.loop(), "miss:iref_loop:ss:tail  the response does not fall to 0.3% of its peak in the run")


def test_loop_no_response_is_a_miss():
    case = Case("loop_no_response")
    case.write_wave("tt", lambda t: 0.0)
    misses(case.loop(), "miss:iref_loop:tt:tail  no response to the pulse")


def test_loop_missing_wave_fails():
    case = Case("loop_missing_wave")
    os.remove(case.file("loop", "loop_ff.wave"))
    fails(case.loop(), "cannot read waveform")


def test_loop_garbled_wave_fails():
    case = Case("loop_garbled_wave")
    with open(case.file("loop", "loop_ss.wave"), "a") as handle:
        handle.write("3.2e-07 nan -9.8e-06\n")
    fails(case.loop(), "loop_ss.wave line 803: cannot read '3.2e-07 nan -9.8e-06'")


def test_loop_cut_short_fails():
    case = Case("loop_short")
    case.write_wave("tt", lambda t: 50e-9 * math.exp(-t / 20e-9), stop_ns=200.0)
    fails(case.loop(), "loop_tt.wave: the run stopped at 200 ns, not 320 ns")


def test_loop_wrong_supply_fails():
    case = Case("loop_supply")
    case.set_figure(case.file("loop", "loop_ss.out"), "supply_v", 1.2)
    fails(case.loop(), "loop_ss.out: supply_v is 1.2, not the 1.08 of the ss corner")


def test_loop_missing_run_fails():
    case = Case("loop_missing_run")
    os.remove(case.file("loop", "loop_tt.out"))
    fails(case.loop(), "cannot read loop run")


def test_loop_prediction_missing_fails():
    case = Case("loop_prediction_missing")
    case.set_figure(case.file("loop", "predictions.txt"), "loop_tau_ns_ss")
    fails(case.loop(), "predictions.txt: no line 'loop_tau_ns_ss = ...'")


def main():
    return suite.run("cross_check", globals(), WORK)


if __name__ == "__main__":
    sys.exit(main())
