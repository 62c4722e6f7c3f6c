"""Runs the test_ functions of a test script and writes its summary to build/tests/NAME.txt."""

import os
import shutil
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def summarise(name, passed, failed):
    summary = f"{name}: {passed} passed, {failed} failed"
    with open(os.path.join(ROOT, "build", "tests", name + ".txt"), "w") as handle:
        print(summary, file=handle)
    print(summary)
    return 1 if failed else 0


def run(name, cases, work):
    """Runs every test_ function of CASES, a script's globals, in a fresh WORK folder."""
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    passed = failed = 0
    for case_name, case in list(cases.items()):
        if not case_name.startswith("test_"):
            continue
        try:
            case()
        except Exception:
            failed += 1
            print(f"==== {case_name} FAILED")
            traceback.print_exc(limit=1)
        else:
            passed += 1
    return summarise(name, passed, failed)


def clock_wave(path, f_ghz, vr, step, edge, delay, end, start=0.0):
    """A wrdata file of N1 and VR: a trapezoidal clock from 0 to VR at F_GHZ after DELAY, or flat at 0."""
    period = 1 / (f_ghz * 1e9) if f_ghz > 0 else None
    with open(path, "w") as handle:
        for index in range(int(round((end - start) / step)) + 1):
            time = start + index * step
            level = 0.0
            if period:
                phase = (time - delay) % period
                if phase < edge:
                    level = vr * phase / edge
                elif phase < period / 2:
                    level = vr
                elif phase < period / 2 + edge:
                    level = vr * (1 - (phase - period / 2) / edge)
            print(f"{time:.12e} {level:.12e} {time:.12e} {vr:.12e}", file=handle)


def expect_failure(result, words):
    """The checker exited 1 and said WORDS on stderr."""
    assert result.returncode == 1, f"exit {result.returncode}\n{result.stdout}"
    assert words in result.stderr, result.stderr
