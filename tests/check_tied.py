#!/usr/bin/env python3
"""The timeout deck's copy of the top level (benches/timeout.sp, subcircuit recsar_tied) equals
cells/recsar.spice's subcircuit recsar but for its name and the comparator's tied inputs. Exits
non-zero, saying where, when they differ."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def body(text, name):
    m = re.search(r"(?ms)^\.subckt %s\b(.*?)^\.ends %s\b" % (name, name), text)
    if not m:
        sys.exit(f"check_tied: no subcircuit {name}")
    return [l for l in m[1].splitlines() if l.strip() and not l.startswith("*")]


top = body((ROOT / "cells/recsar.spice").read_text(), "recsar")
tied = body((ROOT / "benches/timeout.sp").read_text(), "recsar_tied")
want = [l.replace("XCMP TOPP TOPN CLKC", "XCMP VSSA VSSA CLKC") for l in top]
if want == top:
    sys.exit("check_tied: cells/recsar.spice has no comparator line XCMP TOPP TOPN CLKC")
if tied != want:
    for k, (a, b) in enumerate(zip(want, tied)):
        if a != b:
            sys.exit(f"check_tied: line {k} differs:\n  top:  {a}\n  tied: {b}")
    sys.exit(f"check_tied: {len(tied)} lines against {len(want)}")
print("check_tied: the timeout deck's top level equals cells/recsar.spice but for the tied inputs")
