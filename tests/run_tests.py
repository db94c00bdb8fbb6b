#!/usr/bin/env python3
"""Runs every test module tests/test_*.py with unittest and prints each failure.

A test named in tests/known_misses.txt (lines 'module.Class.test: reason'; '#' starts a comment) shows
a known fault of the code under test: when it fails it prints as 'MISS name: reason' and is not
counted as failed. A listed test that passes, or a listed name that no test has, counts as failed, so
the list cannot outlive its faults. Errors and skips count as failures (a test that cannot run is not
a pass). The last line is 'N passed, M failed' (test cases, listed misses excluded); the exit status
is non-zero when M > 0 or when no test ran.
"""
import pathlib
import sys
import unittest

HERE = pathlib.Path(__file__).resolve().parent


def known_misses():
    misses = {}
    path = HERE / "known_misses.txt"
    if path.exists():
        for line in path.read_text().splitlines():
            line = line.split("#", 1)[0].strip()
            if line:
                name, _, reason = line.partition(":")
                misses[name.strip()] = reason.strip()
    return misses


class Result(unittest.TestResult):
    def __init__(self):
        super().__init__()
        self.passed = []

    def addSuccess(self, test):
        super().addSuccess(test)
        self.passed.append(test)


def main():
    sys.path.insert(0, str(HERE))
    suite = unittest.defaultTestLoader.discover(str(HERE), pattern="test_*.py", top_level_dir=str(HERE))
    result = Result()
    suite.run(result)
    misses = known_misses()
    bad = [(t, tb) for t, tb in result.failures + result.errors]
    bad += [(t, f"skipped: {why}") for t, why in result.skipped]
    bad += [(t, "unexpected success") for t in result.unexpectedSuccesses]
    grouped = {}                  # a failing subTest counts once, under its test case
    for test, text in bad:
        grouped.setdefault(getattr(test, "test_case", test).id(), []).append(text)
    failed, seen = 0, set(grouped)
    for name, texts in grouped.items():
        if name in misses:
            print(f"MISS {name}: {misses[name]}")
            continue
        failed += 1
        print(f"FAIL {name}\n" + "\n".join(texts))
    passed = 0
    for test in result.passed:
        name = test.id()
        if name in grouped:
            continue
        seen.add(name)
        if name in misses:
            failed += 1
            print(f"FAIL {name}: listed in known_misses.txt but passes")
        else:
            passed += 1
    for name in sorted(set(misses) - seen):
        failed += 1
        print(f"FAIL {name}: listed in known_misses.txt, no such test ran")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or result.testsRun == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
