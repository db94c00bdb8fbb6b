* recsar wake: power-down current and the first conversion after power-down release.
* Input vd_13 = 5.5 VREF/8 throughout. CLK rises (50%) at 21 + 500 j ns.
*   j = 0        a conversion, which leaves EOC, RAW and most CTL bits high (isolation is exercised)
*   505 ns       PD rises; CLK keeps running
*   3000-4000 ns ipd_ua: VDDA and VREF from their sources, averaged (PD high for 2.5 us before it)
*   4021 ns      PD falls (50%): release on the CLK rising edge of j = 8, 500 ns before the judged
*                sampling edge (j = 9), whose conversion ends 1 us after release
*   (each code is read 20 ns before the next CLK rising edge; conversion 0's before PD rises)
*   j = 9        first code; j = 17 (eight more conversions) settled code; wake_error_lsb = |first - settled|
*   9015 ns      PD rises again; 11221 ns PD falls (50%), 300 ns before the sampling edge of j = 23
*   j = 23       wake300_error_lsb = |code - settled| (the stretch row)
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 pwl(0 0 504n 0 506n {vdd} 4020n {vdd} 4022n 0 9014n 0 9016n {vdd} 11220n {vdd} 11222n 0)
Bvinp vinp_s 0 V = {vref}/2 + 5.5*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - 5.5*{vref}/16
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(word) i(vdda) i(vref)
tran 1n 12020n
let vh = v(half)[0]
let isup = i(vdda) + i(vref)
meas tran ipd avg isup from=3000n to=4000n
let ipd_ua = -ipd*1e6
echo "ipd_ua = $&ipd_ua"
foreach j 0 9 17 23
  let tr = 500e-9 + $j*500e-9
  meas tran wv find v(word) at=$&tr
  meas tran eocv find v(eoc) at=$&tr
  let eocok = eocv gt vh
  echo "rawword_$j = $&wv"
  echo "eocok_$j = $&eocok"
end
.endc
.end
