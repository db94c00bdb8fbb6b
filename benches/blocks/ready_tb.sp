ready: decision flag and settle one-shot
* Figures (edges at 50% of VDDSW):
*   settle_long_ns   CLKC falling -> RDY rising after a 24 ns CLKC pulse (a late decision)
*   settle_fast_ns   the same after a 1 ns CLKC pulse (a fast decision) that follows a full settle, so
*                    that the one-shot's node is recharged only within that pulse
*   settle_ns        the smaller of the two
*   rdy_clear_ns     CLKC rising -> RDY falling, the larger of two
*   validb_plateau_min   lowest VALIDB over 14.5 ns on which OUTP and OUTN sit together at 0.7 VDDSW
*                    (the outputs' common rise and a metastable plateau), as a share of VDDSW
*   valid_ns         OUTP crossing 0.75 VDDSW on the split after the plateau -> VALIDB falling
*   validb_reset_ns  CLKC falling -> VALIDB rising, the larger of the long and the fast pulse
* OUTP and OUTN come from sources behind 2 kOhm and 2 fF, the comparator's output inverter (1/0.15 n,
* 2/0.15 p) and its drains, with 0.15 ns edges; they are loaded by the logic's pins and wiring. They fall
* 0.3 ns after CLKC falls, as the comparator's reset takes them. CLKC comes from the logic's driver (buf_4)
* and carries every load the converter hangs on it; VALIDB and RDY drive the logic's pins and wiring.
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/recsar_ready.spice
.include ../../cells/recsar_comp.spice
.include ../../cells/recsar_delay.spice
.csparam vdd={vdd}
VDUT vdut 0 {vdd}
VSW vsw 0 {vdd}
* CLKC: 2-26 ns (the plateau case), then 40-41 ns (a fast decision, X discharged since 26 ns), then low
VQ q 0 pwl(0 0 2n 0 2.15n {vdd} 26n {vdd} 26.15n 0 40n 0 40.15n {vdd} 41n {vdd} 41.15n 0 70n 0)
XB q 0 0 vsw vsw clkc sky130_fd_sc_hd__buf_4
* outputs: common rise to 0.7 VDDSW at 2.5-3.5 ns, plateau to 18 ns, split; reset 0.3 ns after CLKC
* falls; the fast decision splits 0.4 ns after CLKC rises
VOP op 0 pwl(0 0 2.5n 0 3.5n {0.7*vdd} 18n {0.7*vdd} 18.15n {vdd} 26.45n {vdd} 26.6n 0
+ 40.55n 0 40.7n {vdd} 41.45n {vdd} 41.6n 0 70n 0)
VON on 0 pwl(0 0 2.5n 0 3.5n {0.7*vdd} 18n {0.7*vdd} 18.15n 0 70n 0)
ROP op outp 2k
RON on outn 2k
COP outp 0 2f
CON outn 0 2f
X1 outp outn clkc vb rdy vdut 0 recsar_ready
* OUTP/OUTN loads: the logic's nor4b_1 (X_21_, B and C), nor2_1 (X_56_, B), nor3b_1 (X_60_, B = OUTN,
* C_N = OUTP), a22oi_1 (X_57_, B2 = OUTN), and 2.5 fF of wiring each
XO1 to outp outn rdy 0 0 vsw vsw o1y sky130_fd_sc_hd__nor4b_1
XO2 vb outp 0 0 vsw vsw o2y sky130_fd_sc_hd__nor2_1
XO3 vb outn outp 0 0 vsw vsw o3y sky130_fd_sc_hd__nor3b_1
XO4 0 0 0 outn 0 0 vsw vsw o4y sky130_fd_sc_hd__a22oi_1
CWOP outp 0 2.5f
CWON outn 0 2.5f
* VALIDB loads: and3_1 (X_22_, A), nor2_1 (X_56_ above), nor3b_1 (X_60_ above), 2.5 fF of wiring
XV1 vb 0 0 0 0 vsw vsw v1y sky130_fd_sc_hd__and3_1
CWV vb 0 2.5f
* RDY loads: nor4b_1 (X_21_ above, D_N), a21oi_1 (X_53_, B1), 2 fF of wiring
XR1 0 0 rdy 0 0 vsw vsw r1y sky130_fd_sc_hd__a21oi_1
CWR rdy 0 2f
* CLKC's other loads: comparator (top plates 1 pF at VREF/2 +- 50 mV, its outputs loaded as OUTP/OUTN),
* timeout one-shot (TIMEOUT loaded by the nor4b_1 above and the nand2_1 below), logic pins and wiring
VSP sp 0 {vref/2+0.025}
VSN sn 0 {vref/2-0.025}
RP sp inp 1G
RN sn inn 1G
CP inp 0 1p
CN inn 0 1p
XC inp inn clkc cop con vsw 0 recsar_comp
CWCP cop 0 12f
CWCN con 0 12f
XD clkc to vsw 0 recsar_delay
XT2 to clkc 0 0 vsw vsw t2y sky130_fd_sc_hd__nand2_1
CWT to 0 2f
XL1 clkc clkcd 0 0 vsw vsw l1y sky130_fd_sc_hd__or2_1
XL2 clkc 0 0 0 0 vsw vsw l2y sky130_fd_sc_hd__nand3_1
XL3 clkc 0 0 0 vsw vsw l3y sky130_fd_sc_hd__nand2_1
XL4 clkc 0 0 vsw vsw clkcd sky130_fd_sc_hd__dlymetal6s6s_1
XL5 0 0 0 clkc 0 0 vsw vsw l5y sky130_fd_sc_hd__a22o_1
XL6 0 0 0 clkc 0 0 vsw vsw l6y sky130_fd_sc_hd__a22o_1
CWC clkc 0 5f
.control
set num_threads=1
save v(clkc) v(rdy) v(vb) v(outp) v(x1.x)
tran 50p 70n
let h = vdd/2
let h75 = 0.75*vdd
meas tran s1 trig v(clkc) val=$&h fall=1 targ v(rdy) val=$&h rise=1
meas tran s2 trig v(clkc) val=$&h fall=2 targ v(rdy) val=$&h rise=2
meas tran r1 trig v(clkc) val=$&h rise=1 targ v(rdy) val=$&h fall=1
meas tran r2 trig v(clkc) val=$&h rise=2 targ v(rdy) val=$&h fall=2
meas tran vbmin min v(vb) from=3.5n to=18n
meas tran tval trig v(outp) val=$&h75 rise=1 targ v(vb) val=$&h fall=1
meas tran v1 trig v(clkc) val=$&h fall=1 targ v(vb) val=$&h rise=1
meas tran v2 trig v(clkc) val=$&h fall=2 targ v(vb) val=$&h rise=2
meas tran xpk max v(x1.x) from=40n to=42n
let settle_long_ns = s1*1e9
let settle_fast_ns = s2*1e9
let settle_ns = min(settle_long_ns, settle_fast_ns)
let rdy_clear_ns = max(r1, r2)*1e9
let validb_plateau_min = vbmin/vdd
let valid_ns = tval*1e9
let validb_reset_ns = max(v1, v2)*1e9
let x_fast_peak = xpk/vdd
echo settle_long_ns = $&settle_long_ns
echo settle_fast_ns = $&settle_fast_ns
echo settle_ns = $&settle_ns
echo rdy_clear_ns = $&rdy_clear_ns
echo validb_plateau_min = $&validb_plateau_min
echo valid_ns = $&valid_ns
echo validb_reset_ns = $&validb_reset_ns
echo x_fast_peak = $&x_fast_peak
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
