#!/usr/bin/env python3
"""Figures of the dout bench (benches/dout.sp)

Reads run.log in $SIGNOFF_DIR (or the file named) and dout_wave.txt beside it, and prints:

    dout_mismatch    conversions (of the four) whose DOUT is not the code of their raw word
                     (benches/codes.py, the design weights), a missing record counting as one
    dout_pd_bits     DOUT bits high in power-down (DOUT must read 0)
    enc_settle_ns    the longest time, over the conversions, from EOC rising to the last crossing of
                     any input of the DOUT register (the adder's settling after the RAW register)
    enc_slack_ns     the shortest time from that last crossing to the CLK rising edge that registers it
                     (the room left to the register's setup time)

It exits non-zero when the log holds no record at all, so a broken run is never a pass.
"""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
import margins  # noqa: E402

NCONV = 4
TPER = 500e-9


def main():
    log = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text = log.read_text()
    found = {}
    for name, j, value in re.findall(r"(?m)^(rawword|doutword)_(\d+) = (\S+)", text):
        found.setdefault(int(j), {})[name] = float(value)
    if not found:
        sys.exit("dout_post: no record in %s" % log)
    c = codes.weights()
    mismatch = 0
    for j in range(1, NCONV + 1):
        rec = found.get(j, {})
        raw, dout = rec.get("rawword"), rec.get("doutword")
        ok = (raw is not None and dout is not None and raw == int(raw) and 0 <= raw <= 4095
              and dout == codes.code(int(raw), c))
        print("code_%d = %s" % (j, codes.code(int(raw), c) if raw is not None and raw == int(raw) else "nan"))
        mismatch += 0 if ok else 1
    print("dout_mismatch = %d" % mismatch)

    m = re.search(r"(?m)^doutpd_word = (\S+)", text)
    pd_bits = bin(int(float(m.group(1)))).count("1") if m else 10
    print("dout_pd_bits = %d" % pd_bits)

    w = margins.load(str(log.parent / "dout_wave.txt"))
    t, clk, eoc = w["time"], w["v(clk)"], w["v(eoc)"]
    vh = max(clk) / 2
    bits = [k for k in w if k.startswith("v(xenc.xu_core.code_")]
    if len(bits) != 10:
        sys.exit("dout_post: dout_wave.txt holds %d of the ten register inputs" % len(bits))
    settle, slack = 0.0, math.inf
    for j in range(1, NCONV + 1):
        tfall = 171e-9 + j * TPER          # CLK falls: the conversion starts
        trise = 521e-9 + j * TPER          # CLK rises (50%): DOUT takes the code
        teoc = margins.first(t, eoc, vh, True, tfall, trise)
        if teoc != teoc:
            settle, slack = math.nan, math.nan
            break
        last = teoc
        for b in bits:
            for rising in (True, False):
                cr = margins.crossings(t, w[b], vh, rising, teoc, trise)
                if len(cr):
                    last = max(last, cr[-1])
        settle = max(settle, last - teoc)
        slack = min(slack, trise - last)
    print("enc_settle_ns = %.3f" % (settle * 1e9))
    print("enc_slack_ns = %.3f" % (slack * 1e9))


if __name__ == "__main__":
    main()
