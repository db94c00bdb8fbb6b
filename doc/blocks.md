# How the blocks work

What each leaf cell in cells/ does and how it is timed. The reasons for each size stay beside the
device in the cell's file; this page holds the rest.

## recsar (cells/recsar.spice): top level

Ports: VINP VINN CLK PD EOC RAW11..RAW0 VDDA VREF VSSA. VDDA and VREF arrive through 100 Ohm on the
bench; the ports are the on-die nodes (VDDAI and VREFI of the plan), each with its decap in this file.
Benches `.include` the top level and the logic's gate-level netlist; signoff lists only the leaves.
DOUT and its encoder come with the encoder: until then the benches compute the code from RAW with the
design weights (benches/codes.py).

## recsar_comp: double-tail dynamic comparator

CLKC high is evaluate, CLKC low reset (DP/DN precharged, latch nodes LP = LN = 0, no static current).
The first stage integrates the input difference on DP/DN; the second is a PMOS-tailed latch released
as DP/DN fall. OUTP goes high when INP > INN. Each latch node drives only its own inverter pair,
identical on both sides, so the latch sees equal loads whatever the logic and the ready detector hang
on OUTP and OUTN.

## recsar_ready: decision flag and settle one-shot (on VDDSW)

VALIDB (active low) falls only once OUTP and OUTN have split, one a threshold above the other, never
on their common rise or a metastable plateau, and is back high within 1 ns of CLKC falling. RDY rises
a settle time after CLKC falls (X discharged through R0 into C0 while CLKC is low, detected by a
low-threshold inverter, as in recsar_delay) and falls within 1 ns of CLKC rising (RDY = CLKCB AND Y).
X is recharged while CLKC is high, which after a fast decision lasts only about a nanosecond, so the
precharge device is sized to recharge X within that. No static path when powered.

## recsar_delay: timeout one-shot (on VDDSW)

TIMEOUT rises 9-12 ns after CLKC rises if CLKC is still high, and falls within 1 ns of CLKC falling
(TIMEOUT = CLKC AND Y, so the clear does not wait for X). X is precharged to VDDSW while CLKC is low;
CLKC high discharges X through R0 (res_high_po) into C0 (an nfet gate capacitor), and a detector
inverter with a weak PMOS trips low on X. The corners pull against each other: with a gate capacitor
and R0's positive temperature coefficient X falls sooner at ss_cold than at ff_hot, while the
weak-PMOS detector trips later at ss_cold. No static path: R0 carries current only while X
discharges. The timeout is shorter than the architecture plan's 12-18 ns: see the plan notes of
doc/design_review.rst.
