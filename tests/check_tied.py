#!/usr/bin/env python3
"""Copies of the top level's wiring in the benches, held to cells/recsar.spice:
- the timeout deck's copy (benches/timeout.sp, subcircuit recsar_tied) equals the subcircuit
  recsar_core (the converter core) but for its name and the comparator's tied inputs;
- the dout deck's encoder (benches/dout.sp, XENC) and the fixture's core (benches/fixture.sp, XDUT)
  are joined as the macro recsar joins XENC and XCORE (deck nodes mapped to the macro's: 0 to VSSA,
  and the dout deck's current-sense nodes encai and encsw to VDDA and VDDSW).
Exits non-zero, saying where, when they differ."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def body(text, name):
    m = re.search(r"(?ms)^\.subckt %s\b(.*?)^\.ends %s\b" % (name, name), text)
    if not m:
        sys.exit(f"check_tied: no subcircuit {name}")
    return [l for l in m[1].splitlines() if l.strip() and not l.startswith("*")]


top = body((ROOT / "cells/recsar.spice").read_text(), "recsar_core")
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


def instance(text, name, where):
    """The nodes and subcircuit of instance NAME (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(r"(?m)^%s\s+(.*)$" % name, joined)
    if not m:
        sys.exit(f"check_tied: no instance {name} in {where}")
    return m[1].split()


cells = (ROOT / "cells/recsar.spice").read_text()
macro = re.search(r"(?ms)^\.subckt recsar\b(.*?)^\.ends recsar\b", cells)
if not macro:
    sys.exit("check_tied: no subcircuit recsar in cells/recsar.spice")
deck_map = {"0": "VSSA", "encai": "VDDA", "encsw": "VDDSW"}
for name, deck in (("XENC", "benches/dout.sp"), ("XDUT", "benches/fixture.sp")):
    got = [deck_map.get(n, n) for n in instance((ROOT / deck).read_text(), name, deck)]
    want = instance(macro[1], "XENC" if name == "XENC" else "XCORE", "the macro recsar")
    if got != want:
        sys.exit(f"check_tied: {deck} {name} is joined otherwise than the macro's:\n  macro: {want}\n  deck:  {got}")
print("check_tied: the dout deck's encoder and the fixture's core are joined as in the macro recsar")
