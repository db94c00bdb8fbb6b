Second review of the plan: cases and their state
================================================

Three cases came from a second reading of the plan (architecture plan and specification); nothing had
been simulated for them. Each is restated here in the project's words, with what the design does about
it and the run that shows it. Figures name their run.

1. LSB nodes of the bridge-split DAC leave the supplies near full scale
-----------------------------------------------------------------------

*Held for the plan.* With each LSB sub-array's top node reset to its own top plate during sampling, an
input near -0.92 VREF samples about 0.06 V on both; the LSB-side steps then pull the node below VSSA
(and the other side's above VREFI), the "off" reset switch conducts and about 1 LSB of charge is lost.
The dc inputs stop at 0.9375 VREF where the steps happen to go the other way, so no row showed it.

*Fixed in recsar_dac.* Both LSB nodes are tied to VCM (about VREFI/2, a two-PMOS divider with a MOS
capacitor inside the cell) while SAMP or PD is high. A node then starts every conversion at mid-rail, and
the LSB-side half-weights (48 of its about 104 units in all) move it from there; even if all five moved
it the same way it would stay 0.06 V inside the rails, and the range bench measures how far it goes.
Rows of the project's configuration: ``lsb_node_low_v`` (range.lsbnode_min_v >= 0 V) and
``lsb_node_high_v`` (range.lsbnode_max_v <= 1.5 V), every corner, from benches/range.sp, whose inputs
include -0.9225 VREF.

*State: still open, and listed.* In CI's run of commit f2ef362 the nodes stayed between 0.07 and 1.42 V at
tt and ff_hot, but reached 1.506 V at ss_cold, 6 mV above VREF: no junction or switch conducts at that
level, yet the row misses and stands on signoff/pending until the swing about VCM is analysed.

2. CLKC low clears the settle delay that must run while the comparator resets
-----------------------------------------------------------------------------

*Held for the plan.* The plan let CLKC low clear the settle one-shot and the timeout, while the budget
had the comparator reset during the settle time: either the loop stalls, or CLKC stays high through the
settle time and the timeout can fire after a good decision, and nothing made the logic wait for the
comparator's outputs to return low before re-arming.

*Fixed by the loop protocol.* The logic drops CLKC once the decision is latched; recsar_ready starts the
settle one-shot from CLKC falling and clears RDY within 1 ns of CLKC rising; recsar_delay starts the
timeout from CLKC rising and clears it within 1 ns of CLKC falling; the logic re-arms only when RDY is
high, VALIDB is high and TIMEOUT is low. recsar_ready therefore has no TIMEOUT port (doc/review.md,
port changes). Shown by: the logic bench's late, slow-reset and never-resolving comparator cases
(tb/run.sh, ``logic_failures``: 0), and the dc bench reaching EOC at every corner (``dc_eoc_missed``).

*State: still open, and listed.* In CI's run of commit f2ef362 every dc conversion reached EOC at tt and
ss_cold, but 2 of 17 stalled at ff_hot; whether the cause lies in this handshake is not known yet
(doc/failures.md).

3. The last few percent of the input range saturate
---------------------------------------------------

*Held for the plan.* The sampled input sees the whole top-plate capacitance Ct, parasitics included, but
the DAC can take back only sum(w)/Ct of VREF (the range, eta about 0.97): every vd from eta VREF to
VREF gave code 1023, and an offset made one end worse. The dc inputs stop at 0.9375 VREF and the model's
sine at 0.944 VREF, so no row showed it.

*Fixed in recsar_dac.* Sixteen units of the largest weight (eight of its A half, eight of its B half, on
each side) have their bottom plates on that side's input while SAMP is high and return to their reset
level 1.5 ns after the sampling edge. They hold no charge at the sampling instant, so their return scales
the sampled difference by (Ct - 16)/Ct while every switched weight stays whole: the range grows from about
0.97 VREF to about 1.03 VREF, enough for +-VREF plus an offset of tens of LSB. The price is about 0.3 dB
of signal at the comparator. Row of the project's configuration: ``range_code_error_lsb`` (code error
over seven inputs from -VREF to +VREF, every corner, benches/range.sp).

*State: fixed.* CI's run of commit f2ef362: 1.29, 0.86 and 0.53 LSB at tt, ss_cold and ff_hot, with
codes 20..999, 23..999 and 15..1004 from -VREF to +VREF (no clipping).
