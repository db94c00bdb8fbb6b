* recsar wake: power-down current and the first conversion after power-down release
* The macro's sleep whole: the converter core (the fixture) and the encoder's always-on part (its DOUT
* isolation cells on VDDA, SLEEP from the control); the encoder's core sits on the gated VDDSW, which is
* off in power-down, and is left out for cost (its inputs DOUT_SW follow VDDSW, as its outputs do).
* Input vd_13 = 5.5 VREF/8 throughout. CLK rises (50%) at 21 + 500 j ns.
*   0 ns         operating point in power-down: a sleep of unbounded length; PD released 5 ns after the
*                first CLK rising edge (26 ns), 495 ns before the sampling edge of j = 1
*   j = 1        the first conversion after that sleep (wake_op_error_lsb, against the settled code);
*                it leaves EOC, RAW and most CTL bits high (isolation is exercised)
*   1005 ns      PD rises; CLK keeps running
*   3010-4010 ns ipd_ua: VDDA and VREF from their sources, averaged (PD high for 2 us before it); its
*                parts ipd_vdda_ua, ipd_vref_ua, and ipd_enc_ua (the encoder's isolation cells, inside
*                the VDDA part)
*   4026 ns      PD falls (50%): release 5 ns after the CLK rising edge of j = 8, 495 ns before the
*                judged sampling edge (j = 9), whose conversion window ends 1 us after release
*   (each code is read 21 ns before the next CLK rising edge: conversion 1 before PD rises at 1005 ns)
*   4026-4520 ns q_wake_vdda_pc, q_wake_vref_pc: the charge each source gives from release to the
*                judged sampling edge, above the sleep current (VDDSW's refill, VCM's recovery)
*   j = 9        first code; j = 17 (eight more conversions) settled code; wake_error_lsb = |first - settled|
*   9015 ns      PD rises again; 11221 ns PD falls (50%), 300 ns before the sampling edge of j = 23
*                (PD high 2.2 us)
*   j = 23       wake300_error_lsb = |code - settled| (the stretch row)
* Writes wake_wave.txt (CLK, PD, VDDSW, EOC, the supply current) for the datasheet's wake-up plot.
.param vdd=1.8 vref=1.5 clkdel=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 pwl(0 {vdd} 25n {vdd} 27n 0 1004n 0 1006n {vdd} 4025n {vdd} 4027n 0 9014n 0 9016n {vdd}
+ 11220n {vdd} 11222n 0)
Bvinp vinp_s 0 V = {vref}/2 + 5.5*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - 5.5*{vref}/16
* the encoder's always-on part as the macro joins it (cells/recsar.spice), its supply read through a
* 0 V source; its inputs DOUT_SW at VDDSW (the gated core's outputs)
Vencai VDDA encai 0
XENCA SLEEP DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ VDDSW VDDSW VDDSW VDDSW VDDSW VDDSW VDDSW VDDSW VDDSW VDDSW encai 0 recsar_enc_aon
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(word) i(vdda) i(vref) i(vencai) v(pd) v(VDDSW)
tran 1n 12020n 0 5n
let vh = v(half)[0]
let isup = i(vdda) + i(vref)
wrdata wake_wave.txt v(clk) v(pd) v(VDDSW) v(eoc) isup
meas tran ipd avg isup from=3010n to=4010n
let ipd_ua = -ipd*1e6
echo "ipd_ua = $&ipd_ua"
meas tran ipda avg i(vdda) from=3010n to=4010n
meas tran ipdr avg i(vref) from=3010n to=4010n
meas tran ipde avg i(vencai) from=3010n to=4010n
let ipd_vdda_ua = -ipda*1e6
let ipd_vref_ua = -ipdr*1e6
let ipd_enc_ua = ipde*1e6
echo "ipd_vdda_ua = $&ipd_vdda_ua"
echo "ipd_vref_ua = $&ipd_vref_ua"
echo "ipd_enc_ua = $&ipd_enc_ua"
meas tran qa integ i(vdda) from=4026n to=4520n
meas tran qr integ i(vref) from=4026n to=4520n
let q_wake_vdda_pc = (-qa + ipda*494e-9)*1e12
let q_wake_vref_pc = (-qr + ipdr*494e-9)*1e12
echo "q_wake_vdda_pc = $&q_wake_vdda_pc"
echo "q_wake_vref_pc = $&q_wake_vref_pc"
foreach j 1 9 17 23
  let tr = 500e-9 + $j*500e-9
  meas tran wv find v(word) at=$&tr
  meas tran eocv find v(eoc) at=$&tr
  let eocok = eocv gt vh
  echo "rawword_$j = $&wv"
  echo "eocok_$j = $&eocok"
end
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
