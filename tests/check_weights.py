#!/usr/bin/env python3
"""The weights live once, in rtl/recsar_pkg.sv. This test holds the DAC netlist and the package's own
rounded copy to them, and the weight set to the rules of the plan (every step ratio below 2)."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402

failures = []
pkg = (ROOT / "rtl/recsar_pkg.sv").read_text()
units = [int(x) for x in re.search(r"UNITS\s*\[NW\]\s*=\s*'\{([^}]*)\}", pkg)[1].split(",")]
q8 = [int(x) for x in re.search(r"CODE_Q8\s*\[NW\]\s*=\s*'\{([^}]*)\}", pkg)[1].split(",")]
half = int(re.search(r"HALF_LAST_Q8\s*=\s*(\d+)", pkg)[1])
term = int(re.search(r"TERM_UNITS\s*=\s*(\d+)", pkg)[1])
bridge = int(re.search(r"BRIDGE_UNITS\s*=\s*(\d+)", pkg)[1])
c = codes.weights()

if [round(x * 256) for x in c] != q8 or round(c[-1] * 128) != half:
    failures.append(f"CODE_Q8 {q8}/{half} is not the unit counts' {[round(x * 256) for x in c]}/{round(c[-1] * 128)}")
for i in range(len(c) - 1):
    if not c[i] / c[i + 1] < 2:
        failures.append(f"step ratio {i} is {c[i] / c[i + 1]:.3f}, not below 2")

dac = (ROOT / "cells/recsar_dac.spice").read_text()
for side in "PN":
    for i, n in enumerate(units):
        k = 10 - i
        got = len(re.findall(rf"(?m)^XC{side}{k}[AB]I?\d+ .*cap_mim_m3_1 w=1.3 l=1.3$", dac))
        if got != n:
            failures.append(f"side {side} weight {i}: {got} unit capacitors in the DAC, {n} in the package")
    for tag, n in (("BR", bridge), ("T", term)):
        got = len(re.findall(rf"(?m)^XC{side}{tag}\d+ .*cap_mim_m3_1 w=1.3 l=1.3$", dac))
        if got != n:
            failures.append(f"side {side} {tag}: {got} units in the DAC, {n} in the package")
# every array capacitor is one unit; the VCM decaps (XVC*, off the array) are the only other MiM caps
other = set(re.findall(r"(?m)^XC\S* .*cap_mim_m3_1 (w=\S+ l=\S+)", dac)) - {"w=1.3 l=1.3"}
if other:
    failures.append(f"capacitors of other sizes than the unit: {other}")

for line in failures:
    print("weights:", line)
print(f"weights: {len(failures)} failures")
sys.exit(1 if failures else 0)
