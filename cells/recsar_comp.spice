* recsar_comp: double-tail dynamic comparator with buffered outputs
* Drawn by layout/comp.tcl (mirror halves; LVS merges the parallel pieces): each input device as two
* 3/0.6 fingers in a cross-quad, XT1, XT2, XIP and XIN as two halves, XCP/XCN as nf 2. Its extraction
* (C only) brings the junctions and the wiring; the schematic carries neither for the devices below
* that have no ad/as.
.subckt recsar_comp INP INN CLKC OUTP OUTN VDDSW VSSA
* ---- first stage: integrating preamp
* tail switch: 4/0.15, a switch only (deep triode), so the 0.75 V input common mode keeps the
* pair on at ss_cold
XT1 TAIL CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: 6/0.6 (3.6 um2). Its Vt mismatch reaches the input 1:1 and was 94% of the offset's variance
* at 6/0.4. Kit sigma 3.356 mV um / sqrt(WL), times 1.10 at L = 0.6 (1.15 at 0.4): 1.98 mV a device,
* 2.8 mV for the pair (3.6 at 6/0.4). W kept, so the overlap part of the gate load stays: 7.9 fF a side
* in reset (6.3 at 6/0.4), 26.6 fF decided (18.3). Regular Vt: its A_VT is 0.6x the lvt's
XM1 DP INP TAIL VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 DN INN TAIL VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* precharge: 1/0.15 recharges DP/DN (about 45 fF) in well under 1 ns of reset
XP1 DP CLKC VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 DN CLKC VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integration capacitors: nfet gates in inversion over the integration, which they lengthen for noise.
* 3.2/1 (about 27 fF): the drawn DP/DN carry about 7 fF of wiring and junctions besides, so DP/DN hold
* about 49 fF in all (.ac into DP at 1.2 V, tt), as the 4/1 gates alone gave the undrawn schematic;
* 4/1 on the extraction took the decision to 5.1 ns at ss_cold (budget 5)
XCP VSSA DP VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.2 l=1
XCN VSSA DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.2 l=1
* ---- clock inverter for the latch tail: drives one 2 um PMOS gate
XIP CLKB CLKC VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIN CLKB CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ---- second stage: latch
* latch tail: 2/0.15, enough current for a 3.3 ns decision at ss_cold on this schematic (4.3 ns on the
* drawn layout's extraction, budget 5 ns)
XT2 TL CLKB VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=2 l=0.15
* cross-coupled pair: 1/0.3; L = 0.3 showed no offset gain over 0.15 (3.02 vs 3.00 mV, 40 draws)
* and costs some speed (decision still 3.3 ns at ss_cold): a candidate to shorten. The PMOS reach the
* input at 0.041 mV/mV: 0.43 mV a device; the NMOS at 0.0004
XLP1 LP LN TL VDDSW sky130_fd_pr__pfet_01v8 w=1 l=0.3
XLP2 LN LP TL VDDSW sky130_fd_pr__pfet_01v8 w=1 l=0.3
XLN1 LP LN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3
XLN2 LN LP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3
* DP/DN-driven reset/transfer devices: 2/0.3; with 1/0.15 the offset sigma was 4.2 mV (20 draws),
* with 2/0.3 it is 3.5 mV (40 draws): their Vt mismatch adds directly at DP/DN, reaching the input
* at 0.081 mV/mV (the preamp's gain at their trip, about 12): 0.50 mV a device
XR1 LP DP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3
XR2 LN DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3
* ---- output buffers, one pair a side, identical: the first inverter (0.42/0.15 n, 0.84/0.15 p, about
* 1.5 fF of gate) is the latch node's only load besides the latch; the second (1/0.15 n, 2/0.15 p)
* drives the logic's inputs and the ready detector (about 15 fF) in about 0.1 ns
XBP1 BP LP VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XBN1 BP LP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP2 OUTP BP VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=2 l=0.15
XBN2 OUTP BP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
XBP3 BN LN VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XBN3 BN LN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP4 OUTN BN VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=2 l=0.15
XBN4 OUTN BN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends recsar_comp
