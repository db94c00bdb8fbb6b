* recsar pdmid: power-down raised in the middle of a conversion, then released
* Input vd_13 throughout. Starts in power-down, released 5 ns after the first CLK rising edge.
*   j = 1, 2     conversions; j = 2 is the reference code
*   1731 ns      PD rises 60 ns into conversion 3 (CLK fell at 1671 ns), in the middle of its decisions
*   2026 ns      PD falls (50%), 5 ns after the CLK rising edge of j = 4, 495 ns before the sampling edge
*                of j = 5, whose conversion window ends 1 us after release
* Prints rawword_j and eocok_j for j = 1, 2, 3, 5 and eoc3_after_pd (EOC 20 ns after PD rose, expected 0:
* the isolation holds it low). The post script prints pdmid_error_lsb = |code_5 - code_2|.
.param vdd=1.8 vref=1.5 clkdel=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 pwl(0 {vdd} 25n {vdd} 27n 0 1730n 0 1732n {vdd} 2025n {vdd} 2027n 0)
Bvinp vinp_s 0 V = {vref}/2 + 5.5*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - 5.5*{vref}/16
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(word)
tran 1n 3020n 0 5n
let vh = v(half)[0]
foreach j 1 2 3 5
  let tr = 510e-9 + $j*500e-9
  meas tran wv find v(word) at=$&tr
  meas tran eocv find v(eoc) at=$&tr
  let eocok = eocv gt vh
  echo "rawword_$j = $&wv"
  echo "eocok_$j = $&eocok"
end
meas tran e3 find v(eoc) at=1751n
let eoc3_after_pd = e3 gt vh
echo "eoc3_after_pd = $&eoc3_after_pd"
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
