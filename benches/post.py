#!/usr/bin/env python3
"""Post script of the converter benches: reads run.log in $SIGNOFF_DIR (or the file named), turns
each conversion's raw word into its code with the design weights (benches/codes.py), fits the
least-squares line of code against input and prints the figures.

    dc:     code_k for each input, offset_lsb, gain, code_error_lsb, conv_time_ns (largest over
            conversions 1..17, vd = 0 included), eoc_missed
    offset: offset_lsb from the four inputs
    range:  code_error_lsb over vd = -VREF .. +VREF (seven inputs), code_min, code_max
    wake:   wake_error_lsb (conversion 9 against the settled conversion 17), wake300_error_lsb
            (conversion 23 against 17); nan where the judged conversion never reached EOC
It exits non-zero when a conversion's record is missing, so a broken run is never a pass.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402


def records(text):
    found = {}
    for name, j, value in re.findall(r"(?m)^(rawword|vdlsb|tconv|eocok)_(\d+) = (\S+)", text):
        found.setdefault(int(j), {})[name] = float(value)
    return found


def wake(found, log):
    if missing := [j for j in (9, 17, 23) if {"rawword", "eocok"} - set(found.get(j, {}))]:
        sys.exit(f"post: no record of conversion(s) {missing} in {log}")
    c = codes.weights()
    code = {j: codes.code(int(found[j]["rawword"]), c) for j in (9, 17, 23)}
    for j in (9, 17, 23):
        print(f"code_{j} = {code[j]}")
    if found[17]["eocok"] < 0.5:
        sys.exit("post: the settled conversion (17) never reached EOC")
    for name, j in (("wake_error_lsb", 9), ("wake300_error_lsb", 23)):
        print(f"{name} = {abs(code[j] - code[17]) if found[j]['eocok'] > 0.5 else float('nan')}")


def main():
    mode = sys.argv[1]
    log = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    found = records(log.read_text(errors="replace"))
    if mode == "wake":
        return wake(found, log)
    need = {"dc": range(1, 18), "offset": range(0, 4), "range": range(1, 8)}[mode]
    missing = [j for j in need if {"rawword", "vdlsb", "eocok"} - set(found.get(j, {}))]
    if missing:
        sys.exit(f"post: no record of conversion(s) {missing} in {log}")
    c = codes.weights()
    xs, ys = [], []
    for j in need:
        r = found[j]
        code = codes.code(int(r["rawword"]), c)
        if mode == "dc" and j <= 16:
            print(f"code_{j - 1} = {code}")
        if mode == "range":
            print(f"code_{j} = {code}")
        if mode != "dc" or j <= 16:
            xs.append(r["vdlsb"]); ys.append(code)
    a, b = codes.fit(xs, ys)
    print(f"offset_lsb = {a - 511.5:.3f}")
    print(f"gain = {b:.5f}")
    if mode == "range":
        print(f"code_min = {min(ys)}")
        print(f"code_max = {max(ys)}")
    if mode in ("dc", "range"):
        err = max(abs(y - (a + b * x)) for x, y in zip(xs, ys))
        print(f"code_error_lsb = {err:.3f}")
        print(f"eoc_missed = {sum(found[j]['eocok'] < 0.5 for j in need)}")
        times = [found[j].get("tconv", float("nan")) for j in need]
        print(f"conv_time_ns = {float('nan') if any(t != t for t in times) else max(times):.2f}")


if __name__ == "__main__":
    main()
