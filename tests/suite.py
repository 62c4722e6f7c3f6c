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
