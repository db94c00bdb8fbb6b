# Design failures

Each failure met while designing recsar: what was seen, its cause, and the fix. Newest last.

## recsar_bootsw

- **Power-down leakage from standard PMOS.** The first design drew 0.97 uA at ff_hot in power-down.
  Cause: pfet_01v8 at L = 0.15 um leaks 0.15-0.6 uA a device at ff, 125 C. Fix: pfet_01v8_hvt at
  L >= 0.25 um in the always-on cell (about 4 pA a device); 0.8 nA now (benches/blocks/bootsw_tb_ff_hot.sp).
- **Crowbar at the sampling instant.** It sampled 33 mV low at ff_hot with VIN = 1.5 V. Cause: the
  cap-bottom pull-down switched on while the bottom-to-VIN device was still on, so both sank current
  from the 1 kOhm source and VIN dipped to 0.96 V. Fix: the pull-down is driven from a delayed phase.
- **Turn-off kick into VIN.** The sampled transfer bowed by 0.74 LSB (static HD3 -59 dBc) at ff_hot.
  Cause: the falling gate kicks the bootstrap nodes and, through the bottom-to-VIN device, VIN, which
  is only about 20 fF behind 1 kOhm; VIN went 90 mV below ground. Fix: 1 pF MIM on VIN, smaller
  bottom-to-VIN and gate-path devices; 0.06 LSB and -81 dBc then, on a static-transfer deck at ff_hot that
  the bootsw_hd3 block bench (the switch pair in the converter's load) has since replaced.
- **Simulation abort at ss.** Cause: the pfet_01v8_hvt bin at W = 0.42, L = 0.5 um fails the BSIM4
  parameter check at ss (negative Dsub and Pclm), which is fatal in ngspice. Fix: L = 1 um there.
- **Cascode over-voltage.** The gate-discharge cascode saw VDS = 2.2 V while tracking at ff_hot.
  Cause: its source node leaked down to VDDAI - VT. Fix: a small PMOS holds that node at VDDAI while
  tracking; 1.39 V steady now. A 50 ps peak of 2.21 V as the gate falls is still there (open).
- **Sampled HD3 of -51.8 dBc at ss_cold, laid on the switch.** The first HD3 deck held both switches
  on for 6 us over 1 pF and took the Fourier series of the tracked output: it never sampled, VIN and the
  top plates carried none of the DAC's load, and it ran at ngspice's default reltol. Run again on commit
  03fa479 it gave -116 / -130 / -114 dBc (tt / ss_cold / ff_hot). The sampled bench
  (benches/blocks/bootsw_hd3.sp: the pair on the DAC and the comparator's inputs, SAMP from the logic's
  and2_1, 32 coherent samples) gives -68.1 / -51.8 / -84.5 dBc (`signoff sim signoff/recsar.toml
  bootsw_hd3 --corner tt,ss_cold,ff_hot`, commit bb3ee81), and at ss_cold HD5, HD7 and HD9 stand at
  -54.7, -59.1 and -65.2 dBc: an error confined to part of the range, not a smooth Ron(VIN). Cause: the
  DAC's input units, not the switch. Their bottom plates reach VIN through transmission gates driven
  on VREFI (nfet gate at 1.5 V, pfet gate at 0 V); at ss, -40 C neither conducts for VIN of about 0.66 to
  0.93 V, and at the end of the 150 ns track phase the bottom plates stood up to 131 mV above (A half)
  and 123 mV below (B half) VIN (the same deck with those nodes read, ss_cold). Their charge reaches the
  top plate when they return to their reset levels. At tt the same gates are only slow mid-range, and
  HD3 is in quadrature with the input (a lag). A copy of the extracted DAC whose input-unit nfets took
  their gate from an ideal 2.5 x SAMPD gave -94.4 / -90.0 / -93.9 dBc, and the switches' own figure
  (hd3_sw_dbc, read before the input units leave VIN) -107.6 / -99.8 / -105.0 dBc. The switch holds
  VGS at 1.568 V (VIN = 0.04 V) to 1.532 V (VIN = 1.46 V) at ss_cold. Fix: the bench samples, with the
  converter's load; the switch is unchanged. The DAC's mid-rail gates then became low-Vt (recsar_dac
  section): -71.96 dBc at ss_cold on the extracted core (`signoff sim signoff/recsar.toml bootsw_hd3
  --corner ss_cold`, commit 7ff65f4; -82.0 at tt and -90.0 at ff_hot a commit before), where the DAC's
  schematic gives -84.8 dBc; what the extraction adds is found below. Input-unit gates of 3 um gave -88.6 dBc on the schematic (a scratch copy).
  What the extraction adds (ss_cold, commit 76fd566): the wiring capacitance on the input units'
  bottom plates, from nodes that hold still while VIN moves. Both netlists have the same devices at the
  same sizes (the extraction adds only dummy MIM units and shorted resistor ends), but the extraction
  puts 59.1 / 53.5 / 57.4 / 55.0 fF of wiring on BAIP10 / BBIP10 / BAIN10 / BBIN10, where the schematic
  has none and its transmission gates no junction areas. About 40 fF of it goes to static nodes: the
  neighbouring bottom-plate buses (BAIP10 to BAP10 13.5 fF and BBP10 13.8 fF; BBIP10 to BBP10 13.4 fF
  and BAP9 12.4 fF; each input-unit met2 bus runs between two buses of weights 0 and 1 at 0.45 um pitch,
  across the array from its units to its driver) and VSSA (12.9 / 14.4 fF). The units' own 34 fF
  (8 x 4.2 fF) do not load the gates, since their other plate is TOP, which follows VIN through the
  100 Ohm switch; only the static part must be charged through the gates. Their resistance (nfet and
  pfet lvt 0.84 / 0.5 in parallel, gates at 1.5 V / 0, 1 mV across, dc sweep at ss_cold) is 2.4 kOhm at
  VIN = 0, 80 kOhm at 0.85 V and 9.2 kOhm at 1.5 V: the bottom plates lag VIN by R x C, about 4 ns at
  mid-range, and that lag is largest where the sine is steepest. Read at the instant SAMP falls, the
  bottom plate minus the top plate (ea) spans -16.1 to +12.5 mV on the extracted core (16.4 mV at
  VIN = 0.89 V, where VIN moves 4.2 mV/ns: 3.9 ns) and -0.53 to +0.46 mV on the schematic; the
  differential sum of the four has 9.9 mV at the HD3 bin against 0.54 mV. The input units return that
  error to TOP when they leave VIN. Measured by removing wiring capacitors from a copy of the extracted
  DAC netlist, one group at a time (signoff's ss_cold deck of this commit, run by hand with ngspice on
  the edited copy; unedited it gives -71.96): all 161 capacitors on the four bottom plates, -85.8 dBc;
  only the 8 to VSSA and VREFI, -74.8; only the 88 to other bottom-plate nets, -77.9; only the 65 to
  the rest (TOP, VIN, SAMPD, inner driver nets), -73.8. Capacitance on TOP, VIN or SAMPD is not the
  cause. Proposed mends, each on the same copy: (1) schematic, the input-unit gates at the widest single
  finger of the driver rows (XTN w 2.57, XTP w 3.43, l 0.5, junction areas scaled with w; peak
  resistance 24 kOhm at w 3): -81.3 dBc, hd3_sw_dbc -77.3; (2) layout, the two input-unit buses of a
  side beside each other instead of each between two buses of weights 0 and 1 (mirrored by removing
  BAIP10-BAP10 and BBIP10-BBP10 and their N twins): -75.7 alone, -81.4 with (1); spacing the input-unit
  buses clear of every other bottom-plate bus (all 88 removed) with (1): -84.1.
  Fix (commit b7816d7): mend (1) in the product, schematic and layout (the devices fill the driver
  row's widest finger slot; the buses keep their order, mend (2) is not taken). The redrawn core is DRC
  clean and LVS matched, its weights unchanged (0.052 / 0.043 / 0.066 LSB, `make dac-signoff`), and
  on its extraction the sampled HD3 is -88.7 / -79.0 / -87.2 dBc, hd3_sw_dbc -80.9 / -79.2 / -83.5
  (tt / ss_cold / ff_hot, `signoff sim signoff/recsar.toml bootsw_hd3 --corner tt,ss_cold,ff_hot`,
  commit b7816d7).

- **Short over-voltage peaks at the gate's edges (open).** A check of every device of the pair at
  ff_hot with VINP = 1.5 V and VINN = 0 (`tran 0.02n`; method=gear gives the same) found terminal
  pairs above 1.98 V for tens of ps: MPD and MPX at 2.33 V (X and SBD kicked to -0.35 V as G falls),
  MNG1 at 2.19 V, MND and MNBL at 2.18 V (SBD overshoot at the start of track); MS at most 1.91 V. No
  row of the specification judges it; not mended yet.

- **Hold droop over budget on the drawn switch.** The extraction gave a hold droop of 0.127 LSB in
  350 ns at ff_hot (budget 0.1) where the schematic gave 0.028 (`signoff sim signoff/recsar.toml bootsw
  --corner ff_hot`, commit 526882b). Cause: the schematic's MS was one 8 um device, the layout's two 4 um
  fingers fall in another bin of the kit's model, which leaks about 4.6 times as much at VGS = 0 and
  VDS = 0.63 V (the schematic with two 4 um devices gave the same 0.127; ngspice on signoff's ff_hot
  deck, run by hand). Fix: the schematic writes MS as its two fingers, at L = 0.18 um: droop 0.049 LSB
  at ff_hot on the extraction, Ron 128 Ohm at ss_cold and 143 at ff_hot (commit 33f9645; 0.049 and 144
  Ohm with CB redrawn, commit 13b7aeb).
- **Input coupled to the held top plate by the generator's full-length contacts.** With met1 along
  the whole of MS's three diffusions, the extraction put 1.33 fF between VIN and VOUT, 1.3e-3 of the
  1 pF top plate (estimate: a full-scale input move during a conversion would shift the held plate by
  about 2 mV, 0.7 LSB). Fix: met1 only at the foot of VOUT's diffusion and over the top 30% of VIN's
  (the generator's via coverage), and the VIN strap near the top: 0.6 fF. The rest is the two li
  strips side by side (open: no row judges an input that moves during the hold).
- **The two MIMs too close.** DRC (KLayout and Magic): CIN's plate 0.57 um from CB's (capm.11, MiM to
  other met3 at least 1.34 um; capm.2b, bottom plate to met3 1.2 um). Fix: CIN 1.5 um away. The
  VSSA rail then ended short of CIN's bottom-plate contact, and LVS found that plate a net of its own;
  the rail's end now follows the contact.
- **An unused gate contact under the minimum met1 area.** The generator alternates the gate contacts
  of a two-finger device at these lengths; MS's bottom contact carries no wire, and its 0.067 um2 of
  met1 failed met1.6 (0.083 um2). Fix: more met1 on it.
- **The block's HD3 row could not hold the comparator.** In signoff/bootsw.toml the row on
  benches/blocks/bootsw_hd3.sp failed: "recsar_comp has no layout yet; met on the schematic". Fix: the
  block's own deck loaded the top plates with the comparator's input capacitance in reset, 7.9 fF a
  side, until the comparator was drawn; signoff/bootsw.toml now holds the drawn comparator too and runs
  benches/blocks/bootsw_hd3.sp itself, as the converter's configuration does.

## recsar_comp, recsar_ready, recsar_delay

- **The comparator bench's kickback window ended at a duration, not an instant** (found by the planted
  integration-capacitor fault in the clean-clone CI run of 55b795e: at ff_hot the faulted comparator
  decided in 0.84 ns, the window [1 ns, tdec] was empty, and the run gave no value instead of the
  noise row's failure). Cause: kbpk took `to=tdec`, the decision time counted from CLKC rising at
  1.05 ns. Fix: the window ends at the decision's instant (tdat). The rows are unchanged (noise, decision
  time, offset: the same figures at every corner); the printed peak kickback, which no row judges, is now
  0.045 / 0.047 / 0.042 mV at tt / ss_cold / ff_hot (`signoff sim signoff/recsar.toml comp`, commit 790d5e7),
  and with the fault the noise row fails at ff_hot (0.525 mV) with a value at every corner.

- **Timeout one-shot too slow at ss_cold.** The first design (poly resistor, MIM capacitor, long weak PMOS
  detector) gave 26.0 ns at ss_cold against 15.4 ns at ff_hot. Cause: the MIM capacitor and the poly
  resistor are both high at ss_cold, and that detector trips lower there. Fix: an nfet gate capacitor and a
  minimum-length weak PMOS against a 4 um NMOS detector: 15.0 / 16.8 / 15.4 ns at tt / ss_cold / ff_hot
  (benches/blocks/delay_tb.sp).
- **res_iso_pw aborts ngspice.** The kit's res_iso_pw stops the transient at t = 0 ("Timestep too small";
  its value depends on node voltages). Fix: res_high_po.
- **VALIDB tripped on the outputs' common rise.** Skewed inverters switched at 0.49 VDDSW at ss_cold and
  0.62 at tt, so VALIDB fell on a 0.6 VDDSW common plateau. Cause: an inverter cannot switch above
  VDDSW - |Vtp|. Fix: a split detector (a precharged node discharged only when one output is a threshold
  above the other), which holds through a 0.7 VDDSW plateau at every corner (benches/blocks/ready_tb.sp).
- **Comparator offset over budget.** Offset sigma was 4.2 mV over 20 draws. Cause: the Vt mismatch of the
  small devices that the first-stage nodes drive adds directly there. Fix: those at 2/0.3 um and the latch
  at L = 0.3 um: 3.46 mV over 40 draws (benches/blocks/comp_offset.sp, tt).
- **Comparator offset sigma 4.19 mV over the offset row's 30 draws.** The comp_mm bench gave draws from
  -8.87 to +7.12 mV (`signoff sim signoff/recsar.toml comp_mm --samples 30`, commit f94f0c1). Cause: the
  input pair. A 10 mV threshold shift on one device at a time (a source in series with its gate, no
  mismatch, the comp_mm deck's bisection at tt, scratch copies) gave each device's offset per mV of
  threshold: input pair 1.00, DP/DN-driven devices 0.078, latch PMOS 0.041, every other device below
  0.005. Times each device's threshold sigma in the kit's mismatch model (3.356 mV um / sqrt(WL) with
  its length and width factors for nfet_01v8, 5.856 mV um / sqrt(WL) for pfet_01v8): pair 3.63 mV,
  DP/DN-driven devices 0.69, latch PMOS 0.61, the rest 0.03; 3.74 mV expected, the pair 94% of the
  variance. The same sums over the threshold shifts that each of the 30 draws gives each device (read
  from signoff's own decks with an operating point) reproduce every draw within 0.05 mV rms; in these
  draws the pair alone gives 4.17 mV, 15% above its expectation. Fix: the pair at 6/0.6 um (was 6/0.4):
  1.98 mV a device (2.57), 2.80 mV for the pair, 2.96 mV expected in all; 3.31 mV over the 30 draws,
  -6.94 to +5.42 (`signoff sim signoff/recsar.toml comp_mm --samples 30`, commit 49f93fc). Cost (.ac at
  1 MHz into INP with INN held, tt, scratch deck): gate load a side 6.3 -> 7.9 fF in reset (CLKC low,
  as while the DAC settles) and 18.3 -> 26.6 fF decided. In the comp bench (`signoff sim
  signoff/recsar.toml comp --corner tt,ss_cold,ff_hot`, commits f94f0c1 and 49f93fc): decision at
  ss_cold 2.97 -> 3.34 ns, noise at ff_hot 0.362 -> 0.362 mV, peak kickback 0.036 -> 0.044 mV at
  ss_cold (0.015 LSB), energy at tt 0.57 -> 0.64 pJ. Other pairs on the same 30 draws (scratch copies
  of the decks, only the comparator changed): 6/0.55 gave 3.48 mV (7.4 / 24.4 fF), 7/0.5 3.39 mV
  (8.0 / 26.0 fF), 6.5/0.55 3.33 mV (8.0 / 26.5 fF). Doubling the DP/DN-driven devices (4/0.3) and the
  latch PMOS (2/0.3) cut the second stage's expected share from 0.92 to 0.60 mV but the 30-draw figure
  by at most 0.08 mV, for 15-37% more energy a decision and up to 0.6 ns more at ss_cold: not taken.
- **The comp bench loaded OUTP/OUTN with gates the converter does not have.** benches/comp.sp named the
  logic's X_58_, X_59_ and X_62_ and hung a nor2_1, an a21oi_1 and a nor3b_1 with 3 fF of wiring on the
  outputs, where the logic netlist (the same list in commit 57bd27b, where the deck's list came in)
  loads them with nor4b_1 X_21_, nor2_1 X_56_, a22oi_1 X_57_ and nor3b_1 X_60_ and 2.5 fF each. Fix:
  comp.sp and comp_offset.sp hang exactly those pins, X_57_'s B1 from X_56_'s output and its A1/A2 at
  their levels in a decision, with VALIDB's and RDY's other pins (and3_1 X_22_, a21oi_1 X_53_). With the
  6/0.4 pair the figures moved by at most 0.01 ns and 0.001 mV (scratch copies of the decks).
- **Bench traps.** 1 MH inductors (for a DC-only bias in .noise) abort the transient: 1 kH is still open at
  noise frequencies. After `save all` a node named vdd shadows a `.csparam vdd` in `meas`. A DC sweep of a
  dynamic node gives its level from leakage: thresholds are checked by transient.
- **The drawn comparator decided in 5.10 ns at ss_cold** (budget 5; `signoff sim signoff/recsar.toml
  comp --corner ss_cold` on the first extraction, commit 559eec7; 3.34 ns on the schematic in the
  clean-clone CI run of 55b795e). Causes: the input devices drawn as 1.5 um fingers, where the kit's
  model bin gives 24% less drain current at ss, -40 C, VGS 0.75 V than one 6 um device (3 um fingers:
  13% less; one operating point each, scratch deck); DP/DN at 48.6 fF against the schematic's 42.4 fF
  (.ac into DP at 1.2 V, CLKC high), the difference the drawn wiring; and the latch nodes' wiring.
  Fix: 3/0.6 fingers (nf 1, two a device), and XCP/XCN 3.2/1 (was 4/1) so that DP/DN hold about the
  capacitance the schematic's integration had: 4.28 ns at ss_cold, noise 0.361 mV at ff_hot (0.362 on
  the schematic before), commit 290a955.
- **The comp bench's offset bisection stopped at tt on the drawn comparator** ("Timestep too small" at
  X2's CLKB at the first step of each `tran 20p 20n`, in ngspice's hs compatibility mode that signoff
  runs; the same deck passes without it). Cause: the noise copy X2, held mid-decision by its 1 kH
  inductors, stays in every transient of the deck. Fix: X2's supply and sources are set to 0 for the
  bisection, which X2 takes no part in; the ss_cold run fell from 246 to 76 CPU-s with it.
- **The planted integration-capacitor fault no longer reached the drawn comparator.** Its patch changed
  only the schematic's XCP/XCN (context 4/1, by then 3.2/1), and the benches simulate the extraction. A
  first layout of the slip (nf 2 of 1.6/0.15, stripes at -+0.44 and 0, gate-pad join -+0.3) did not
  match: `signoff extract signoff/comp.toml recsar_comp` found VSSA lacking 4 nfet source/drain and
  unmatched nets near x = -9.3 / 9.9, y = 13.1. Cause: below l = 0.26 the kit's generator interleaves
  an nf > 1 device's gate contacts (one of the two below the diffusion, where the VSSA stripes run),
  centres the cell on its diffusion (no 0.155 um offset) and spaces the stripes 0.48 um apart. Fix: the
  patch draws each capacitor as two nf 1 fingers of 1.6/0.15 at D6 -+ 0.55 (stripes at -+0.33 and
  -+0.77, gate-pad join -+0.695), which LVS merges into the schematic's 3.2/0.15; the fault entry
  redraws the GDS (`build = "make -B comp-gds"`). On a patched copy of commit d031bdc: LVS and DRC pass
  (`signoff run signoff/comp.toml --only drc,lvs`), and the comp bench gives comp_noise_mv 0.476 mV at
  ff_hot (fails), 0.336 at tt and 0.267 at ss_cold.

## recsar_ctrl (logic)

- **All decisions 1 in the gate-level check at `tran 0.2n`.** Cause: at that step the copy flop sampled the
  decision flop before it had switched. Fix: the check decks ran at 0.05 ns; they were retired when the
  converter benches took the logic on transistors with the step pacer (Simulation settings and cost).
- **Too little copy margin at tt (0.2 ns).** Cause: the decision flops' clock is slow (one gate drives twelve
  loads) and the first delay chain was short. Fix: a chain of about 1.0 ns at tt.
- **ngspice stops at ss on dlygate4sd3.** A kit model bin (pfet_01v8_hvt w 0.42 / l 0.5) fails the BSIM4
  parameter check at ss. Fix: four dlymetal6s6s_1 (all l = 0.15); dlygate4sd3 and clkdlybuf4s50 stay out.
- **Wrong bits when VALIDB returns late** (found by the logic bench). Cause: a delay chain fed from DEC was
  still high from the last decision, so the next DECD came at once. Fix: the chain is fed with DEC AND CLKC.
- **Both CTLP and CTLN high after a late decision** (the bench's late-and-slow-reset case). Cause: VALIDB
  still low after TIMEOUT cleared clocked P/N again. Fix: the P/N clock is gated by CLKC too.
- **read_slang flattened the hierarchy, and the loop had two ports on one net.** Fix: `--keep-hierarchy`
  with a rename in logic/synth.tcl; the loop outputs only D11 and the top builds RAW from {CTLP, D11}.

## recsar_ctrl and recsar_enc: power-down release

- **EOC and RAW unknown after a release just before a CLK rising edge** (the gate-level reset test of
  the logic bench, the logic's cells on the kit's Verilog models with their supply pins: 496 unknown
  instants after 4 of 26 releases, 0.5 to 97 ns before an edge). Cause: the synchroniser sets EN at
  that edge, and the isolation of EOC and RAW ended with EN while VDDSW was still coming up (about
  85 ns). Fix: the isolation ends at the CLK falling edge after EN rose (one dfrtn flop on VDDAI),
  150 ns later; PD still clears it at once. The test then gives 0.
- **DOUT unknown after the same releases.** Cause: the encoder's registers left reset with the
  synchroniser alone, while VDDSW was still off. Fix: a second flop sets the encoder's enable at the
  next CLK falling edge, at least 150 ns after release; DOUT is then never unknown.

## Sleep (the whole macro in power-down)

- **The VCM divider ran in sleep** (review table, D2): two res_high_po of about 274 kOhm from VREFI
  drew 2.8 uA at ff_hot, 78% of the core's power-down current. Fix: a pfet (XVCS, gate PD) opens the
  divider's top in power-down; VCM and the LSB nodes rest at VSSA, a level the DC solution defines, and
  come back through the divider at release.
- **The input units' lvt transmission gates held VIN against a rail in sleep.** With the divider
  off, VREF still drew 0.45 uA at ff_hot (the wake deck's operating point on the schematics, commit 6e49dd4): the
  input units' bottom plates sat at their reset levels (VREFI and VSSA) in power-down, and their lvt
  gates to VIN (off at VGS = 0) leaked from VREFI into VIN and from VIN into VSSA. Fix: SAMPD = SAMP OR PD,
  so in power-down the plates sit on VIN with their output stages open; 0.12 uA from VREF there (the
  same operating point with the change, commit 9754f04).
- **The always-on flops toggled in sleep.** The transient's VDDA current at ff_hot was 0.33 uA against
  0.11 uA at the operating point: the PD synchroniser and the isolation flop, clocked by CLK at 2 MHz,
  drew about 0.2 uA. Fix: they are clocked by CLK OR PD, held high in power-down; EN still rises only
  at a CLK rising edge. The macro's power-down current at ff_hot then came to 0.289 uA (VDDA 0.130,
  VREF 0.158, the encoder's isolation cells 0.011; wake deck on the schematics, commit 1a3301a).
- **A reset of the opposite polarity cost an inverter a flop.** The encoder's registers first took the
  control's SLEEP (active high) as their reset: Yosys gave each of the 22 kit flops (RESET_B active low)
  an inverter of its own and abc restructured the adder, 298 to 332 cells. Fix: the control also gives
  AWAKE (= NOT SLEEP), which the flops take directly (298 cells).
- **Yosys listed the control's new port out of order.** gates2spice required the top's ports in the
  specified order and stopped; it now requires the same set of ports and writes them in the specified
  order (connections are by name).
- **Two rows missed in the clean-clone CI run of e6d0b1f.** vcm_startup_pct read 1.28% at ss_cold
  (bound 1%): XVCS, made a low-Vt pfet of w 2 / l 0.35 for the start-up at tt, was not run at the other
  corners before the run. Cause, from the vcm bench at ss_cold with VCT and VCM probed to 4 us: XVCS's
  on-resistance (2.2 kOhm, 6.2 mV across it at 2.8 uA) sits in series with the divider's top and leaves
  VCM 0.41% low for good; the rest is the divider's settling (tau about 0.6 us with the high resistor
  and capacitor corners), 0.7% at 1.5 us. Fix (first attempt): XVCS as three lvt fingers of w 3 / l 0.35
  (one finger of w 8 gave 0.88%, of w 10 0.83%, so width past 9 buys little against the settling):
  0.79% at ss_cold, 0.46% at tt (`signoff sim signoff/recsar.toml vcm`, this commit's drawn core); its
  off-state leakage at ff_hot rises from 0.8 to 4.0 nA (operating point of the device alone, VDDA on the
  gate, VREFI on the source). lsb_node_low_v read -0.057 V at tt (bound 0 V). Cause: since the sleep change VCM rests at VSSA and
  comes back through the divider at release; with two 0.35 x 300 um resistors it stood at 0.49 V, not
  0.75 V, at the first sampling edge (495 ns after release at tt), 0.64 V at the second and 0.73 V at the
  fourth, and LTN, reset to it, swung to -0.054 V in the first conversion (vd = -0.94 VREF). Run: a cut
  of the dc deck at tt on this commit's drawn core (the run.sp of `signoff sim signoff/recsar.toml offset
  --corner tt`, inputs k = 0, 15, -0.5, 15.5 from the power-down operating point, LTP, LTN and VCM
  written out). Fix (first attempt): resistors of 0.35 x 100 um (a third of the time constant; about
  5.5 uA more while converting): VCM 0.655 / 0.735 / 0.747 / 0.748 V at the four sampling edges, the
  LSB nodes' lowest level +0.015 V (at vd = -VREF, the third conversion), the same four raw words; the
  vcm row 0.52% at ss_cold (it was 0.79% with 300 um).
- **The switch pair's HD3 at ss_cold lost 4.7 dB with the DAC layout that holds three XVCS fingers** (signoff/bootsw.toml,
  commit 9657816, found in a clean-clone CI run that was stopped there): -70.46 dBc against -72, from
  -75.15. As the switches leave the top plates it reads -80.6 dBc, so the loss comes in the 20 ns after
  them, while the input units leave VIN. Neither XVCS's size (one finger of w 2 put back in the new
  extraction: -70.5 dBc; w 9 in the old one: -75.05) nor the divider's resistors (100 / 200 / 300 um in
  the new extraction: -70.7 / -70.6 / -70.8) is the cause.
  Cause: the figure is read 20 ns after CLK falls, where the first decision would be taken, and at
  ss_cold the input units were not yet back at their reset levels then; the wider support slot made
  them later still. Measured with signoff's ss_cold deck (`signoff sim signoff/bootsw.toml bootsw_hd3
  --corner ss_cold`, tree of commit f894c60) run by hand with ngspice on copies of the DAC's extraction (`signoff extract signoff/dac.toml recsar_dac`) of
  commit a3336a0 (before) and f894c60 (after): (1) the new extraction's devices with the old one's
  capacitors give -75.04 dBc (old -75.15, new -70.46): the devices are worth 0.1 dB, the wiring the rest.
  (2) The new capacitor pairs put into the old extraction by group: those on the SAMPD delay chain's
  nets (RST, RSTB, SD2, SD3, SAMP; rstb-sd2, sd2-sd3 and rst-rstb 0.57 fF more each, SAMP-rstb 0.43),
  whose channel tracks grew with the slot: -71.39 dBc; those on SAMPD and SAMPDB (1.15 fF more each to
  PDB and to each other): -74.16; those on the four input-unit bottom plates (about 0.6 fF more each):
  -74.26. (3) With the support nets and bottom plates saved: SAMPD fell 11.06 ns after CLK's fall on the
  old extraction and 11.95 on the new (SAMPD's slow stages, L = 1.5, took 8.5 / 11.0 / 6.6 ns after SAMP
  at tt / ss_cold / ff_hot, not the 1.5 ns at tt that the netlist's comment claimed), SAMPDB 13.50 and
  14.47 ns, and the input units' plates came within 1 mV of their final levels 25.2 and 26.0 ns after
  CLK's fall (19.0 at tt). At the read they were up to 73 and 134 mV from their final levels (an A plate
  rising from VIN near 0 to VREFI through its two w 0.84 pfets in series), the top plates' difference
  1.5 and 2.8 mV from its own, and that unfinished step is a strongly nonlinear function of VIN: read
  at 12, 14, 16 and 20 ns after CLK the old extraction gives -71.5, -66.1, -53.2 and -75.2 dBc. The
  settled top plates (40 ns after CLK) give -81.8 and -80.1 dBc; the samples themselves differ by at
  most 0.42 mV. Fix (commit c733e75): the input units leave VIN sooner and return faster, in
  cells/recsar_dac.py (sizes and their reasons in its comments): SAMPD's two slow stages (XSD2N, XSD3P)
  at L = 0.5, SAMPD's inverter XSD4N at w 1 and SAMPDB's pull-up XSD5P at w 2.5 for the input units'
  gates (SAMPD's fall 2.2 to 0.8 ns, SAMPDB 2.5 to 0.9 ns after it, ss_cold), and the input units' A-half
  pull-up (XP1, XP3 of recsar_dac_drvai) at w 1.68. SAMPD now falls 3.9 / 5.4 / 3.0 ns after SAMP
  (tt / ss_cold / ff_hot), still 3.6 / 4.9 / 2.8 ns after the switches' gates pass VIN + 0.4 V and
  2.0 / 2.5 / 1.6 ns after RST, and the plates are within 1 mV of their final levels 10.6 / 13.8 /
  9.0 ns after CLK falls (hand runs as above on the extraction of c733e75); read at 12 to 20 ns the
  figure moves by 0.14 dB. Sampled HD3 -89.01 / -79.70 / -88.97 dBc (tt / ss_cold / ff_hot; -86.23 /
  -70.46 / -89.62 on f894c60), hd3_sw_dbc -83.64 / -80.05 / -83.26, now read about 5 ns sooner
  (`signoff sim signoff/bootsw.toml bootsw_hd3 --corner tt`, and so on, commit c733e75). The support
  slot is 1 um narrower; the DAC's own sign-off (`signoff run signoff/dac.toml`, commit c733e75): DRC
  and LVS pass, the weight row 0.0481 / 0.0580 / 0.0495 LSB (0.0481 / 0.0582 / 0.0500 on f894c60), the
  LSB node's parasitic 2.239 / 1.811 / 2.795% (unchanged), the top plate's 5.868 / 4.776 / 7.258% (5.888 /
  4.793 / 7.282), 29249 um2 (29395). With the row taken off signoff/pending, `signoff run
  signoff/bootsw.toml` on c733e75 ends SIGNOFF PASS with the same three figures. The converter's
  benches were not rerun on this DAC (SAMPD's timing and the LSB nodes' reset are shared with them)
  before the clean-clone CI run of 5cd1961, which ran them on it: every converter row met but
  timeout_left_ns, which the benches' new trtol moved (Benches); the LSB nodes' lowest level 0.0103 /
  0.04196 / 0.01983 V, code error 0 / 0.787 / 0.493 LSB (tt / ss_cold / ff_hot).

## recsar_enc

- **The package's 8-bit weights cannot give the benches' codes.** Cause: at 8 fraction bits twenty raw
  words land exactly on a half LSB, ten truly above it and ten below, so either rounding rule misses
  ten codes (the logic bench found 10 failures). Fix: weights at 16 fraction bits from the unit counts,
  each checked at elaboration to round to the package's 8-bit copy; all 4096 words are exact.

## recsar_dac

- **Input units' delayed phase had the wrong logic.** The first SAMPD was NOR(SAMP, PD) inverted, that is
  SAMP OR PD: in power-down it would have held the input units on VIN and left their drivers open.
  Cause: the reset-switch gate (which is meant to be SAMP OR PD) was copied for a phase that must be
  SAMP AND NOT PD. Fix: SAMPD starts from NAND(SAMP, PDB). Found by reading the netlist before any
  power-down run.
- **Mid-rail switches below threshold at ss_cold** (found from the dc bench at ss_cold: code error
  2.759 LSB, limit 2; signoff sim signoff/recsar.toml dc --corner ss_cold, on the schematic, before
  this change). Cause: two sets of transmission gates pass mid-rail levels with gates driven from
  VREFI (1.5 V) logic, and at ss_cold (threshold near 0.8-0.9 V with body effect) both devices of each
  gate sit below threshold for levels around 0.55-0.95 V. The LSB-node reset gates (XTNP, XTPP, XTNN,
  XTPN; LTP and LTN to VCM, about 0.75 V; regular devices, w 0.42, l 0.15) left 135 to 220 mV on a
  0.42 pF LSB node after 150 ns of reset at ss_cold and 21 to 42 mV at tt, so each conversion started
  from the previous conversion's LSB-node voltage. The input-unit gates (XTN, XTP in recsar_dac_drvai
  and recsar_dac_drvbi; bottom plates to VINP or VINN while SAMPD is high; w 0.84, l 0.15) left up to
  54 mV on 34 fF after 150 ns for VIN 0.75-0.89 V at ss_cold. Fix: all eight are low-Vt devices
  (nfet_01v8_lvt, pfet_01v8_lvt): the reset gates w 1, l 0.5, the input-unit gates w 0.84, l 0.5, drawn
  with the LVTN implant in the core. Cell decks of the reset and input-unit gates (ideal 0.75 V VCM,
  gates ramped in 1 ns, 150 ns on; VIN through 1 kOhm with 1 pF): reset 0.04 mV left at ss_cold, none
  at tt and ff_hot; input units none left at ss_cold and ff_hot. Off, a floating 0.42 pF LSB node drifts
  1.1-1.4 mV in 300 ns at ff_hot with the new reset gates (regular w 0.42, l 0.15: 0.4-0.9 mV; lvt at
  the shortest lengths, l 0.15 n and 0.35 p: 20 mV, hence l 0.5). The drawn core after the change:
  28076 um2 (from 27929), and the weight row 0.0523 (tt), 0.0432 (ss_cold) and 0.0659 LSB (ff_hot),
  from 0.059, 0.049 and 0.074 (signoff run signoff/dac.toml, SIGNOFF PASS, commit 7f51ef3).

## Benches

- **`>` in ngspice's .control is a redirection.** `let w = w + 1000*(b > 0.2)` wrote a file named
  `0.2)` and left w unchanged. Fix: the comparison operator `gt`; the converter benches now take the raw
  word from one behavioural source in benches/fixture.sp.
- **Wrong decisions at a 1 ns time step.** The whole converter at tt took wrong bits and lost the
  decision pointer's one-hot state (two stages high, or none) with `tran 1n` and ngspice's default trtol
  (7), and also with method=gear or a 2 ns step; a 0.1 ns step and trtol = 1 at 1 ns both gave the same
  decisions. Cause: the truncation-error control let the step run past the flops' clock-to-output races.
  Fix: benches/fixture.sp sets `.options klu trtol=1` (checked over the first 262 ns at tt against a 0.1 ns
  step: same raw word, edges within 0.3 ns).
- **A 5 ns largest step took a wrong decision.** A four-conversion cut of the dc deck at tt with the step
  cap raised from 0.1 to 5 ns took decision 10 of its fourth conversion as 1 against about -2 mV on the
  top plates: the error control chose 0.13-0.36 ns steps while the comparator integrated. trtol = 3 moved
  the sampled input by up to 2.7 mV and bypass = 1 changed a raw word. Fix: a bench-only step pacer in
  benches/fixture.sp holds the step near 0.1 ns from CLK falling to EOC, and the rest runs up to 5 ns;
  its raw words equal the 0.1 ns cap's at every corner (Simulation settings and cost, Numerical check).
  With the pacer in place, trtol = 3 took the reference's decisions but one tie (Simulation settings and
  cost, Numerical check of trtol = 3): the benches run at trtol = 3 since, for a third less CPU; the
  2.7 mV above was read at the first CLKC edge, on the top plates' slope, and without the pacer.
- **The timeout window at ss_cold missed its row at trtol = 3.** In the clean-clone CI run of 5cd1961,
  the first with the benches at trtol = 3, timeout_left_ns read 28.13 ns at ss_cold (bound 30; 30.49 in
  that of e6d0b1f). Cause: trtol = 3 lengthens a conversion at ss_cold by about 2 ns against trtol = 1
  (Simulation settings and cost, Numerical check of trtol = 3), and this row sits within a nanosecond of
  its bound. Fix: benches/timeout.sp keeps trtol = 1 (30.44 ns, `signoff sim signoff/recsar.toml timeout
  --corner ss_cold` on 5cd1961 with that line); the window itself stays thin at ss_cold (How the blocks
  work, Crossings).
- **The cost record's step failed on the DAC core's configuration.** In the clean-clone CI run of
  5cd1961, `.ci/cost.py build/signoff/recsar_dac` stopped with "no run ... printed its CPU time", and
  that CI step failed. Cause: of the DAC core's benches, the weights deck printed no analysis time and
  the caps command no CPU of its own. Fix (commit 857d9d4): benches/blocks/dac_weights.sp ends with
  `rusage time`, benches/blocks/dac_caps.py prints caps_cpu_s; the step passed in the clean-clone CI run
  of 857d9d4.
- **Most of a converter run was netlist expansion, not the transient (no longer so).** 200 ns at tt took 103 s, of which
  70 s were subcircuit and parameter expansion and 19 s parsing (ngspice `rusage all`): each kit transistor
  is a subcircuit that carries its binned models, about 2,000 of them. It is a fixed cost a run, so the
  benches convert as many inputs as they need in one run rather than one run an input. With the lean
  loop and signoff's netlists the start now takes about 5 s (Simulation settings and cost), and the decisions'
  time steps are the cost.

## Whole converter

- **The wake deck read conversion 1 after power-down had begun** (rawword_1 = 0 and eocok_1 = 0 at every
  corner in the clean-clone CI run of f3d93b5; no row reads it). Cause: each code was read 10 ns before
  the next CLK rising edge, which for conversion 1 is 1011 ns, after PD rose at 1005 ns and isolated
  EOC and RAW. Fix: codes are read 21 ns before the next rising edge; conversion 1 then reads its word
  with EOC high (3494 at ss_cold, `signoff sim signoff/recsar.toml wake --corner ss_cold`, commit 81bb324).

- **Two conversions of seventeen stall at ff_hot (open).** In CI's signoff run of commit f2ef362, the dc
  bench at ff_hot reached no EOC in the conversions of vd_0 and vd_7 (raw word 0, the next EOC 610 ns
  later), so code_error_lsb read 444.9 LSB; the other fifteen codes lie on the line as at tt and
  ss_cold. The same deck cut to its first two conversions (the same circuit and corner, more nodes
  saved) converted vd_0 correctly (raw word 149, 108.4 ns), with the pointer's clock low for 1.34-1.40 ns
  a decision, well above a flop's minimum pulse. Cause not found yet: a race in the SAR loop that the
  time step decides (trtol = 1 at a 1 ns step was checked against a 0.1 ns step at tt only) is the first
  suspect. A rerun of CI's whole ff_hot deck, the same file with forty more nodes saved, converted both
  (raw words 149 and 1833, EOC in time): the outcome turns on numerical detail, which points to a
  marginal race in the loop rather than a missing state. Fix: not yet; the misses stand on
  signoff/pending with their figures.
- **A wrong first decision in one mismatch draw (open).** In CI's run of commit f2ef362, offset draw 22
  of 30 converted its first input (vd = -288 LSB) to raw word 2384, first decision 1, so offset_lsb read
  82.25 LSB; its other three conversions were right, and the other 29 draws lie within -4.75..+1.5 LSB.
  The offset deck has no warm-up conversion, and its operating point is taken with CLK low, when the
  loop is not held in reset, so the loop's starting state is whatever the operating point gives.
  Cause not confirmed; first suspect is that start. Fix: not yet; the miss stands on signoff/pending.
- **Active current averaged over one period too many.** The dc deck averaged VDDA and VREF over
  conversions 1..17, the vd = 0 conversion included, where the specification's active current is over the
  periods of the sixteen DC inputs. Found by reading the deck against the measurement conditions. Fix: the
  window ends with conversion 16 (8520 ns); the transient itself is unchanged.

- **One-shots short where slow transistors meet fast poly (open).** Run once outside CI at ss transistors
  with low resistors and capacitors (1.62 V, -40 C, a corner added to a scratch copy of the
  configuration; tree of commit 76fd566), the timeout one-shot gave 7.85 ns (its row's bound 8) and the
  settle one-shot 6.30 ns (6.5 at ss). Cause: each delay is R0 (res_high_po) against an nfet gate
  capacitor, so low poly shortens it while the slow detector does not make up for it. Both still work
  (the timeout outlasts the comparator's 3.3 ns slowest good decision there). Fix: not yet; on
  signoff/pending (crossing_ss_passives_low), figures in How the blocks work, Crossings.

## recsar_dac layout

Figures from `signoff sim signoff/dac.toml weights --corner tt` (extracted DAC) unless named.

- **LVS refused the schematic.** The first match stopped at once: the DAC netlist held the four
  estimated wire capacitors (CWTP, CWTN, CWLP, CWLN), ideal elements that no layout draws. Fix: they are
  gone from cells/recsar_dac.py (and the regenerated netlist); the extraction carries the wiring.
- **Bottom-plate tracks under the TOP strips.** The first drawn array gave 0.27 LSB (weights 3 to 5
  up by 0.19 to 0.27 LSB). Cause: the met1 tracks cross every row gap right under the column's TOP
  strip, about 20 aF a crossing, so a small weight whose track passes many gaps gains up to 0.3 fF
  (0.5 LSB a fF on TOP). Fix: a VSSA met2 shield over the tracks in every row gap and in the bottom gap
  of the MSB columns, tied to the ring and the dummy columns through via2.
- **Floating shields.** With the shields drawn but not joined to the ring (a 0.9 um gap), TOP still
  coupled to the tracks through them (1 to 2 fF to each floating piece in the extraction). Fix: the
  shield pieces of the ring and dummy columns reach the neighbouring columns' pieces.
- **Top row too close to the TOP bus.** LSB bottom plates in the top row coupled 0.2 to 0.4 fF straight
  to TOP (weight 6 up by 0.15 LSB). Cause: the TOP bus ran 0.3 um above the top row's plates. Fix: the
  bus is 2 um above them; the bridges reach it through their own tab and met4 pad.
- **Edge columns and spares coupled differently to TOP.** After the shields, weight 1 was 0.22 LSB
  high: its units sat beside a VSSA strip (20 aF a unit less, from the missing TOP strip next door) and
  beside spare plates tied to TOP (extra plate-to-plate coupling). Fix: a strip-only TOP guard column at
  each edge of the MSB blocks, and the MSB spare sites left empty in the array's corners. Then every MSB
  net couples 0.278 to 0.285 fF a unit to TOP, and `signoff run signoff/dac.toml` gives 0.059 (tt),
  0.049 (ss_cold) and 0.074 LSB (ff_hot), the largest being weight 6 (the LSB group's scale).
- **Area over budget.** The first complete core was 33110 um2 (the plan allows 30000), set by a
  218 um driver row. Fix: 0.7 um pitch for the row's vertical lines, 0.27 um device spacing, 12 channel
  tracks (11 used) and a 0.45 um bus pitch: 27929 um2 (200 x 140 um).
- **VCM still 1.1-1.8% off after the resistor divider was drawn.** With the schematic's mend drawn as it
  stood (two res_high_po of 0.35 x 400 um, the 10 x 5 um nfet and pfet decaps in a last driver slot),
  LVS matched and the vcm bench on the extraction gave 1.63 / 1.14 / 1.85% at tt / ss_cold / ff_hot
  (`signoff sim signoff/recsar.toml vcm --corner tt`, then ss_cold and ff_hot, on the working tree
  after commit f94f0c1; 0.52 / 0.10 / 0.73% on the schematic). Cause: the MOS decaps are small and
  unequal at mid-rail (0.36 pF nfet to VSSA, 0.09-0.18 pF pfet to VREFI, an AC deck of the two devices
  alone at VCM = 0.75 V on signoff's models of each corner), so VCM lagged VREFI/2 through the ramp and
  each SAMP dipped it by 12-14 mV as the reset switches tied the LSB nodes, still low from the ramp, to
  it; about 7 fF of wiring from VCM's channel track to SAMPDB, RSTB and RST adds a kick at each edge
  (1.85% fell to 1.27% at ff_hot with those capacitors taken out of a copy of the deck). Fix: four
  equal MiM caps of 11 x 25.6 um, top plates on VCM, two to VSSA and two to VREFI (2.25 pF), in place
  of the MOS decaps, so the ramp divides exactly; and 0.35 x 300 um resistors, since with 2.25 pF the
  recovery after the ramp sets the figure (in copies of the tt, ss_cold and ff_hot decks on that
  extraction with its MOS decaps replaced by the four MiM caps, 400 um
  gave 0.85 / 0.47 / 0.80% and 300 um 0.67 / 0.34 / 0.62%; twice the MiM at 400 um gave 0.70% at
  ff_hot). Drawn: 0.634 / 0.292 / 0.571% (`signoff sim signoff/recsar.toml vcm --corner
  tt,ss_cold,ff_hot -j 1`, commit 30dd00b), with `signoff run signoff/dac.toml` passing (weights 0.059 /
  0.049 / 0.074 LSB, 27857 um2, commit 30dd00b).

- **The LSB node carried 4.4 units of parasitic and its weights passed by cancellation** (third review,
  D5). Cause: dummies with both plates on the node, its bus 0.65 um from the ring's VSSA strip, a met5
  drop through the bus region to reset switches in the driver row; the bridge's TOP plate beside LSB
  bottom plates. Fix (rewritten layout/dac.tcl): no dummy on the node, its bar in the bottom gap over
  met2 patches, the switches under the LSB group, the bridge between termination plates and VSSA lines:
  2.31 units at tt (`signoff sim signoff/dac.toml caps --corner tt`, commit 483f118; the same at
  e8bf35d), still above the plan's 1% (open).
- **A shield line in a 1.2 um column gap broke capm.11.** The VSSA met3 line beside the bridge column
  sat 0.8 um from the MiMs (capm.11 asks 1.34 um): 240 Magic errors. Fix: the centre column has wider
  gaps (3.0 um, then 4.2 um) and the line keeps 1.34 um from the MiMs on both sides.
- **The generator's gate contacts were under met1's minimum area** (m1.6, 266 in KLayout): a 0.15 um gate's
  contact carries 0.29 x 0.23 um of met1, which the generator leaves to the wiring. Fix: a 0.29 x 0.29 um
  met1 patch over each gate contact, and the first track 0.76 um above the tallest n-row diffusion.
- **The bridge's TOP track coupled to LSB nets.** With the bridge plates shielded, TOPP still coupled
  0.15-0.27 fF to weight 6's or 8's bottom plates (weight 6 or 8 up by 0.17-0.18 LSB at tt): the met1
  track that joins the bridge plates to the TOP bus, up the centre column, saw its neighbours' tracks and
  patches (the bridge plates alone, cut from the track in a trial extraction, coupled under 5 aF). Fix:
  VSSA tracks on both sides of it and a VSSA met2 strip over it between the plates' via stacks.
- **Gap patches on a column's first net weighted that net.** Tying every met2 patch of a column to one
  net gave it up to 1.5 fF more coupling to the node's strips than its units bring (weight 6 up by 0.17
  and weight 7 by 0.08 LSB with the extracted parasitic in the design weights). Fix: each patch on the
  net of the plate below it, each plate-only site on its neighbour unit's net: the per-unit coupling
  evens out (0.33-0.48 fF) and the weight row gives 0.048 / 0.058 / 0.050 LSB at tt / ss_cold / ff_hot
  (`signoff run signoff/dac.toml`, commit 483f118).
- **Area over the budget after the rewrite** (30743 um2): the two-channel driver blocks (22 tracks) and the
  switch area under the arrays. Fix: the bus region 1.65 um nearer the arrays, the support slot under the
  arrays' centre moved so that the arrays end left of the driver rows' end: 29358 um2 (29439 at e8bf35d).

- **VCM 5.8% low after the supply ramp with XVCS** (the divider's power-down switch, commit e633a5e).
  `signoff sim signoff/recsar.toml vcm --corner tt --schematic` gave 5.77% (1.5 us after the ramp; 10% at
  1 us), the drawn core 5.65%. Cause: a regular pfet of w 1 / l 0.5 with its gate at 0 and its source on
  the ramping VREFI turns on late in the ramp and pulls weakly near threshold. Fix: a low-Vt pfet of w 2 /
  l 0.35 (off in sleep all the same: its gate is at VDDA, at or above VREFI): 0.63% on the schematic.
  The drawn core then gave 1.08%: the VCM met3 line ran 0.7 um from RST's over both blocks (6.6 fF). Fix:
  VCM between an empty place and PD (3.4 fF to RST): 0.85% (commit e8bf35d).

## Measurement code (tests/run_tests.py)

- **Garbled raw words give codes.** post.py takes `int()` of each rawword_j after `float()`, and
  codes.py reads only bits 0..11: 1234.5 became 1234, 4096 became code 0 and -3 code 1023, and post.py
  exited 0 with figures (test_post.BrokenLogs, cases dc_garbled_frac, dc_garbled_range, dc_garbled_neg
  in tests/cases/). Cause: no check that a raw word is an integer in 0..4095. Fix: post.py exits non-zero
  on a raw word that is not an integer in 0..4095 (commit f0a790e; the three cases pass).
- **A missing edge can give a margin.** margins.py's m_samp is `first_ctl - max(offs)` and m_rearm
  `up - max(vb, oq)`. Python's `max` keeps its first argument when it meets a nan, so with the n-side
  sampling gate never falling m_samp came out at 4.4 ns from the p side alone (a missing p-side edge
  does give nan), and with one decision's comparator output never falling below 10% the next
  decision's m_rearm was taken from VALIDB alone and m_rearm came out at 12.6 ns, not nan
  (test_margins.MissingEdges, synthetic waveforms of tests/wavegen.py). Cause: nan is not carried
  through `max`. Fix: margins.py takes the latest of
  several times only when none is nan, so a missing edge gives nan (commit f0a790e; both cases pass).
## Lean loop

- **Wrong decision with -3.3 mV at the comparator (tt).** The latch's regeneration (tens of ps) came after
  nanoseconds of slow integration; with trtol = 1 and a 1 ns largest step the simulator took one 0.5 ns
  step across it and landed on the wrong side. Fix: every converter deck caps the step at 0.1 ns; at tt
  that gave the raw words of a 0.05 ns cap, and the 0.05 ns cap kept its words with reltol / 10 and with
  CLK 3 ps later (development decks, signoff sim at tt).
- **Every-decision timeout overran the window at ss_cold.** With the comparator held off, twelve timeouts
  took 12 x 34 ns (timeout 16.7, handshake 4.8, settle 10.3, re-arm 2.1 ns) and EOC never came. Fix:
  timeout resistor 38 -> 27 um, settle resistor 22 -> 17 um (hand decks: 11.2 and 7.8 ns at ss_cold); the
  timeout deck has not been rerun since.
- **Offset bench read the wrong inputs.** In the clean-clone CI run of f0a790e every offset draw failed its
  post script ("inputs are not +x, -x, +x": 288, 288, -288). Cause: the deck's input steps came one period
  late. Fix: the steps at 681 and 1181 ns; `signoff sim offset --samples 2` then gave offsets of -0.5 and
  +0.5 LSB and a first conversion equal to the third.
- **Code error 2.76 LSB at ss_cold with the extracted DAC.** Same CI run: vd_6 and vd_9 off by about
  -2 and +2.7 LSB, the shape of a large weight's error; 0.44 at tt, 0.51 at ff_hot. Cause: the settle
  one-shot (next entry) gave the DAC far less than its settle time after a fast decision, so a large
  weight's step was judged before the DAC had settled. Fix: the next entry; the dc figure after it is
  in the README's results.
- **Settle one-shot not recharged after a fast decision.** A cell deck of recsar_ready at ss_cold (5 fF
  loads, CLKC pulses of 1.5 ns) gave 0.19 ns of settle after such a pulse, against 7.8 ns after a long
  one: X is recharged only while CLKC is high, and its 1 um precharge PMOS with the one-shot's capacitor
  has a time constant near 1.6 ns at ss_cold. Cause: the precharge was sized for the long pulses of a
  slow decision. Fix: precharge PMOS 1 -> 6 um and the CLKC inverter 2x; the same deck then gave
  7.4 / 7.8 / 8.7 ns (tt / ss_cold / ff_hot) after a long pulse and 7.4 / 7.8 / 8.7 ns after 1.5 ns.
- **Twelve timeouts left 19.8 ns of the window at ss_cold (limit 30).** Clean-clone CI run of f0a790e,
  timeout deck. Cause: timeout 11.2 ns plus handshake, settle and re-arm came to about 35 ns a decision,
  and the settle mend above adds the settle that was missing. Fix: timeout resistor 27 -> 23 um
  (`signoff sim signoff/recsar.toml delay`, commit c7585ec: 9.5 / 11.0 / 9.7 ns at tt / ss_cold /
  ff_hot, still above the comparator's slowest good decision with room; see "recsar review table",
  Plan notes). The timeout deck then left 37.6 ns at ss_cold and 118.0 ns at ff_hot
  (`signoff sim signoff/recsar.toml timeout`, commit 03fa479).

## Block benches (signoff/blocks.toml)

- **VDDSW 103.6 ns from release to 1% of VDDAI at ss_cold.** The pgate bench (the gated domain's blocks as
  load, VDDA through 100 Ohm onto the top level's decap) gave 93.2 / 103.6 / 92.6 ns at tt / ss_cold /
  ff_hot (commit c7585ec). Cause: at ss_cold the header's gate pull-down (0.42/2 um) took about 25 ns to
  bring the gate to the header's threshold and 20 ns more to turn it on, and the inrush into VDDSW left
  VDDAI 152 mV low, refilled through the 100 Ohm feed with a time constant of about 24 ns (the same deck's
  waveforms). Fix: that pull-down at L = 1 um: 79.1 / 83.5 / 80.0 ns, VDDAI's sag 211 / 171 / 232 mV (152 to
  202 before) and back within 1 mV by 146-150 ns (`signoff sim signoff/recsar.toml pgate`, commit b2bad93).
  A second fast pull-down held on until VDDSW reached half-way gave 76.8 ns at ss_cold, for four more
  devices.
- **VCM 24-35% low for microseconds after a supply ramp.** The vcm bench (VDDA and VREF ramped from 0
  V over 1 us, CLK running) gave VCM 29.5 / 24.0 / 35.0% below VREFI/2 at tt / ss_cold / ff_hot, largest
  from 1.5 to 4 us, on the drawn DAC's extraction (`signoff sim signoff/recsar.toml vcm`, commit b2bad93).
  Cause: the divider was two 0.42/20 um pfet diodes; at VREFI/2 = 0.75 V they are near or below threshold
  (53 pA at ss_cold in a deck of the divider alone on signoff's models), and its 0.8 pF decap to VSSA held
  VCM down while VREFI rose. Fix in the schematic (commit 7c12fa9): two equal res_high_po of 0.35 x 400 um
  (1.8 uA at ss_cold, 2.0 uA at ff_hot in the same divider deck) and the decap split between VSSA and VREFI,
  so VCM divides VREFI as it ramps: 0.52 / 0.10 / 0.73% (`signoff sim signoff/recsar.toml vcm --schematic`,
  commit 7c12fa9). That schematic was reverted (commit 08dc55f): the drawn core (layout/dac.tcl) still has
  the pfet divider, and with the schematic and the layout apart the extraction's nets lost their names (VCM
  became a coordinate name), so the vcm bench on the extraction found no VCM node ("not measured", `signoff
  sim signoff/recsar.toml vcm --corner tt` on the tree of commit 95802af with the DAC netlist of commit
  7c12fa9). The schematic and the core then changed together, with MiM decaps and 300 um resistors: see the
  recsar_dac layout section (0.634 / 0.292 / 0.571% on the extraction).
- **Comparator offset sigma 4.19 mV, over the plan's 4 mV.** The comp_mm bench (30 draws at tt, both
  outputs loaded as in the converter) gave draws from -8.87 to +7.12 mV (`signoff sim signoff/recsar.toml
  comp_mm --samples 30`, commit b2bad93), where the first comparator offset deck had given 3.46 mV over 40
  draws of the kit's own mismatch models. Cause not found yet: the two decks draw mismatch by different
  means and load the outputs differently; the input pair (6/0.4 um) and the DP/DN-driven devices are the
  first suspects. The converter's offset row (30 draws, within 8 LSB) is the binding one. Cause and fix
  (input pair 6/0.6, 3.31 mV): the recsar_comp section.

## Error model (model/)

- **Separate decks cost 76 CPU-s a run.** The first fit ran the DAC weights, the sampler and the
  comparator (with its .noise copy) as three decks: 12.8, 21.3 and 41.9 CPU-s at tt. Cause: the noise
  copy (DP/DN held through 1 kH inductors) sat in every transient of the comparator deck (33 s), the
  offset bisection ran at a 20 ps step, and the DAC and the sampler each simulated the extracted DAC.
  Fix: .noise in a deck of its own; a 0.1 ns step for the bisection (the offset moved by 0.02 mV, within
  its resolution); the weights taken in the sampler's deck, in its last hold phase; a 10 ns step with
  bypass for that deck (the samples moved by at most 10 uV). About 15 CPU-s a run now.
- **A draw with no regeneration figure.** At ff_hot, draw 4 failed: the decision time at offset +
  15 uV was read on OUTP, and the bisection's resolution (23 uV) had left that input on the other side,
  so OUTN won and the measure found no crossing. Fix: 0.15 mV above the offset, and the winning output
  (the larger of OUTP and OUTN).
- **A first sample off by 0.07 LSB.** With no period before the record, the first sample differed from
  the same phase one record later by 217 uV. Cause: the state at the operating point (top plates and
  input units at the sine's start). Fix: one period before the record.
- **Weights depend on the path they are measured on.** Draw 1 at tt gave SNDR 58.91 / SFDR 69.02 dB
  with the weights switched from a sample at +0.95 V and 59.74 / 76.99 dB from a sample at +36 mV; the
  weight errors (after the gain) moved by up to 0.06 LSB. Cause: the steps depend on the top plates'
  level. Switched from samples at 0.28, -0.79 and 1.18 V (tt, draw 1), the largest weight's error was
  0.012, -0.037 and -0.108 LSB: in proportion to the square of the level (the top plates' junctions
  and comparator gates are not linear), so the step shrinks far from mid-scale, an odd error of the
  converter's transfer. Fix: the level term beta (s_i (1 + beta m_i)), fitted from the largest weight
  switched at two levels in the same run; the steps are read on the path of a conversion near
  mid-scale. About -5e-4 per V^2: 0.2 LSB on the largest weight at full scale.
- **The cubic missed the sampler's higher orders at ss_cold.** With a cubic, the record's residual was
  263 uV rms at ss_cold (18 at ff_hot) and the model's SFDR there 80.2 dB, against the switch bench's
  -72 dBc HD3. Cause: the input units' bottom-plate error is confined to part of the range (Design
  failures, recsar_bootsw), which a cubic cannot follow. Fix: a quintic on samples spread over four
  levels a sign; residual 1.7 uV, SFDR 71.3 dB at ss_cold (nominal; commit aa52606).
- **Figures outside signoff did not repeat.** A timing run of ss_cold draw 17 outside signoff gave SNDR
  58.90 dB where signoff's run gave 58.42 (commit aa52606), from the same header and netlist. Cause: signoff runs ngspice
  with an init of its own (compatibility mode hsa and others), and the mismatch draw differs without it.
  Fix: runs outside signoff point SPICE_USERINIT_DIR at the init that signoff wrote; the draw then
  repeats signoff's (58.42 dB).
