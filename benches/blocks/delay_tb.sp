delay: timeout one-shot
* Figures (CLKC and TIMEOUT at 50% of VDDSW):
*   timeout1_ns     CLKC rising -> TIMEOUT rising, after a long reset (CLKC low 20 ns)
*   timeout2_ns     the same after a 6.5 ns reset that follows a timeout: after a timeout the loop
*                   lowers CLKC and raises it again only after the settle one-shot (at least 6.5 ns at
*                   ss_cold, the corner of the slowest recharge), so X must be back within that
*   timeout_lo_ns, timeout_hi_ns   the smaller and the larger of the two
*   clear_ns        CLKC falling -> TIMEOUT falling, the larger of the two clears
*   short_max_v     highest TIMEOUT level during a 5 ns CLKC pulse (a decision in time: no timeout)
*   istatic_ua      the cell's own supply current, averaged over 10 ns with CLKC high after the
*                   timeout and over 10 ns with CLKC low, the larger
* CLKC comes from the logic's driver (buf_4, its input a latch's 0.15 ns edge) and carries every load
* that the converter hangs on it: comparator, ready block, this cell, the logic's pins and wiring.
* TIMEOUT drives the logic's two pins and wiring. The cell has a supply of its own, so istatic_ua is
* its current alone.
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/recsar_delay.spice
.include ../../cells/recsar_comp.spice
.include ../../cells/recsar_ready.spice
.csparam vdd={vdd}
VDUT vdut 0 {vdd}
VSW vsw 0 {vdd}
* CLKC: rise 5 ns (long pulse, times out), fall 40; rise 46.5 (after 6.5 ns), fall 80; 5 ns pulse at 100
VQ q 0 pwl(0 0 5n 0 5.15n {vdd} 40n {vdd} 40.15n 0 46.5n 0 46.65n {vdd} 80n {vdd} 80.15n 0
+ 100n 0 100.15n {vdd} 105n {vdd} 105.15n 0 130n 0)
XB q 0 0 vsw vsw clkc sky130_fd_sc_hd__buf_4
X1 clkc to vdut 0 recsar_delay
* TIMEOUT's loads: the logic's nor4b_1 (X_21_, pin A) and nand2_1 (X_61_, pin A, its B is CLKC)
XT1 to 0 0 vsw 0 0 vsw vsw t1y sky130_fd_sc_hd__nor4b_1
XT2 to clkc 0 0 vsw vsw t2y sky130_fd_sc_hd__nand2_1
CWT to 0 2f
* CLKC's other loads: comparator (top plates 1 pF at VREF/2 +- 50 mV), ready block, logic pins
VSP sp 0 {vref/2+0.025}
VSN sn 0 {vref/2-0.025}
RP sp inp 1G
RN sn inn 1G
CP inp 0 1p
CN inn 0 1p
XC inp inn clkc outp outn vsw 0 recsar_comp
XR outp outn clkc vb rdy vsw 0 recsar_ready
CWOP outp 0 12f
CWON outn 0 12f
CWV vb 0 8f
CWR rdy 0 6f
XL1 clkc clkcd 0 0 vsw vsw l1y sky130_fd_sc_hd__or2_1
XL2 clkc 0 0 0 0 vsw vsw l2y sky130_fd_sc_hd__nand3_1
XL3 clkc 0 0 0 vsw vsw l3y sky130_fd_sc_hd__nand2_1
XL4 clkc 0 0 vsw vsw clkcd sky130_fd_sc_hd__dlymetal6s6s_1
XL5 0 0 0 clkc 0 0 vsw vsw l5y sky130_fd_sc_hd__a22o_1
XL6 0 0 0 clkc 0 0 vsw vsw l6y sky130_fd_sc_hd__a22o_1
CWC clkc 0 5f
.control
set num_threads=1
save v(clkc) v(to) i(vdut)
tran 50p 130n
let h = vdd/2
meas tran t1 trig v(clkc) val=$&h rise=1 targ v(to) val=$&h rise=1
meas tran t2 trig v(clkc) val=$&h rise=2 targ v(to) val=$&h rise=2
meas tran c1 trig v(clkc) val=$&h fall=1 targ v(to) val=$&h fall=1
meas tran c2 trig v(clkc) val=$&h fall=2 targ v(to) val=$&h fall=2
meas tran tomax max v(to) from=99n to=130n
meas tran ihi avg i(vdut) from=69n to=79n
meas tran ilo avg i(vdut) from=119n to=129n
let timeout1_ns = t1*1e9
let timeout2_ns = t2*1e9
let timeout_lo_ns = min(timeout1_ns, timeout2_ns)
let timeout_hi_ns = max(timeout1_ns, timeout2_ns)
let clear_ns = max(c1, c2)*1e9
let istatic_ua = max(abs(ihi), abs(ilo))*1e6
echo timeout1_ns = $&timeout1_ns
echo timeout2_ns = $&timeout2_ns
echo timeout_lo_ns = $&timeout_lo_ns
echo timeout_hi_ns = $&timeout_hi_ns
echo clear_ns = $&clear_ns
echo short_max_v = $&tomax
echo istatic_ua = $&istatic_ua
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
