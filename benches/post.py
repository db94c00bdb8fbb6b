#!/usr/bin/env python3
"""Figures of the converter benches

Reads run.log in $SIGNOFF_DIR (or the file named), turns each conversion's raw word into its code with
the design weights (benches/codes.py), fits the least-squares line of code against input and prints:

    dc:     code_k for the sixteen inputs, offset_lsb, gain, code_error_lsb, conv_time_ns (largest over
            conversions 1..17, vd = 0 included), eoc_missed (conversions 1..22); the ends of the range:
            range_err_lsb (vd = -VREF, +VREF against the line, capped at 0 and 1023), overrange_err_lsb
            (vd = -+1.13 VREF against exactly 0 and 1023), recovery_lsb (vd = 0 after the overrange
            against vd = 0 before it); and the loop's handshake margins from dc_wave.txt beside the log
            (benches/margins.py)
    offset: conversions 1..3 take +x, -x, +x: offset_lsb from the second and third (the line's code at
            vd = 0 minus 511.5), offset_first_lsb = |first - third|
    pdmid:  pdmid_error_lsb, the first conversion after a power-down raised mid-conversion (5) against
            the last one before it (2)
    ramp:   ramp_error_lsb, the conversion ending 2 us after the supplies began to ramp (3) against the
            next (4)
    wake:   wake_error_lsb (conversion 9 against the settled conversion 17), wake300_error_lsb
            (conversion 23 against 17), wake_op_error_lsb (conversion 1, the first after the operating
            point in power-down, against 17); nan where the judged conversion never reached EOC
It exits non-zero when a conversion's record is missing, so a broken run is never a pass.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
import margins  # noqa: E402


def records(text):
    found = {}
    for name, j, value in re.findall(r"(?m)^(rawword|vdlsb|tconv|eocok)_(\d+) = (\S+)", text):
        try:
            x = float(value)
        except ValueError:
            sys.exit(f"post: {name}_{j} = {value} is not a number")
        if name == "rawword" and not (x == int(x) and 0 <= x <= 4095):
            sys.exit(f"post: rawword_{j} = {value} is not a twelve-bit word")
        found.setdefault(int(j), {})[name] = x
    return found


def wake(found, log):
    op, first, settled, stretch = 1, 9, 17, 23
    if missing := [j for j in (op, first, settled, stretch) if {"rawword", "eocok"} - set(found.get(j, {}))]:
        sys.exit(f"post: no record of conversion(s) {missing} in {log}")
    c = codes.weights()
    code = {j: codes.code(int(found[j]["rawword"]), c) for j in (op, first, settled, stretch)}
    for j in (op, first, settled, stretch):
        print(f"code_{j} = {code[j]}")
    if found[settled]["eocok"] < 0.5:
        sys.exit(f"post: the settled conversion ({settled}) never reached EOC")
    for name, j in (("wake_error_lsb", first), ("wake300_error_lsb", stretch), ("wake_op_error_lsb", op)):
        print(f"{name} = {abs(code[j] - code[settled]) if found[j]['eocok'] > 0.5 else float('nan')}")


def clip(x):
    return min(1023.0, max(0.0, x))


def dc(found, log):
    c = codes.weights()
    code = {j: codes.code(int(found[j]["rawword"]), c) for j in range(1, 23)}
    xs = [found[j]["vdlsb"] for j in range(1, 17)]
    ys = [code[j] for j in range(1, 17)]
    for j in range(1, 17):
        print(f"code_{j - 1} = {code[j]}")
    for j, name in ((17, "code_zero"), (18, "code_m_vref"), (19, "code_p_vref"), (20, "code_m_over"),
                    (21, "code_p_over"), (22, "code_zero_after")):
        print(f"{name} = {code[j]}")
    a, b = codes.fit(xs, ys)
    print(f"offset_lsb = {a - 511.5:.3f}")
    print(f"gain = {b:.5f}")
    print(f"code_error_lsb = {max(abs(y - (a + b * x)) for x, y in zip(xs, ys)):.3f}")
    print(f"range_err_lsb = {max(abs(code[j] - clip(a + b * found[j]['vdlsb'])) for j in (18, 19)):.3f}")
    print(f"overrange_err_lsb = {max(abs(code[20] - 0), abs(code[21] - 1023))}")
    print(f"recovery_lsb = {abs(code[22] - code[17])}")
    print(f"eoc_missed = {sum(found[j]['eocok'] < 0.5 for j in range(1, 23))}")
    times = [found[j].get("tconv", float("nan")) for j in range(1, 18)]
    print(f"conv_time_ns = {float('nan') if any(t != t for t in times) else max(times):.2f}")
    wave = log.parent / "dc_wave.txt"
    if not wave.exists():
        sys.exit(f"post: no {wave}")
    w = margins.load(wave)
    vdd = float(w["v(clk)"].max())
    windows = [(171e-9 + 500e-9 * j, 516e-9 + 500e-9 * j) for j in range(1, 23)]
    for name, value in margins.margins(w, windows, vdd).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def offset(found):
    c = codes.weights()
    code = {j: codes.code(int(found[j]["rawword"]), c) for j in (1, 2, 3)}
    for j in (1, 2, 3):
        print(f"code_{j} = {code[j]}")
    x2, x3 = found[2]["vdlsb"], found[3]["vdlsb"]
    if not (x3 > 0 > x2 and abs(x3 + x2) < 1e-6 and found[1]["vdlsb"] == x3):
        sys.exit(f"post: offset inputs are not +x, -x, +x: {found[1]['vdlsb']}, {x2}, {x3}")
    a = code[2] + (code[3] - code[2]) * (0 - x2) / (x3 - x2)
    print(f"offset_lsb = {a - 511.5:.3f}")
    print(f"offset_first_lsb = {abs(code[1] - code[3])}")


def pair(found, log, name, judged, ref):
    """|code(judged) - code(ref)|; nan if the judged conversion never reached EOC."""
    if missing := [j for j in (judged, ref) if {"rawword", "eocok"} - set(found.get(j, {}))]:
        sys.exit(f"post: no record of conversion(s) {missing} in {log}")
    if found[ref]["eocok"] < 0.5:
        sys.exit(f"post: the reference conversion ({ref}) never reached EOC")
    c = codes.weights()
    code = {j: codes.code(int(found[j]["rawword"]), c) for j in (judged, ref)}
    for j in (judged, ref):
        print(f"code_{j} = {code[j]}")
    print(f"{name} = {abs(code[judged] - code[ref]) if found[judged]['eocok'] > 0.5 else float('nan')}")


def main():
    mode = sys.argv[1]
    log = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    found = records(log.read_text(errors="replace"))
    if mode == "wake":
        return wake(found, log)
    if mode == "pdmid":
        return pair(found, log, "pdmid_error_lsb", 5, 2)
    if mode == "ramp":
        return pair(found, log, "ramp_error_lsb", 3, 4)
    need = {"dc": range(1, 23), "offset": range(1, 4)}[mode]
    missing = [j for j in need if {"rawword", "vdlsb", "eocok"} - set(found.get(j, {}))]
    if missing:
        sys.exit(f"post: no record of conversion(s) {missing} in {log}")
    if mode == "dc":
        return dc(found, log)
    return offset(found)


if __name__ == "__main__":
    main()
