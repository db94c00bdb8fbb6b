recsar review table
===================

One table for every review case of the converter: the plan's design review (R1-R10, "recsar plan:
design review"), the review of the first converter (C1-C11, same document, section "Review of the first cut (second
round)"), the second
reading of the plan (S1-S3), the review of the lean SAR loop before it was built (L1-L6), and the
findings of the review of the lean loop's first converter runs (F1-F16), the cases found while the
encoder, the model and the flow were built (G1-G4), and the review of the specification-complete
converter (D1-D13, "recsar plan: design review", section "Review of the specification-complete converter
(third round)"). For each: the failing case, its severity
(high: a binding row or the loop can fail; medium: a figure or a check is wrong or missing; low:
form), the fix or the reason for none, the test or run that covers it, and its state. A figure names
the run that made it; "dev run" is ``signoff sim signoff/recsar.toml BENCH --corner X`` on the commit
named. Rows, benches and pending items are those of signoff/recsar.toml, signoff/blocks.toml and
signoff/pending.

Plan notes
----------

Where the design departs from a number of the architecture plan, the plan changes by a note here, never
by easing a limit of the specification:

- **Timeout 9-12 ns, not 12-18 ns** (recsar_delay, R10). With the comparator held off, every decision
  costs the timeout, the handshake (about 4.8 ns at ss_cold), the settle (about 7.8 ns) and the re-arm
  (about 2 ns); twelve of them must end 30 ns before the next sampling phase at ss_cold (row
  ``timeout_left_ns``), which 12 ns leaves no room for. The timeout only has to outlast the comparator's
  slowest good decision: 3.3 ns at 1.5 mV (0.5 LSB) at ss_cold, with room for a residue a hundred times
  smaller (about 1.4 ns more at a regeneration time constant near 0.3 ns). A decision that times out
  is taken as 0, and the redundancy absorbs it when its residue is that small.
- **Settle counted from CLKC falling** (recsar_ready). The plan's 8 ns at ss_cold counts from the CTL
  edge; the loop drives CTL at the take, before it lowers CLKC, and the settle one-shot starts at CLKC
  falling, so the block's own row counts from there (at least 6.5 ns at ss_cold).
- **recsar_ready has no TIMEOUT port** (S2) and **recsar_dac has VINP and VINN ports** (S3).
- **The macro is two instances** (cells/recsar.spice): the converter core ``recsar_core`` and the
  encoder ``recsar_enc``. The long converter decks simulate the core and compute the code from RAW with
  the design weights; the dout deck adds the encoder as the macro joins it (C10).
- **A second isolation flop** (recsar_ctrl): EOC and RAW stay isolated until the CLK falling edge after
  the synchroniser's EN rose, not only until EN (G1).
- **The control gives the encoder SLEEP and AWAKE** (D10): the isolation flop's output and its inverse;
  the encoder has no PD input. The always-on flops are clocked by CLK OR PD, held high in sleep.
- **In power-down the input units sit on VIN** (recsar_dac, SAMPD = SAMP OR PD), not at their reset
  levels, and VCM rests at VSSA with its divider opened by XVCS (D2).
- **XVCS is a low-Vt pfet, three fingers of w 3 / l 0.35** (recsar_dac): the regular w 1 / l 0.5 device
  left VCM 5.8% off at start-up (vcm bench, 1% bound), one lvt finger of w 2 1.28% at ss_cold.

Table
-----

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 20 15

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - state
   * - R1
     - The asynchronous loop did not close: a NOR flags ready on the outputs' common rise; level
       delays leave a stale TIMEOUT; a timeout without VALID gives no RDY (ss_cold, vd = 0).
     - high
     - VALIDB is a split detector (trips only when one output is a threshold above the other);
       settle and timeout are one-shots cleared within 1 ns by the opposite CLKC edge; the logic
       accepts VALIDB or TIMEOUT only while armed and re-arms on RDY, VALIDB high and TIMEOUT low.
     - dc at every corner (``dc_eoc_missed``); timeout deck (``timeout_eoc``, ``timeout_word``);
       logic bench's late, slow-reset and never-resolving comparators (``logic_failures``).
     - see F2, F4.
   * - R2
     - SNDR budget from the wrong noise floor (last step 0.65 LSB, no mismatch term).
     - high
     - last raw step 0.49 LSB; comparator below 0.45 mV rms at ff_hot.
     - comp bench at every corner (``comp_noise_mv``); the model's SNDR row.
     - met: comparator 0.278 / 0.214 / 0.362 mV; SNDR 59.18 dB worst of 90 model runs (ff_hot draw 7),
       SFDR 72.15 dB worst (ss_cold draw 28) (clean-clone CI run of 55b795e).
   * - R3
     - Weight errors break code error and SNDR; a fixed LSB-node parasitic moves the bridge scale.
     - high
     - every capacitor of one unit; the LSB node's parasitic inside the design weights; drawn in
       common centroid (layout/dac.tcl).
     - signoff/dac.toml: weight error on the extracted DAC at every corner.
     - met: 0.074 LSB worst (``signoff run signoff/dac.toml``, commit 9043ed9).
   * - R4
     - Range against the drawn array: eta about 0.94 clips the top codes.
     - high
     - sixteen input units scale the sampled input (S3); top-plate parasitic kept small.
     - dc's range rows at every corner (``range_err_lsb``, ``overrange_err_lsb``).
     - met in the clean-clone CI run of f3d93b5: 0.174 LSB worst, overrange exact. The extracted
       top-plate parasitic is 4.8% of the top plate against the plan's 3%: the range rows carry its
       effect; no separate row. Last figures: the README's results.
   * - R5
     - The LSB sub-array's top node had no DC path.
     - high
     - both LSB nodes tied to VCM while SAMP or PD is high (S1).
     - every converter deck's operating point (no rshunt); offset in 30 draws.
     - met (operating points converge; offset rows).
   * - R6
     - DOUT registered at EOC races the adder.
     - high
     - encoder from RAW registered at EOC, DOUT at the CLK edge ending the window.
     - a short transistor deck comparing DOUT with the code from RAW; the flow's timing.
     - met: ``dout_mismatch`` 0 at ss_cold and ff_hot (clean-clone CI run of 55b795e); the adder
       settles 6.06 ns after EOC at ss_cold on transistors (same run), and the flow's
       slow view leaves it 15.23 ns of slack in the 30 ns window.
   * - R7
     - A release on a CLK edge could strand the loop.
     - high
     - PD synchronised by an always-on flop; CLK high resets the loop each period.
     - wake at every corner; logic bench (48 release phases, 30 mid-conversion PD raises).
     - met (CI run of f3d93b5: wake 0 LSB at every corner).
   * - R8
     - VDDSW floated in power-down; crossings not isolated.
     - high
     - pull-down on VDDSW; every crossing isolated in its receiver.
     - wake's ``pd_current_ua`` at ff_hot after a conversion that left outputs high.
     - met: 3.23 uA, 2.5-2.7 of it the VCM divider (CI run of f3d93b5).
   * - R9
     - CI could not carry the bench budgets.
     - high
     - see C5 and F6.
     - .ci/run prints the sign-off's wall time and CPU minutes.
     - see F6.
   * - R10
     - The conversion-time sum forgot long timeouts and two ties.
     - high
     - budget 20 ns a decision; timeout shortened (plan note above).
     - dc's ``conv_time_ns`` at ss_cold (vd = 0 included); ``timeout_left_ns``.
     - conversion time met (217.8 ns, CI run of f3d93b5); see F4.
   * - S1
     - LSB nodes of the bridge-split DAC leave the rails near full scale (input near -0.92 VREF).
     - high
     - LSB nodes reset to VCM (about VREFI/2) while SAMP or PD is high.
     - dc's ``lsb_node_low_v`` and ``lsb_node_high_v`` over the conversions inside the range.
     - met: 0.042..1.414 V (CI run of f3d93b5).
   * - S2
     - CLKC low cleared the settle one-shot that must run while the comparator resets.
     - high
     - settle starts at CLKC falling; the logic re-arms only on RDY, VALIDB high, TIMEOUT low.
     - logic bench; dc margins (``margin_rearm_ns``).
     - met (margins in the CI run of f3d93b5).
   * - S3
     - The last few percent of the input range saturate.
     - high
     - sixteen input units per side on the input during SAMP; they leave it 3.9 / 5.4 / 3.0 ns after
       SAMP falls and are back at reset (within 1 mV) 10.6 / 13.8 / 9.0 ns after CLK falls, before the
       first decision at 20 ns (tt / ss_cold / ff_hot; Design failures, recsar_bootsw, commit c733e75).
     - dc's range rows.
     - met (see R4).
   * - C1
     - The loop closed by luck: 2 of 17 dc conversions stalled at ff_hot; offset draw 22 took a wrong
       first decision.
     - high
     - causes in Design failures (unequal comparator loads, C11; the offset deck's start); the lean
       loop with every handshake measured.
     - dc margins as rows at every corner (``margin_*``); no missed EOC.
     - met in the CI run of f3d93b5 (smallest margin 0.166 ns, m_set at ff_hot).
   * - C2
     - A smaller largest step cannot show a race.
     - high
     - the numerical check (reltol / 10, CLK shifted by picoseconds).
     - Simulation settings and cost.
     - see F3.
   * - C3
     - With the extracted DAC, vd = 0 no longer ties: no run takes the timeout path.
     - high
     - a deck with the comparator's inputs tied.
     - timeout deck at every corner.
     - see F4.
   * - C4
     - The logic ran without junction or wiring capacitance.
     - medium
     - kit cells from their extracted layout; estimated wire loads per net.
     - the configuration; dc margins.
     - done (signoff/recsar.toml; logic/gates2spice.py).
   * - C5
     - CI cannot carry the specification at the first converter's cost.
     - high
     - lean loop; integration settings chosen by the numerical check.
     - .ci/run's CPU minutes.
     - see F6.
   * - C6
     - The top of the range clipped at +VREF.
     - high
     - see S3; ±VREF and ±1.13 VREF judged in dc.
     - ``range_err_lsb``, ``overrange_err_lsb``, ``recovery_lsb``.
     - met (CI run of f3d93b5).
   * - C7
     - The first conversion after release was judged only without mismatch.
     - high
     - offset draws start in power-down, +x, -x, +x.
     - ``offset_first_lsb`` in 30 draws.
     - met: 0 LSB in every draw, offsets -1.0 ... +3.0 LSB (CI run of f3d93b5).
   * - C8
     - The wake bench released PD on a CLK rising edge.
     - medium
     - release 5 ns after the edge.
     - wake at every corner.
     - met (CI run of f3d93b5).
   * - C9
     - Model agreement needed a second dc run at each corner.
     - medium
     - the figure is taken in the dc bench (locked).
     - ``model_agreement_lsb``.
     - met: 1 / 0 / 1 LSB (clean-clone CI run of 55b795e).
   * - C10
     - An encoder kept out of the transistor decks leaves R6 untested.
     - high
     - one short deck with the encoder at ss_cold and ff_hot.
     - a DOUT-against-RAW row.
     - met: see R6; the macro's top level joins the encoder as the dout deck does
       (tests/check_tied.py).
   * - C11
     - The comparator's outputs carried unequal loads (25 fF against 1 fF): decided N at +12 mV at
       ff_hot.
     - high
     - identical inverter pairs on both latch nodes; the logic's data from a buffer.
     - comp bench with the converter's loads (``comp_offset_mv``).
     - met: 0.008 mV at every corner.
   * - L1
     - Lean loop: a take gate stays open after its decision latch set, so a late opposite verdict in
       the same CLKC pulse could set CN beside CP.
     - high
     - TKP and TKN are gated by not-NEWD: the first set latch closes both.
     - logic bench; dc's ``ctl_both_v``.
     - met: 15 mV (CI run of f3d93b5).
   * - L2
     - Lean loop: the next decision's E latch could open while a take is still in flight.
     - high
     - E latches frozen by CLKC or its delayed copy (FREEZE).
     - dc's ``margin_freeze_ns`` and ``margin_hold_ns``.
     - met (CI run of f3d93b5).
   * - L3
     - Lean loop: a P verdict and the timeout can arrive together.
     - medium
     - PSEEN and TSEEN exclude each other, P wins a tie. No cross-inhibit per weight was added: the
       take gates (L1) already allow one latch a decision.
     - logic bench's just-before-timeout comparator; ``ctl_both_v``.
     - partly adopted, as said.
   * - L4
     - Lean loop: a fast decision could re-arm CLKC before the settle one-shot restarted.
     - high
     - the CLKC latch is reset by NEWD only once RDY has fallen.
     - dc's ``margin_rearm_ns``; the ready block bench.
     - met (CI run of f3d93b5). The one-shot's own recharge was short after a fast decision: F14.
   * - L5
     - Lean loop: the first take could come before every latch left reset, or before the switches
       opened.
     - high
     - the CLKC latch leaves reset one delay buffer after the buffered loop reset.
     - ``margin_reset_ns``, ``margin_sampling_ns``.
     - met (CI run of f3d93b5).
   * - L6
     - Lean loop: the loop reset and CLKC each drive tens of gates from one cell.
     - medium
     - buf_4 on the loop reset and on CLKC; the margins named above as rows.
     - dc margins.
     - met. The review's text itself was not kept in the project: L1-L6 are its findings as the design
       carries them, read from rtl/recsar_ctrl.sv; one suggestion (a power-up bench of the loop) is
       covered by the ramp bench.
   * - F1
     - = C11.
     - high
     - see C11.
     - see C11.
     - met.
   * - F2
     - The loop closed by luck (= C1); each handshake margin a row.
     - high
     - see C1.
     - margins in dc at every corner.
     - met in the CI run of f3d93b5.
   * - F3
     - = C2: the numerical check, once at every corner.
     - high
     - reltol / 10 and CLK shifted by 3 ps on a short deck, raw words and margins compared.
     - Simulation settings and cost.
     - done: a four-conversion cut of the dc deck at every corner gave the same raw words with
       reltol / 10 and with CLK 3 ps later; margins moved up to 19 ps with reltol / 10 (the smallest,
       m_set, 8 ps) and 5 ps with the clock shift (Simulation settings and cost, Numerical check).
   * - F4
     - = C3: the timeout path on transistors.
     - high
     - timeout deck; timeout 23 um resistor (plan note).
     - ``timeout_eoc``, ``timeout_word``, ``timeout_left_ns``.
     - EOC and word met in the CI run of f0a790e; ``timeout_left_ns`` 19.8 ns at ss_cold there
       (limit 30); mended (timeout resistor 27 -> 23 um): 109.3 / 37.5 / 118.0 ns at tt / ss_cold /
       ff_hot in the clean-clone CI run of f3d93b5.
   * - F5
     - = C4.
     - medium
     - see C4.
     - see C4.
     - done.
   * - F6
     - Simulation cost: one conversion at most 0.75 CPU-minute; the sign-off at most 180
       core-minutes and 30 minutes on 8 cores.
     - high
     - lean loop (93 cells, about 700 transistors); integration settings (Simulation settings and cost).
     - .ci/run's CPU minutes.
     - not met: 1.9-2.4 CPU-minutes a conversion (four-conversion cut of the dc deck, commit
       f97cabd) with a bench-only step pacer that holds the step near 0.1 ns only while the loop
       decides, 19-24% below the old setting; the sign-off took 419.0 CPU-minutes and 3771 s on 8
       cores in the clean-clone CI run of f3d93b5, dc at ss_cold alone about 50 minutes; with the model,
       the dout deck and the flow 460.3 CPU-minutes and 4598 s (clean-clone CI run of 55b795e). Three
       recorded attempts and the analysis in Simulation settings and cost (Attempts at the cost target); on
       signoff/pending (``simulation_cost``). Later, with the comparator and the switches drawn, the
       macro measured whole and the benches at trtol = 3 (Simulation settings and cost, Numerical check
       of trtol = 3): about 1.2-1.5 CPU-minutes a conversion, the sign-off 532.3 CPU-minutes and 4940 s
       (clean-clone CI run of 5cd1961) and 493.8 CPU-minutes and 4481 s (that of 857d9d4) against the
       plan's later bound of 80 minutes on 8 cores: the bound met in the second run by 5 minutes, the
       conversion's target not.
   * - F7
     - = C6.
     - high
     - see C6.
     - see C6.
     - met.
   * - F8
     - = C7.
     - high
     - see C7.
     - see C7.
     - see C7.
   * - F9
     - The kit-cell list differed from the logic's cells.
     - low
     - [library] equal to logic/kit_cells.txt, held by [[rebuilt]].
     - signoff's rebuilt check.
     - done.
   * - F10
     - Own diff targets for generated netlists.
     - low
     - signoff's [[rebuilt]]; only the build steps stay.
     - signoff's rebuilt check.
     - done.
   * - F11
     - Measurement code without tests.
     - medium
     - tests/ with known answers.
     - ``make unit-test``.
     - done (tests/run_tests.py).
   * - F12
     - Project files named their provenance.
     - low
     - rewritten in the project's terms.
     - reading.
     - done where found by grep for "issue", "review" and "session" in sources.
   * - F13
     - Two review documents.
     - low
     - this one table.
     - -
     - done.
   * - F14
     - Block benches were hand decks with copies per corner, without rows or faults.
     - medium
     - signoff/blocks.toml: one deck a bench, run at the corners, with rows and a planted fault.
     - the block rows.
     - done: seven block benches (bootsw, bootsw_hd3, delay, ready, pgate, vcm, comp_mm) with their
       rows at their corners and a planted timeout-resistor slip. The ready bench shows the settle
       one-shot's recharge after a fast decision (mended, Design failures); the bootsw_hd3 bench
       found the DAC's mid-rail gates below threshold at ss_cold (mended with low-Vt devices).
   * - F15
     - Stability of feedback amplifiers and start-up of self-biased blocks not shown.
     - medium
     - no feedback amplifier; the DAC's VCM divider is the one self-biased node.
     - the vcm block bench.
     - met after the divider became two poly resistors with MiM decaps split between the rails:
       0.634 / 0.292 / 0.571% at tt / ss_cold / ff_hot on the extracted core (commit 30dd00b).
   * - F16
     - Source files opened with long summaries.
     - low
     - a title line, sizes' reasons beside devices, the rest in doc/ or the README.
     - reading.
     - done for cells/, benches/ and the block descriptions (How the blocks work).
   * - G1
     - EOC and RAW unknown after a power-down release just before a CLK rising edge: the
       synchroniser set EN at that edge and the isolation opened while VDDSW came up (gate-level
       reset test: 496 unknown instants after 4 of 26 releases).
     - high
     - the isolation ends at the CLK falling edge after EN rose; PD clears it at once.
     - ``logic_xreset_failures``; ``pdmid_eoc_isolated``; wake at every corner.
     - met: 0; 0; 0 / 0 / 0 LSB (clean-clone CI run of 55b795e).
   * - G2
     - The encoder's registers left reset while VDDSW was still off (DOUT unknown), and the package's
       8-bit code weights cannot give the benches' code for 20 raw words.
     - high
     - the encoder's enable is set at the CLK falling edge after release; weights at 16 fraction bits
       from the unit counts, checked to round to the package's.
     - ``logic_failures`` (the encoder over all 4096 raw words), ``logic_xreset_failures``.
     - met: 0; 0 (clean-clone CI run of 55b795e).
   * - G3
     - Sampled HD3 at ss_cold -71.96 dBc on the extracted core: wiring on the input units' bottom
       plates behind input-unit gates of up to 80 kOhm.
     - high
     - input-unit transmission gates at n 2.57 / p 3.43 um, schematic and layout.
     - ``bootsw_hd3_dbc``; ``weight_error_lsb``.
     - met: -88.7 / -79.0 / -87.2 dBc; weights 0.052 / 0.043 / 0.066 LSB (clean-clone CI run of 55b795e).
   * - G4
     - The comparator bench's kickback window ended at a duration, so a comparator faster than 1 ns
       gave no value and the planted noise fault was not caught.
     - medium
     - the window ends at the decision's instant.
     - the [[fault]] on ``comp_noise_mv``.
     - mended after the clean-clone CI run of 55b795e; checked by the comp bench on the patched copy
       (fails at ff_hot, 0.525 mV, a value at every corner); the full sign-off was not rerun.
   * - D1
     - Four of the README's make targets stopped at once on a fresh clone (no GDS of the DAC).
     - medium
     - every simulating target depends on the built views (``VIEWS`` in the Makefile: the DAC netlist,
       the logic netlists, the drawn blocks' GDS), each made by a file rule from its sources.
     - each README target started from a fresh clone (README, Use).
     - done; the record of the tries is in the README.
   * - D2
     - The VCM divider ran in sleep: 2.8 uA of the core's 3.55 uA at ff_hot.
     - high
     - XVCS opens the divider in power-down; VCM and the LSB nodes rest at VSSA. Two more sleep paths found
       and mended (Design failures, Sleep): the input units' lvt gates held VIN against a rail, and the
       always-on flops were clocked in sleep.
     - ``macro_pd_current_ua`` (at most 1.2 uA, every corner), with ``ipd_vdda_ua``, ``ipd_vref_ua`` and
       ``ipd_enc_ua`` printed.
     - 0.289 uA at ff_hot (VDDA 0.130, VREF 0.158, encoder 0.011; wake deck on the schematics, commit
       1a3301a; 0.110 uA at ss_cold); the clean-clone CI run's figures are in the datasheet.
   * - D3
     - A sleep of unbounded length was never judged.
     - high
     - the wake deck's first conversion after its operating point in power-down is judged.
     - ``wake_op_error_lsb`` (at most 2 LSB, every corner).
     - 1 LSB at ff_hot, 0 at ss_cold (wake deck on the schematics, commit 1a3301a); every corner in the
       clean-clone CI run.
   * - D4
     - The current rows measured the core without the encoder; DOUT was checked at two corners only.
     - medium
     - the dout deck runs the macro whole at every corner; the wake deck holds the encoder's always-on part.
     - ``dout_mismatch`` and ``dout_pd_bits`` (every corner), ``macro_active_current_ua`` (tt),
       ``macro_pd_current_ua``.
     - current_rows_scope is off the pending list; figures in the clean-clone CI run.
   * - D5
     - The drawn DAC's LSB weights passed only because two parasitics cancelled (4.4 units on the LSB
       node against 0.5 in the design weights).
     - high
     - the bridge's TOP track shielded from the LSB bottom plates; the LSB node's extracted parasitic in
       the design weights (CPL_MILLIUNITS 2307).
     - ``weight_error_lsb``; ``lsb_node_par_pct`` (signoff/dac.toml).
     - weights 0.048 / 0.058 / 0.050 LSB (commit e8bf35d); the parasitic is 1.8-2.8% against the plan's 1%,
       on signoff/pending.
   * - D6
     - TOPP and TOPN left the core 140 um apart; odd units and the bridge off the centroid; LTN 2.8 fF
       above LTP.
     - medium
     - TOPP and TOPN leave side by side on the mirror axis by mirror-image routes; every weight half's
       centroid on the array centre; both LSB nodes see the same lines.
     - the caps bench of signoff/dac.toml (TOPP/TOPN and LTP/LTN side by side).
     - TOPP/TOPN 137.0 / 137.0 fF, LTP/LTN 51.5 / 51.5 fF of wiring (commit e8bf35d); the top plate's
       parasitic (4.8-7.3% for the core) is on signoff/pending.
   * - D7
     - The DAC script carried its own router, transistor drawing and a second copy of the drivers.
     - medium
     - transistors from the kit's device generator with sizes from ``cells/recsar_dac.py --devices``;
       fixed tracks; ``make layout`` redraws every block's PNG.
     - LVS (signoff/dac.toml); the PNG rule of layout/layout.mk.
     - done for the generator, the sizes and the PNG; the script grew from 653 to 801 lines (its
       centroid check and the shield), so the shorter script asked for is not met.
   * - D8
     - recsar_comp, recsar_ready and recsar_delay simulated without junctions.
     - medium
     - recsar_comp drawn (its extraction brings them); recsar_ready and recsar_delay carry the junction
       areas of their intended layout.
     - the block benches, dc's margins.
     - done; the clean-clone CI run has the margins.
   * - D9
     - The always-on logic's budget could not hold at ff_hot.
     - medium
     - one synchroniser; the encoder's always-on part is its ten isolation cells; no always-on flop toggles
       in sleep.
     - ``macro_pd_current_ua`` and ``ipd_enc_ua``.
     - 0.011 uA for the encoder's isolation cells at ff_hot (wake deck on the schematics, commit 1a3301a).
   * - D10
     - Two PD synchronisers could end one sleep on neighbouring CLK edges.
     - high
     - the control's synchroniser decides; the encoder takes SLEEP and AWAKE from it and has no PD input.
     - ``logic_release_failures`` and ``logic_release_checks``: the gate-level bench's 107 releases, 81 of
       them 0.05 ns apart about a CLK rising edge, each checked at its first DOUT.
     - 0 failures, 107 checks (logic bench, commit 2577a57).
   * - D11
     - DOUT read in the wake deck would miss the edges that register it.
     - medium
     - DOUT is checked in the dout deck only; wake keeps RAW's code.
     - ``dout_mismatch`` at every corner.
     - done.
   * - D12
     - The encoder in the long decks would break the cost budget.
     - medium
     - dc and offset keep the core; dout runs the macro whole; wake adds only the encoder's isolation cells.
     - .ci/run's sign-off wall time and CPU minutes.
     - in the clean-clone CI run (the closing figures of the run); cost stays on signoff/pending.
   * - D13
     - The charge of each wake was left out of the sleep premise.
     - medium
     - the wake deck prints a wake's charge; the datasheet gives the average current against the sample
       rate.
     - ``q_wake_vdda_pc``, ``q_wake_vref_pc`` (wake, every corner); the datasheet's Current section.
     - 71.7 pC from VDDA and 2.4 pC from VREF at ff_hot (wake deck on the schematics, commit 1a3301a).
