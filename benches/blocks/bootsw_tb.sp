bootsw: sampling switch pair on the DAC
* Figures (1 LSB = 2 VREF / 1024 = 2.93 mV):
*   ron_ohm          largest on-resistance of the P switch over VIN = 0, 0.25 ... 1.5 V (run 1: VIN an
*                    ideal ramp during one track phase, TOPP forced 10 mV above it; Ron = 10 mV / I)
*   track_err_lsb    largest |top plate - input| at the end of tracking (0.5 ns before CLK falls) after
*                    full-scale steps (0 -> VREF on one side, VREF -> 0 on the other, then back) at the
*                    start of a 150 ns track phase, each input behind 1 kOhm (run 2)
*   droop_lsb        largest change of either top plate over the 350 ns hold, measured from 30 ns after
*                    the sampling instant (the DAC's input units have returned) to the end of the window
*                    and scaled to 350 ns: inputs held at the sampled level, in one period with the DAC
*                    at rest (|VDS| = 0), in two with its three largest weights switched 4 ns after the
*                    sampling instant towards mid-scale, so that each switch holds |VDS| of about 0.6 V
*                    one way and then the other
*   idd_ua           VDDAI current of the pair, averaged over the three periods of run 2
*   ipd_ua           VDDAI current of the pair in power-down, SAMP held at mid-rail (run 3)
*   g_pd_max_v       highest switch gate level in power-down (must stay low)
*   track_first_lsb  tracking error of the first track phase after power-down is released
* The switches sit on the DAC (recsar_dac, both arrays, its drivers in the reset pattern, its input
* units on VINP/VINN while sampling) and the comparator's inputs, as in cells/recsar.spice. SAMP comes
* from the logic's and2_1 (X_5_ of the always-on part) fed by CLK with 2 ns edges; PD from a source with
* 1 ns edges, loaded by the DAC, the pair and the power gate's input (5 fF).
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/recsar_bootsw.spice
.include ../../cells/recsar_dac.spice
.include ../../cells/recsar_comp.spice
.csparam vdd={vdd}
.csparam vref={vref}
VDD vddai 0 {vdd}
VAON vaon 0 {vdd}
VREF vrefi 0 {vref}
VSW vsw 0 {vdd}
XSWP vinp topp samp pd vddai 0 recsar_bootsw
XSWN vinn topn samp pd vddai 0 recsar_bootsw
XDAC topp topn
+ ctlp10 ctlp9 ctlp8 0 0 0 0 0 0 0 0
+ ctln10 ctln9 ctln8 0 0 0 0 0 0 0 0
+ samp pd vinp vinn vrefi 0 recsar_dac
XCMP topp topn 0 cop con vsw 0 recsar_comp
CCOP cop 0 12f
CCON con 0 12f
* SAMP from the logic's and2_1 (EN high), 1.5 fF of wiring
VCLK clk 0 0
XSA vaon clk 0 0 vaon vaon samp sky130_fd_sc_hd__and2_1
CWS samp 0 1.5f
VPD pd 0 0
CPDL pd 0 5f
* DAC bits: the three largest weights (CTLP moves TOPP down and TOPN up, CTLN the reverse)
VC10 ctlp10 0 0
VC9 ctlp9 0 0
VC8 ctlp8 0 0
VN10 ctln10 0 0
VN9 ctln9 0 0
VN8 ctln8 0 0
* inputs: ideal sources behind 1 kOhm
VSRCP srcp 0 0
VSRCN srcn 0 0
RSRCP srcp vinp 1k
RSRCN srcn vinn 1k
* run 1: TOPP forced 10 mV above VINP through VM (RF 1 mOhm), else left free (RF 1 TOhm)
EOUT nf 0 vinp 0 1
VM vout2 nf 0.01
RF vout2 topp 1e12
.control
set num_threads=1
let vd = vdd
let vh = vdd/2
let lsb = 2*vref/1024
* ---------------- run 1: Ron ------------------------------------------------------------------------
alter RSRCP r=1m
alter RF r=1m
alter VCLK pwl = [ 0 0 95n 0 97n $&vd 245n $&vd 247n 0 ]
alter VSRCP pwl = [ 0 0 100n 0 240n 1.5 ]
alter VSRCN dc = 0.75
save i(vm) v(vinp)
tran 0.5n 250n
let ron = 0.01/(abs(i(vm))+1e-15)
meas tran r000 find ron at=100n
meas tran r025 find ron at=123.333n
meas tran r050 find ron at=146.667n
meas tran r075 find ron at=170n
meas tran r100 find ron at=193.333n
meas tran r125 find ron at=216.667n
meas tran r150 find ron at=240n
let ronv = vector(7)
let ronv[0] = r000
let ronv[1] = r025
let ronv[2] = r050
let ronv[3] = r075
let ronv[4] = r100
let ronv[5] = r125
let ronv[6] = r150
let ron_ohm = vecmax(ronv)
echo ron_ohm = $&ron_ohm
destroy all
* ---------------- run 2: 2 MS/s, track and hold ------------------------------------------------------
* CLK high 150 ns a period (50% points at 51 + 500 k and 201 + 500 k ns); the inputs step 1 ns after
* CLK rises: 0 -> VREF on P (VREF -> 0 on N), back, and again. Holds: the first at rest, the second with
* CTLN of the three largest weights high (P held at 0 V moves up), the third with CTLP (P at VREF, down)
alter RSRCP r=1k
alter RF r=1e12
alter VSRCN dc = 0
alter VCLK pwl = [ 0 0 50n 0 52n $&vd 200n $&vd 202n 0 550n 0 552n $&vd 700n $&vd 702n 0 1050n 0 1052n $&vd 1200n $&vd 1202n 0 ]
alter VSRCP pwl = [ 0 0 51n 0 53n 1.5 551n 1.5 553n 0 1051n 0 1053n 1.5 ]
alter VSRCN pwl = [ 0 1.5 51n 1.5 53n 0 551n 0 553n 1.5 1051n 1.5 1053n 0 ]
alter VN10 pwl = [ 0 0 705n 0 705.2n $&vd 1040n $&vd 1040.2n 0 ]
alter VN9 pwl = [ 0 0 705n 0 705.2n $&vd 1040n $&vd 1040.2n 0 ]
alter VN8 pwl = [ 0 0 705n 0 705.2n $&vd 1040n $&vd 1040.2n 0 ]
alter VC10 pwl = [ 0 0 1205n 0 1205.2n $&vd 1540n $&vd 1540.2n 0 ]
alter VC9 pwl = [ 0 0 1205n 0 1205.2n $&vd 1540n $&vd 1540.2n 0 ]
alter VC8 pwl = [ 0 0 1205n 0 1205.2n $&vd 1540n $&vd 1540.2n 0 ]
save v(topp) v(topn) v(samp) i(vdd)
tran 0.5n 1560n
meas tran p1 find v(topp) at=199.5n
meas tran n1 find v(topn) at=199.5n
meas tran p2 find v(topp) at=699.5n
meas tran n2 find v(topn) at=699.5n
let ev = vector(4)
let ev[0] = abs(p1 - 1.5)
let ev[1] = abs(n1)
let ev[2] = abs(p2)
let ev[3] = abs(n2 - 1.5)
let track_err_lsb = vecmax(ev)/lsb
meas tran a1p find v(topp) at=231n
meas tran b1p find v(topp) at=546n
meas tran a1n find v(topn) at=231n
meas tran b1n find v(topn) at=546n
meas tran a2p find v(topp) at=731n
meas tran b2p find v(topp) at=1039n
meas tran a2n find v(topn) at=731n
meas tran b2n find v(topn) at=1039n
meas tran a3p find v(topp) at=1231n
meas tran b3p find v(topp) at=1539n
meas tran a3n find v(topn) at=1231n
meas tran b3n find v(topn) at=1539n
let dv = vector(6)
let dv[0] = abs(b1p - a1p)*350/315
let dv[1] = abs(b1n - a1n)*350/315
let dv[2] = abs(b2p - a2p)*350/308
let dv[3] = abs(b2n - a2n)*350/308
let dv[4] = abs(b3p - a3p)*350/308
let dv[5] = abs(b3n - a3n)*350/308
let droop_lsb = vecmax(dv)/lsb
let vds_mid = abs(a2p)
meas tran iavg avg i(vdd) from=51n to=1551n
let idd_ua = -iavg*1e6
echo track_err_lsb = $&track_err_lsb
echo droop_lsb = $&droop_lsb
echo vds_mid_v = $&vds_mid
echo idd_ua = $&idd_ua
destroy all
* ---------------- run 3: power-down, then release ----------------------------------------------------
* PD high from the start (operating point in power-down), SAMP's CLK at mid-rail; PD falls at 600 ns;
* CLK rises at 1000 ns and falls at 1150 ns, the input having stepped 0 -> 1.5 V at 1001 ns
alter VPD pwl = [ 0 $&vd 600n $&vd 601n 0 ]
alter VCLK pwl = [ 0 $&vh 600n $&vh 600.5n 0 1000n 0 1002n $&vd 1150n $&vd 1152n 0 ]
alter VC10 pwl = [ 0 0 1n 0 ]
alter VC9 pwl = [ 0 0 1n 0 ]
alter VC8 pwl = [ 0 0 1n 0 ]
alter VN10 pwl = [ 0 0 1n 0 ]
alter VN9 pwl = [ 0 0 1n 0 ]
alter VN8 pwl = [ 0 0 1n 0 ]
alter VSRCP pwl = [ 0 0 1001n 0 1003n 1.5 ]
alter VSRCN pwl = [ 0 1.5 1001n 1.5 1003n 0 ]
save v(topp) v(samp) i(vdd) v(xswp.g) v(xswn.g)
tran 0.5n 1200n
meas tran ipd avg i(vdd) from=300n to=600n
let ipd_ua = -ipd*1e6
meas tran gpp max v(xswp.g) from=10n to=600n
meas tran gpn max v(xswn.g) from=10n to=600n
let g_pd_max_v = max(gpp, gpn)
meas tran vw find v(topp) at=1149.5n
let track_first_lsb = abs(vw - 1.5)/lsb
echo ipd_ua = $&ipd_ua
echo g_pd_max_v = $&g_pd_max_v
echo track_first_lsb = $&track_first_lsb
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
