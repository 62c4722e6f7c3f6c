"""Tests of benches/slicer/compare.py; writes build/tests/slicer.txt."""

import os
import shutil
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "slicer", "compare.py")
CASES = os.path.join(ROOT, "tests", "cases", "slicer")
WORK = os.path.join(ROOT, "build", "tests", "slicer")

sys.path.insert(0, os.path.join(ROOT, "benches", "slicer"))
import compare  # noqa: E402

SAMPLES = 2
SUPPLY = 1.2
STEP_NS = 0.01
EDGE_NS = 0.02
EN_HALF_NS = 1.05


def clock(t_ns, f_ghz, duty, full_ns):
    """CLK with rising edges centred on FULL_NS + k / f: swinging from 0.3 to
    0.85 of VDD before FULL_NS and rail to rail from there, or flat at 0 with f = 0."""
    if f_ghz == 0:
        return 0.0
    period = 1 / f_ghz
    phase = (t_ns - full_ns) % period
    low, high = (0.0, SUPPLY) if t_ns >= full_ns - EDGE_NS / 2 else (0.3 * SUPPLY, 0.85 * SUPPLY)
    rise_end = EDGE_NS / 2
    fall_start = duty / 100 * period - EDGE_NS / 2
    if phase < rise_end:
        return low + (high - low) * (phase + EDGE_NS / 2) / EDGE_NS
    if phase < fall_start:
        return high
    if phase < fall_start + EDGE_NS:
        return high - (high - low) * (phase - fall_start) / EDGE_NS
    if phase > period - EDGE_NS / 2:
        return low + (high - low) * (phase - period + EDGE_NS / 2) / EDGE_NS
    return low


