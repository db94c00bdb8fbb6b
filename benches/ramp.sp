* recsar ramp: supplies ramped from zero with PD low and CLK running
* VDDA and VREF (and with them the CLK source's high level) rise from 0 V at 1 ns to their corner values
* at 1 us, linearly; PD stays low throughout, the input is vd_13. The judged conversion samples from
* 1521 ns and its window ends 2021 ns, 2 us after the ramp began (j = 3); the reference is the next
* conversion of the same input (j = 4). Prints rawword_j and eocok_j for j = 3, 4; the post script prints
* ramp_error_lsb = |code_3 - code_4|.
.param vdd=1.8 vref=1.5 clkdel=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/recsar.spice
* supplies: ramp factor 0..1 from 1 ns to 1 us
Vramp ramp 0 pwl(0 0 1n 0 1000n 1)
Rramp ramp 0 1meg
Bdda vdda_s 0 V = {vdd}*v(ramp)
Rdda vdda_s VDDA 100
Bref vref_s 0 V = {vref}*v(ramp)
Rref vref_s VREF 100
* CLK: the fixture's clock (50% points at 21 + 500 j ns and 171 + 500 j ns), scaled with the supply
Vclk0 clk0 0 pulse(0 1 {20n+clkdel} 2n 2n 148n 500n)
Rclk0 clk0 0 1meg
Bclk CLK 0 V = {vdd}*v(ramp)*v(clk0)
Vpd PD 0 0
Rinp vinp_s VINP 1k
Rinn vinn_s VINN 1k
Bvinp vinp_s 0 V = ({vref}/2 + 5.5*{vref}/16)*v(ramp)
Bvinn vinn_s 0 V = ({vref}/2 - 5.5*{vref}/16)*v(ramp)
Vhalf half 0 {vdd/2}
Rhalf half 0 1meg
Bword word 0 V = 2048*u(v(RAW11)-{vdd/2}) + 1024*u(v(RAW10)-{vdd/2}) + 512*u(v(RAW9)-{vdd/2})
+ + 256*u(v(RAW8)-{vdd/2}) + 128*u(v(RAW7)-{vdd/2}) + 64*u(v(RAW6)-{vdd/2}) + 32*u(v(RAW5)-{vdd/2})
+ + 16*u(v(RAW4)-{vdd/2}) + 8*u(v(RAW3)-{vdd/2}) + 4*u(v(RAW2)-{vdd/2}) + 2*u(v(RAW1)-{vdd/2})
+ + u(v(RAW0)-{vdd/2})
Rword word 0 1meg
XDUT VINP VINN CLK PD EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ VDDA VREF 0 VDDSW SLEEP AWAKE recsar_core
.options klu trtol=3
* the step pacer of benches/fixture.sp (see there)
Bpgate pgate 0 V = 0.125*(1+tanh((0.9*{vdd}-v(CLK))/0.02))*(1+tanh(({vdd}/2-v(EOC))/0.05))*
+ (1+tanh((v(xdut.xctl.en)-{vdd}/2)/0.05))
Rpgate pgate 0 1meg
Bpace1 pace1 0 V = v(pgate)*sin(2*pi*time/1.6e-9)
Cpace1 pace1 0 1p
Bpace2 pace2 0 V = v(pgate)*cos(2*pi*time/1.6e-9)
Cpace2 pace2 0 1p
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(word)
tran 1n 2520n 0 5n
let vh = v(half)[0]
foreach j 3 4
  let tr = 510e-9 + $j*500e-9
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
