#!/usr/bin/env python3
"""Runs the unit tests tests/test_*.py (unittest) and prints `N passed, M failed` last.
No test module is written yet: the run fails rather than pass on nothing (signoff/pending, unit_tests)."""
import pathlib
import sys
import unittest

here = pathlib.Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py", top_level_dir=str(here))
n = suite.countTestCases()
if n == 0:
    print("run_tests: no test found")
    print("0 passed, 1 failed")
    sys.exit(1)
res = unittest.TextTestRunner(verbosity=1).run(suite)
bad = len(res.failures) + len(res.errors)
print(f"{n - bad} passed, {bad} failed")
sys.exit(1 if bad else 0)
