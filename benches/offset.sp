* recsar offset: the offset under mismatch, and the first conversion after release
* Starts as the macro does: operating point in power-down, PD held through the CLK rising edge at 21 ns
* and released 5 ns after it. Conversions 1..3 (sampled from 521, 1021 and 1521 ns) take +x, -x, +x
* with x = 0.5625 VREF (k = 12 and 3 of vd = (k - 7.5) VREF/8): the post script takes the offset from
* the second and third (the line's code at vd = 0 minus 511.5; the inputs are 1.125 VREF apart) and
* holds the first, the first conversion after release, against the third. signoff draws the seeds.
.param vdd=1.8 vref=1.5 clkdel=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 pwl(0 {vdd} 25n {vdd} 27n 0)
* input index k as a voltage (7.5 is vd = 0)
Vk kidx 0 pwl(0 12 680n 12 681n 3 1180n 3 1181n 12)
Rk kidx 0 1meg
Bvinp vinp_s 0 V = {vref}/2 + (v(kidx) - 7.5)*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - (v(kidx) - 7.5)*{vref}/16
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(kidx) v(word)
tran 1n 2020n 0 5n
let vh = v(half)[0]
let j = 1
while j le 3
  let t0 = 120e-9 + j*500e-9
  let ts = 165e-9 + j*500e-9
  let tr = 510e-9 + j*500e-9
  meas tran tc trig v(clk) val=$&vh fall=1 td=$&t0 targ v(eoc) val=$&vh rise=1 td=$&t0
  meas tran kk find v(kidx) at=$&ts
  let vdlsb = (kk - 7.5)*64
  meas tran wv find v(word) at=$&tr
  meas tran eocv find v(eoc) at=$&tr
  let eocok = eocv gt vh
  let tcns = tc*1e9
  echo "rawword_$&j = $&wv"
  echo "vdlsb_$&j = $&vdlsb"
  echo "tconv_$&j = $&tcns"
  echo "eocok_$&j = $&eocok"
  let j = j + 1
end
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
