* recsar_delay: timeout one-shot
.subckt recsar_delay CLKC TIMEOUT VDDSW VSSA
* Junction areas and perimeters (ad/as/pd/ps) are those of the intended layout until the block is drawn:
* one finger up to w = 2 um with 0.29 um of diffusion each side, two fingers above that, drain in the middle.
* precharge of X while CLKC is low: about 1 k x 0.4 pF, recharged well within an 8 ns reset
XP0 X CLKC VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharge switch at the foot of R0: on-resistance (about 2 k) small against R0
XN0 XR CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R0: 0.35 x 23 um res_high_po, 66 squares of 325 ohm plus heads (about 22 k): sets the delay with C0.
* Cut from 38 um so that twelve timeouts and their settles end 30 ns before the next sampling phase at
* ss_cold: 9.5 / 11.0 / 9.7 ns at tt / ss_cold / ff_hot (delay block bench), against the comparator's
* 4.3 ns at 1.5 mV at ss_cold (drawn, extracted). Its positive TC and C0's gate capacitance pull against the detector below.
XR0 X XR VSSA sky130_fd_pr__res_high_po w=0.35 l=23
* C0: 7 x 7 um nfet gate capacitor, about 0.4 pF in inversion (49 um2 of gate oxide)
XC0 VSSA X VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7 ad=1.015 as=2.03 pd=7.58 ps=15.16
* detector: minimum PMOS against a 4 um NMOS, so it trips below VDDSW/2, where the
* slow-corner threshold shift offsets the slow-corner RC (the spread fell from 1.36x to 1.12x)
XP1 Y X VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 Y X VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
* NAND(CLKC, Y): minimum-ish, drives only the output inverter
XP2 TB CLKC VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3 TB Y VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 TB CLKC N1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3 N1 Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* output inverter: drives the logic's input and wiring (about 5 fF) in well under 1 ns
XP4 TIMEOUT TB VDDSW VDDSW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN4 TIMEOUT TB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
.ends recsar_delay