def write_wave(path, f_ghz=0.9, duty=50.0, full_ns=9.0, stop_ns=50.0, core_ua=60.0, buffer_ua=190.0):
    lines = [" ".join(compare.COLUMNS)]
    steps = int(round(stop_ns / STEP_NS))
    for i in range(steps + 1):
        t = i * STEP_NS
        en = 0.0 if t < 1.0 else min(SUPPLY, SUPPLY * (t - 1.0) / 0.1)
        ring = 0.75 * ((t * 0.9) % 1 < 0.5)
        values = [t * 1e-9, en, ring, 0.75, clock(t, f_ghz, duty, full_ns), core_ua * 1e-6, buffer_ua * 1e-6]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Case:
    """Runs of both candidates at every corner and two mismatch samples, all
    at 0.9 GHz, 50% duty and full swing from 9 ns, with margins.txt at each corner."""

    def __init__(self, name):
        self.path = os.path.join(WORK, name)
        shutil.rmtree(self.path, ignore_errors=True)
        os.makedirs(self.path)
        for candidate in compare.CANDIDATES:
            for corner in compare.CORNERS:
                self.set(candidate, corner)
                shutil.copy(os.path.join(CASES, "margins.txt"), os.path.join(self.path, f"{candidate}_{corner}.txt"))
            for k in range(1, SAMPLES + 1):
                self.set(candidate, f"mismatch_{k}")

    def set(self, candidate, point, **wave):
        write_wave(os.path.join(self.path, f"{candidate}_{point}.wave"), **wave)

    def run(self):
        result = subprocess.run([sys.executable, SCRIPT, "--runs", self.path, "--samples", str(SAMPLES)],
                                capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr


def summary(output, candidate):
    return next(line for line in output.splitlines() if line.startswith(f"{compare.CANDIDATES[candidate]} {candidate}:"))


def test_nominal():
    status, output = Case("nominal").run()
    assert status == 0, output
    row = next(line for line in output.splitlines() if line.startswith("A inverter ss"))
    fields = row.split()
    assert fields[3:7] == ["0.900", "50.00", "50.00", "7.95"], row
    assert "least margin at ss 180 mV (pass_n)" in summary(output, "inverter"), output


def test_duty_just_under():
    case = Case("duty_low")
    case.set("inverter", "sf", duty=44.9)
    status, output = case.run()
    assert status == 2 and "miss: inverter sf: duty 44.90% outside 45 to 55%" in output, output


def test_duty_just_inside():
    case = Case("duty_inside")
    case.set("pair", "sf", duty=45.1)
    case.set("pair", "fs", duty=54.9)
    status, output = case.run()
    assert status == 0, output


def test_duty_just_over():
    case = Case("duty_high")
    case.set("pair", "mismatch_2", duty=55.1)
    status, output = case.run()
    assert status == 2 and "miss: pair mismatch 2: duty 55.10% outside 45 to 55%" in output, output


def test_startup_just_over():
    case = Case("startup_late")
    case.set("inverter", "ss", full_ns=EN_HALF_NS + 20.1)
    status, output = case.run()
    assert status == 2 and "miss: inverter ss: start-up 20.10 ns over 20 ns" in output, output


def test_startup_just_inside():
    case = Case("startup_inside")
    case.set("inverter", "ss", full_ns=EN_HALF_NS + 19.9)
    status, output = case.run()
    assert status == 0 and "longest start-up 19.90 ns at ss" in summary(output, "inverter"), output


def test_worst_duty_first():
    case = Case("worst_duty_first")
    case.set("inverter", "tt", duty=46.0)
    case.set("inverter", "ss", duty=53.0)
    assert "worst duty 46.00% at tt" in summary(case.run()[1], "inverter")


def test_worst_duty_second():
    case = Case("worst_duty_second")
    case.set("inverter", "tt", duty=53.0)
    case.set("inverter", "ss", duty=46.0)
    assert "worst duty 46.00% at ss" in summary(case.run()[1], "inverter")


def test_worst_startup_first():
    case = Case("worst_startup_first")
    case.set("pair", "tt", full_ns=EN_HALF_NS + 15.0)
    case.set("pair", "fs", full_ns=EN_HALF_NS + 12.0)
    assert "longest start-up 15.00 ns at tt" in summary(case.run()[1], "pair")


def test_worst_startup_second():
    case = Case("worst_startup_second")
    case.set("pair", "tt", full_ns=EN_HALF_NS + 12.0)
    case.set("pair", "fs", full_ns=EN_HALF_NS + 15.0)
    assert "longest start-up 15.00 ns at fs" in summary(case.run()[1], "pair")


def test_least_margin_orders():
    for first, second, device in ((120, 130, "shift_n"), (130, 120, "pass_n")):
        case = Case(f"margin_{first}")
        with open(os.path.join(case.path, "inverter_ss.txt"), "w") as handle:
            handle.write(f"vr_mean_v = 0.77\nmargin_mv_shift_n = {first}\nmargin_mv_pass_n = {second}\n")
        assert f"least margin at ss 120 mV ({device})" in summary(case.run()[1], "inverter")


def test_stopped_clock():
    case = Case("stopped")
    case.set("pair", "ss", f_ghz=0)
    status, output = case.run()
    assert status == 2, output
    assert "miss: pair ss: duty 0.00% outside 45 to 55%" in output and "miss: pair ss: no start-up within the run" in output, output


def test_missing_wave():
    case = Case("missing")
    os.remove(os.path.join(case.path, "pair_mismatch_2.wave"))
    status, output = case.run()
    assert status == 1 and "pair_mismatch_2.wave" in output, output


def test_garbled_wave():
    case = Case("garbled")
    shutil.copy(os.path.join(CASES, "garbled.wave"), os.path.join(case.path, "inverter_tt.wave"))
    status, output = case.run()
    assert status == 1 and "line 3 is not 7 numbers" in output, output


def test_short_run():
    case = Case("short")
    case.set("inverter", "fs", stop_ns=40.0)
    status, output = case.run()
    assert status == 1 and "ends at 40.000 ns" in output, output


def test_missing_margins():
    case = Case("no_margins")
    os.remove(os.path.join(case.path, "pair_ss.txt"))
    status, output = case.run()
    assert status == 1 and "pair_ss.txt" in output, output


def test_garbled_margins():
    case = Case("garbled_margins")
    with open(os.path.join(case.path, "pair_ss.txt"), "w") as handle:
        handle.write("margin_mv_tail = seventy\n")
    status, output = case.run()
    assert status == 1 and "is not NAME = NUMBER" in output, output


if __name__ == "__main__":
    sys.exit(suite.run("slicer", globals(), WORK))
