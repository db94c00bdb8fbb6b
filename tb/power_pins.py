#!/usr/bin/env python3
"""power_pins: gives every kit cell of a Yosys gate-level Verilog netlist its supply pins, for the
power-aware reset test (tb/tb_xreset.sv, on the kit's cell models with USE_POWER_PINS).

    python3 tb/power_pins.py IN.v OUT.v

VPWR/VPB: the bench's vddai in the always-on modules (*_aon), its vddsw in the gated ones (*_loop,
*_core), reached by hierarchical name; VGND/VNB: 0. A kit cell whose supply is not 1 drives X, and a
flop loses its state, as the gated domain does in power-down. Standard library only.
"""
import re
import sys

DOMAIN = [(re.compile(r"_aon$"), "tb_xreset.vddai"),
          (re.compile(r"_(loop|core)$"), "tb_xreset.vddsw")]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: power_pins.py IN.v OUT.v")
    out = []
    module = None
    n = 0
    for line in open(sys.argv[1]):
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            module = m.group(1)
        out.append(line)
        if re.match(r"\s*sky130_fd_sc_hd__\w+\s+\S+\s*\($", line):
            supply = [net for pat, net in DOMAIN if pat.search(module or "")]
            if len(supply) != 1:
                sys.exit("power_pins.py: kit cell in module %s of no known domain" % module)
            out.append("    .VPWR(%s), .VGND(1'b0), .VPB(%s), .VNB(1'b0),\n" % (supply[0], supply[0]))
            n += 1
    if n == 0:
        sys.exit("power_pins.py: no kit cell found in %s" % sys.argv[1])
    with open(sys.argv[2], "w") as f:
        f.writelines(out)


if __name__ == "__main__":
    main()
