# recsar review table

The project's own review of the plan. For each finding of the plan's design review (R1-R10, in
"recsar plan: design review") it names the test or run that shows the fix, or says "open" and the part
that will bring it. The cases of the second review are in doc/design_review.rst. A figure here names
the run that made it: bench, corner, commit.

| # | finding (short) | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| R1 | the asynchronous loop did not close: a NOR trips on the common rise, level delays leave stale TIMEOUT/RDY, a timeout stalls the loop | recsar_ready's VALIDB is a split detector (trips only when one output is a threshold above the other); settle and timeout are one-shots cleared within 1 ns by the opposite CLKC edge; the logic accepts VALIDB or TIMEOUT only while armed and re-arms only on RDY, VALIDB high and TIMEOUT low | dc at ss_cold converts vd = 0 to EOC (`dc.eoc_missed`, `dc.conv_time_ns`, row conv_time_ns); the logic bench's never-resolving, late, just-before-timeout and slow-reset comparator cases (tb/run.sh, row logic_failures) | CI run of f2ef362: every dc conversion reached EOC at tt and ss_cold (vd = 0 in 171.6 ns at ss_cold; whether a timeout fired there was not recorded); **at ff_hot 2 of 17 stalled (open, signoff/pending)**; the timeout path is shown only by the logic bench |
| R2 | SNDR budget from the wrong noise floor | last raw step 0.49 LSB; comparator sized to 0.36 mV rms at ff_hot | comp bench at every corner (rows comp_noise_mv, comp_tdec_ns); the model's SNDR row | comparator part shown; SNDR open until the model (issue 3) |
| R3 | weight errors break code error and SNDR; a fixed LSB-node parasitic moves the bridge scale with the MIM corner | every capacitor of one 1.3 x 1.3 um unit; the LSB-node parasitic (0.5 unit nominal) inside the design weights (rtl/recsar_pkg.sv); tests/check_weights.py holds the netlist to the package | benches/blocks/dac_tb.sp prints each weight's step on the schematic (tt: within 0.012 LSB of design after gain); the extracted-DAC weight bench of signoff/dac.toml | open: extracted weights come with the layout (issue 2 of the plan's numbering: corners and layout) |
| R4 | range against the drawn array: eta about 0.94 clips | top-plate parasitic kept small, and sixteen input units (second review, case 3) make the sampled range about 1.03 VREF | dc prints the fitted gain at every corner; the range bench converts vd = -VREF .. +VREF (row range_code_error_lsb) | range at every corner (CI run of f2ef362): code error 1.29 / 0.86 / 0.53 LSB, no clipping at +-VREF; extracted eta with the layout |
| R5 | the LSB node had no DC path | both LSB nodes tied to VCM while SAMP or PD is high (not to TOP: second review, case 1) | the dc, offset and wake decks have no rshunt and their operating points converge (no transient fallback noted by signoff); offset bench under 30 draws (row offset_lsb) | LSB-node DC path shown; offset: 29 of 30 draws within -4.75..+1.5 LSB, **draw 22 at 82.25 LSB from a wrong first decision in its first conversion (open, signoff/pending)** |
| R6 | DOUT registered at EOC races the adder | encoder from RAW registered at EOC, DOUT at the CLK edge ending the window | dc comparing DOUT with the code from RAW at every conversion and corner | open: the encoder (issue 3); signoff/pending |
| R7 | release on a CLK edge could strand the loop | PD synchronised by an always-on flop (EN) set by CLK rising; CLK high resets the loop every period | wake at every corner (release on the edge and 300 ns before: rows wake_error_lsb, wake300_error_lsb); the logic bench releases PD at 48 CLK phases and raises it at 30 points mid-conversion | 0 LSB at every corner, both releases (CI run of f2ef362); logic bench 0 failures |
| R8 | VDDSW floated in power-down; crossings not isolated | recsar_pgate pulls VDDSW to VSSA; the DAC gates every driver with PD on VREFI; bootsw gates SAMP with PD on VDDAI; EOC and RAW leave through lpflow_inputiso0p on VDDAI | wake's ipd_ua at ff_hot, averaged after a conversion that left EOC, RAW and CTL bits high (row pd_current_ua) | 0.39 uA at ff_hot (CI run of f2ef362) |
| R9 | CI could not hold the bench budgets | benches convert as many inputs as they need in one run (most of a run is netlist expansion); offset uses four inputs and no warm-up | .ci/run prints signoff's wall time; README records the cost of one conversion and the measured core-minutes | measured: over the plan's budget, see README "Simulation cost" and the proposal below |
| R10 | conversion time forgot long timeouts and two ties | timeout 15.0 / 16.8 / 15.4 ns at tt / ss_cold / ff_hot (benches/blocks/delay_tb.sp) | dc's conv_time_ns at ss_cold includes vd = 0 | 171.6 ns at ss_cold, vd = 0 included (CI run of f2ef362) |

## Port changes against the plan's table

- **recsar_ready**: `OUTP OUTN CLKC VALIDB RDY VDDSW VSSA`, no TIMEOUT. The settle one-shot starts from
  CLKC falling, which follows both a decision and a timeout (second review, case 2), so RDY needs no
  TIMEOUT input.
- **recsar_dac**: `... SAMP PD VINP VINN VREFI VSSA`. The sixteen input units of each side sample that
  side's input on their bottom plates (second review, case 3).
- **recsar** (top): `VINP VINN CLK PD EOC RAW11..RAW0 VDDA VREF VSSA`. DOUT comes with the encoder.

## Proposal: simulation cost (R9)

Measured in this issue (README, "Simulation cost"): a converter run spends about 90 s expanding the
netlist (each kit transistor is a subcircuit carrying its binned models), and one conversion then costs
about 2 CPU minutes at tt with the time-step control the flops need (trtol = 1). The dc bench therefore
takes about 36 minutes on one core, not the 15 the plan allows, and a whole `signoff run` about 550
core-minutes: CI's run took 83 minutes on 8 cores, and far more than 120 minutes on 2 cores.
Nothing simulated was shrunk, and every row stays on transistors. Proposed for the next issue:

1. Halve the logic's transistor count, which is about 70% of the circuit: the 47 flops (pointer, decision,
   N-side and copy flops) could become a pointer of latches and one flop a decision, checked by the same
   Verilator bench and the dc bench at every corner.
2. Take the idle part of each period at a coarser step: a conversion ends about 125 ns after the
   sampling edge at tt, and the 200 ns after it change nothing (a breakpoint-driven step limit, checked
   against the present decks' codes and times).
3. Measure again and reset the plan's simulation budget from the figures; until the cost is near 250
   core-minutes, a 2-core CI machine cannot run the whole sign-off in 120 minutes.
