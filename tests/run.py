#!/usr/bin/env python3
"""Run the measurement tests (tests/test_*.py) and compare the failures with the known misses below.

    python3 tests/run.py            (make measure-test)

Exit 1 on a failure or error not listed, a listed miss that now passes, a listed test that no longer exists or a
skipped test; the known misses are printed and do not fail the run.
"""
import os

# one BLAS thread: the fits are small, and threads only add CPU
for _k in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_k, "1")

import shutil
import sys
import time
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent

# test id: why it fails on today's code
KNOWN_MISSES = {
}


def outcomes(result):
    """Test ids (a subtest's parent id) that failed or erred, and those skipped."""
    bad = {}
    for test, trace in result.failures + result.errors:
        case = getattr(test, "test_case", test)
        bad.setdefault(case.id(), []).append((test, trace))
    return bad, [t.id() for t, _ in result.skipped]


def all_ids(suite):
    for item in suite:
        if isinstance(item, unittest.TestSuite):
            yield from all_ids(item)
        else:
            yield item.id()


def main():
    t0, c0 = time.time(), os.times()
    shutil.rmtree(HERE / "cases" / "out", ignore_errors=True)
    sys.path.insert(0, str(HERE))
    suite = unittest.defaultTestLoader.discover(str(HERE), pattern="test_*.py", top_level_dir=str(HERE))
    ids = set(all_ids(suite))
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    bad, skipped = outcomes(result)

    print("\n--- known misses (listed in tests/run.py; they do not fail the run) ---")
    for name, why in KNOWN_MISSES.items():
        state = "fails" if name in bad else ("PASSES NOW" if name in ids else "NOT FOUND")
        print(f"{state:10s} {name}\n           {why}")
    errors = []
    errors += [f"unlisted failure: {name}" for name in bad if name not in KNOWN_MISSES]
    errors += [f"listed miss passes now (take it off the list): {name}" for name in KNOWN_MISSES
               if name in ids and name not in bad]
    errors += [f"listed miss is no test: {name}" for name in KNOWN_MISSES if name not in ids]
    errors += [f"skipped: {name}" for name in skipped]
    print(f"\nmeasure_tests = {len(ids)}")
    print(f"measure_tests_known_misses = {sum(1 for n in KNOWN_MISSES if n in bad)}")
    print(f"measure_tests_wall_s = {time.time() - t0:.3g}")
    print(f"measure_tests_cpu_s = {sum(os.times()[:4]) - sum(c0[:4]):.3g}")
    if errors:
        print("\n" + "\n".join(f"error: {e}" for e in errors), file=sys.stderr)
        sys.exit(1)
    print("measure tests: every failure is a listed miss")


if __name__ == "__main__":
    main()
