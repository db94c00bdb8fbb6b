#!/usr/bin/env python3
"""Post script of benches/blocks/dac_weights.sp: reads step_0 .. step_10 from run.log in $SIGNOFF_DIR
(or the file named), fits one gain g by least squares (step_i = g c_i, c_i the design code weights of
benches/codes.py), and prints each weight's error step_i / g - c_i and the largest, in LSB."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402

log = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
steps = {int(i): float(v) for i, v in re.findall(r"^step_(\d+) = (\S+)", log.read_text(), re.M)}
c = codes.weights()
if sorted(steps) != list(range(len(c))):
    sys.exit(f"dac_weights: steps {sorted(steps)} in {log}, want 0..{len(c) - 1}")
s = [steps[i] for i in range(len(c))]
g = sum(a * b for a, b in zip(s, c)) / sum(b * b for b in c)
err = [a / g - b for a, b in zip(s, c)]
for i, e in enumerate(err):
    print(f"weight_error_{i} = {e:.4f}")
print(f"dac_gain = {g:.5f}")
print(f"weight_error_lsb = {max(abs(e) for e in err):.4f}")
