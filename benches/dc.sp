* recsar dc: sixteen DC inputs and vd = 0, one conversion each, at the corner signoff gives
* Conversion j (j = 0 warm-up, 1..16 the inputs vd_k = (k - 7.5) VREF/8 for k = 0..15, 17 is vd = 0)
* samples while CLK is high from 20 + 500 j ns and ends before 520 + 500 j ns. The input steps 10 ns
* after the previous sampling edge, so it has settled long before its own sampling phase.
* Prints per conversion rawword_j (RAW, bit 11 = first decision), vdlsb_j (input in LSB) and tconv_j
* (CLK falling 50% to EOC rising 50%); the post script turns them into codes, the fitted line and
* code_error_lsb, offset_lsb, gain and conv_time_ns. iactive_ua: VDDA and VREF from their sources,
* averaged over the whole periods of conversions 1..16, the sixteen DC inputs (power-up excluded).
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 0
* input index k as a voltage (7.5 is vd = 0)
Vk kidx 0 pwl(0 7.5 180n 7.5 181n 0 680n 0 681n 1 1180n 1 1181n 2 1680n 2 1681n 3 2180n 3 2181n 4
+ 2680n 4 2681n 5 3180n 5 3181n 6 3680n 6 3681n 7 4180n 7 4181n 8 4680n 8 4681n 9 5180n 9 5181n 10
+ 5680n 10 5681n 11 6180n 11 6181n 12 6680n 12 6681n 13 7180n 13 7181n 14 7680n 14 7681n 15 8180n 15
+ 8181n 7.5)
Rk kidx 0 1meg
Bvinp vinp_s 0 V = {vref}/2 + (v(kidx) - 7.5)*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - (v(kidx) - 7.5)*{vref}/16
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(kidx) i(vdda) i(vref)
save v(word)
tran 1n 9020n
let vh = v(half)[0]
let isup = i(vdda) + i(vref)
meas tran iavg avg isup from=520n to=8520n
let iactive_ua = -iavg*1e6
echo "iactive_ua = $&iactive_ua"
let j = 1
while j le 17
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
