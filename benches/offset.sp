* recsar offset: four DC inputs across more than half the range, one conversion each, for the offset
* under mismatch (signoff draws the seeds). Conversions 0..3 take vd_k = (k - 7.5) VREF/8 for k = 3, 6,
* 9, 12 (-0.5625..+0.5625 VREF, a span of 1.125 VREF); there is no warm-up conversion: the loop is reset by
* the first sampling phase, and the switches' and DAC's states at the operating point are their sleep
* states. The post script fits the line through the four codes and prints offset_lsb, its code at vd = 0
* minus 511.5.
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 0
* input index k as a voltage (7.5 is vd = 0)
Vk kidx 0 pwl(0 3 180n 3 181n 6 680n 6 681n 9 1180n 9 1181n 12)
Rk kidx 0 1meg
Bvinp vinp_s 0 V = {vref}/2 + (v(kidx) - 7.5)*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - (v(kidx) - 7.5)*{vref}/16
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(kidx)
save v(word)
tran 1n 2020n
let vh = v(half)[0]
let j = 0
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
.endc
.end
