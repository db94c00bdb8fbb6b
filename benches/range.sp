* recsar range: the ends of the input range, and the LSB nodes at extreme inputs.
* Conversion 0 is a warm-up at vd = 0; conversions 1..7 take vd = x VREF for x = -1, -0.9225, -0.5, 0,
* +0.5, +0.9225, +1 (the requirement's full span 0 V to VREF on each input, and the input near
* -0.92 VREF at which an LSB node reset to its top plate would leave the supplies).
* Prints per conversion rawword_j, vdlsb_j, tconv_j, eocok_j; lsbnode_min_v and lsbnode_max_v, the lowest
* and highest either LSB node of the DAC reaches from the first sampling edge on. The post script fits the
* line through the seven codes and prints code_error_lsb and the end codes.
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 0
* normalised input vd/VREF
Vx xin 0 pwl(0 0 180n 0 181n -1 680n -1 681n -0.9225 1180n -0.9225 1181n -0.5 1680n -0.5 1681n 0
+ 2180n 0 2181n 0.5 2680n 0.5 2681n 0.9225 3180n 0.9225 3181n 1)
Rx xin 0 1meg
Bvinp vinp_s 0 V = {vref}/2 + v(xin)*{vref}/2
Bvinn vinn_s 0 V = {vref}/2 - v(xin)*{vref}/2
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(xin) v(word) v(xdut.xdac.ltp) v(xdut.xdac.ltn)
tran 1n 4020n
let vh = v(half)[0]
meas tran lpmin min v(xdut.xdac.ltp) from=171n to=4020n
meas tran lnmin min v(xdut.xdac.ltn) from=171n to=4020n
meas tran lpmax max v(xdut.xdac.ltp) from=171n to=4020n
meas tran lnmax max v(xdut.xdac.ltn) from=171n to=4020n
let lmin = lpmin
if lnmin lt lpmin
  let lmin = lnmin
end
let lmax = lpmax
if lnmax gt lpmax
  let lmax = lnmax
end
echo "lsbnode_min_v = $&lmin"
echo "lsbnode_max_v = $&lmax"
let j = 1
while j le 7
  let t0 = 120e-9 + j*500e-9
  let ts = 165e-9 + j*500e-9
  let tr = 510e-9 + j*500e-9
  meas tran tc trig v(clk) val=$&vh fall=1 td=$&t0 targ v(eoc) val=$&vh rise=1 td=$&t0
  meas tran xx find v(xin) at=$&ts
  let vdlsb = xx*512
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
