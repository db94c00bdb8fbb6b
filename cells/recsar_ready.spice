* recsar_ready: decision flag and settle one-shot
.subckt recsar_ready OUTP OUTN CLKC VALIDB RDY VDDSW VSSA
* Junction areas and perimeters (ad/as/pd/ps) are those of the intended layout until the block is drawn:
* one finger up to w = 2 um with 0.29 um of diffusion each side, two fingers above that, drain in the middle.
* ---- VALIDB: split detector. Z is precharged high while CLKC is low and left high when CLKC rises;
* XD1 (gate OUTP, source OUTN) or XD2 (gate OUTN, source OUTP) discharges Z only when one output
* is about a threshold voltage (Vtn) above the other, i.e. after the split. A common rise
* or a metastable plateau gives VGS = 0 on both: Z stays high. (A skewed inverter cannot trip above
* VDDSW - |Vtp|, only 0.49 VDDSW at ss_cold: see doc/failures.md.) VALIDB = Z through two inverters.
* XD1/XD2: 0.42/0.15, smallest load on the comparator outputs (about 1 fF each)
XD1 Z OUTP OUTN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2 Z OUTN OUTP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* precharge of Z during reset: back high within 1 ns of CLKC falling
XPZ Z CLKC VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two inverters, second one sized for the logic input and wiring (about 5 fF)
XVP1 VA Z VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XVN1 VA Z VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XVP3 VALIDB VA VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XVN3 VALIDB VA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
* ---- settle one-shot
* CLKC inverter: drives XP0's 6 um gate and the NAND well under 0.2 ns
XIP CKB CLKC VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN CKB CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of X while CLKC is high (CKB low), which may last only about 1 ns after a fast decision:
* 6 um (about 0.7 k at ss_cold, tau 0.3 ns with C0) recharges X past the detector within 0.6 ns, where
* 1 um (tau 1.6 ns) left the settle at 0.2 ns after a 1.5 ns CLKC pulse at ss_cold (doc/failures.md)
XP0 X CKB VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16
* discharge switch at the foot of R0 while CLKC is low
XN0 XR CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R0: 0.35 x 17 um res_high_po (about 16 k, cut from 22 um for the all-timeout conversion at ss_cold) with
* C0 (7 x 7 um nfet gate, about 0.4 pF): Tsettle 7.4 / 7.9 / 8.7 ns at tt / ss_cold / ff_hot after a long
* CLKC pulse, 7.4 / 7.8 / 8.7 ns after a 1.5 ns one and 6.6 / 6.0 / 8.2 ns after 0.6 ns (cell deck, 5 fF loads)
XR0 X XR VSSA sky130_fd_pr__res_high_po w=0.35 l=17
XC0 VSSA X VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7 ad=1.015 as=2.03 pd=7.58 ps=15.16
* detector: weak PMOS against a strong NMOS, trips low (slow-corner compensation, see recsar_delay)
XP1 Y X VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 Y X VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
* NAND(CKB, Y) and output inverter
XP2 TB CKB VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3 TB Y VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 TB CKB N1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3 N1 Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP4 RDY TB VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN4 RDY TB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
.ends recsar_ready
