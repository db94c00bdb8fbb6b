* recsar dc: sixteen DC inputs, vd = 0, the ends of the range and beyond, one conversion each
* The deck starts as the macro does: operating point in power-down, PD released 5 ns after the first
* CLK rising edge (21 ns), so conversion j (j = 1..22) samples while CLK is high from 21 + 500 j ns and
* ends before 521 + 500 j ns. Inputs, as k of vd = (k - 7.5) VREF/8 (7.5 is vd = 0):
*   j = 1..16   k = j - 1, the sixteen DC inputs of the specification
*   j = 17      vd = 0 (ties and timeouts happen here; counted in the conversion time)
*   j = 18, 19  vd = -VREF, +VREF (each input at 0 V or VREF)
*   j = 20, 21  vd = -1.13 VREF, +1.13 VREF (each input 0.1 V beyond the rails of its range)
*   j = 22      vd = 0 again, after the overrange
* Each input steps 10 ns after the previous sampling edge, so it has settled before its sampling phase.
* Prints per conversion rawword_j (RAW, bit 11 = first decision), vdlsb_j (input in LSB), tconv_j
* (CLK falling 50% to EOC rising 50%) and eocok_j, and writes the loop's handshake nodes to dc_wave.txt
* for benches/post.py (codes, fit, range rows, handshake margins). iactive_ua: VDDA and VREF from their
* sources, averaged over the whole periods of conversions 1..16 (the sixteen DC inputs).
* lsbnode_min_v / lsbnode_max_v: the LSB nodes of both DAC sides over the windows of the conversions
* inside the range (j = 1..19; the overrange inputs j = 20, 21 lie outside the inputs' range).
.param vdd=1.8 vref=1.5 clkdel=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 pwl(0 {vdd} 25n {vdd} 27n 0)
Vk kidx 0 pwl(0 0 680n 0 681n 1 1180n 1 1181n 2 1680n 2 1681n 3 2180n 3 2181n 4
+ 2680n 4 2681n 5 3180n 5 3181n 6 3680n 6 3681n 7 4180n 7 4181n 8 4680n 8 4681n 9 5180n 9 5181n 10
+ 5680n 10 5681n 11 6180n 11 6181n 12 6680n 12 6681n 13 7180n 13 7181n 14 7680n 14 7681n 15 8180n 15
+ 8181n 7.5 8680n 7.5 8681n -0.5 9180n -0.5 9181n 15.5 9680n 15.5 9681n -1.54 10180n -1.54
+ 10181n 16.54 10680n 16.54 10681n 7.5)
Rk kidx 0 1meg
Bvinp vinp_s 0 V = {vref}/2 + (v(kidx) - 7.5)*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - (v(kidx) - 7.5)*{vref}/16
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(kidx) v(word) i(vdda) i(vref) v(xdut.xdac.ltp) v(xdut.xdac.ltn)
save v(xdut.clkc) v(xdut.validb) v(xdut.outp) v(xdut.outn) v(xdut.rdy) v(xdut.timeout)
save v(xdut.topp) v(xdut.topn) v(xdut.xswp.g) v(xdut.xswn.g)
save v(xdut.xctl.xu_loop.tkp) v(xdut.xctl.xu_loop.tkn) v(xdut.xctl.xu_loop.rstb) v(xdut.xctl.xu_loop.freeze)
save v(xdut.xctl.xu_loop.act_0) v(xdut.xctl.xu_loop.act_1) v(xdut.xctl.xu_loop.act_2) v(xdut.xctl.xu_loop.act_3)
save v(xdut.xctl.xu_loop.act_4) v(xdut.xctl.xu_loop.act_5) v(xdut.xctl.xu_loop.act_6) v(xdut.xctl.xu_loop.act_7)
save v(xdut.xctl.xu_loop.act_8) v(xdut.xctl.xu_loop.act_9) v(xdut.xctl.xu_loop.act_10) v(xdut.xctl.xu_loop.act_11)
save v(xdut.ctlp10) v(xdut.ctlp9) v(xdut.ctlp8) v(xdut.ctlp7) v(xdut.ctlp6) v(xdut.ctlp5) v(xdut.ctlp4) v(xdut.ctlp3)
save v(xdut.ctlp2) v(xdut.ctlp1) v(xdut.ctlp0) v(xdut.xctl.d11_sw)
save v(xdut.ctln10) v(xdut.ctln9) v(xdut.ctln8) v(xdut.ctln7) v(xdut.ctln6) v(xdut.ctln5) v(xdut.ctln4) v(xdut.ctln3)
save v(xdut.ctln2) v(xdut.ctln1) v(xdut.ctln0) v(xdut.xctl.xu_loop.cn_11)
tran 1n 11520n 0 5n
let vh = v(half)[0]
let isup = i(vdda) + i(vref)
meas tran iavg avg isup from=521n to=8521n
let iactive_ua = -iavg*1e6
echo "iactive_ua = $&iactive_ua"
let lmin = 10
let lmax = -10
let j = 1
while j le 22
  let t0 = 120e-9 + j*500e-9
  let ts = 165e-9 + j*500e-9
  let tr = 510e-9 + j*500e-9
  let tw0 = 171e-9 + j*500e-9
  meas tran tc trig v(clk) val=$&vh fall=1 td=$&t0 targ v(eoc) val=$&vh rise=1 td=$&t0
  meas tran kk find v(kidx) at=$&ts
  let vdlsb = (kk - 7.5)*64
  meas tran wv find v(word) at=$&tr
  meas tran eocv find v(eoc) at=$&tr
  if j le 19
    meas tran lpmin min v(xdut.xdac.ltp) from=$&tw0 to=$&tr
    meas tran lnmin min v(xdut.xdac.ltn) from=$&tw0 to=$&tr
    meas tran lpmax max v(xdut.xdac.ltp) from=$&tw0 to=$&tr
    meas tran lnmax max v(xdut.xdac.ltn) from=$&tw0 to=$&tr
    let lmin = min(lmin, min(lpmin, lnmin))
    let lmax = max(lmax, max(lpmax, lnmax))
  end
  let eocok = eocv gt vh
  let tcns = tc*1e9
  echo "rawword_$&j = $&wv"
  echo "vdlsb_$&j = $&vdlsb"
  echo "tconv_$&j = $&tcns"
  echo "eocok_$&j = $&eocok"
  let j = j + 1
end
echo "lsbnode_min_v = $&lmin"
echo "lsbnode_max_v = $&lmax"
set wr_singlescale
set wr_vecnames
wrdata dc_wave.txt v(clk) v(xdut.clkc) v(xdut.validb) v(xdut.outp) v(xdut.outn) v(xdut.rdy) v(xdut.timeout) v(xdut.topp) v(xdut.topn) v(xdut.xswp.g) v(xdut.xswn.g) v(xdut.xctl.xu_loop.tkp) v(xdut.xctl.xu_loop.tkn) v(xdut.xctl.xu_loop.rstb) v(xdut.xctl.xu_loop.freeze) v(xdut.xctl.xu_loop.act_0) v(xdut.xctl.xu_loop.act_1) v(xdut.xctl.xu_loop.act_2) v(xdut.xctl.xu_loop.act_3) v(xdut.xctl.xu_loop.act_4) v(xdut.xctl.xu_loop.act_5) v(xdut.xctl.xu_loop.act_6) v(xdut.xctl.xu_loop.act_7) v(xdut.xctl.xu_loop.act_8) v(xdut.xctl.xu_loop.act_9) v(xdut.xctl.xu_loop.act_10) v(xdut.xctl.xu_loop.act_11) v(xdut.ctlp10) v(xdut.ctlp9) v(xdut.ctlp8) v(xdut.ctlp7) v(xdut.ctlp6) v(xdut.ctlp5) v(xdut.ctlp4) v(xdut.ctlp3) v(xdut.ctlp2) v(xdut.ctlp1) v(xdut.ctlp0) v(xdut.xctl.d11_sw) v(xdut.ctln10) v(xdut.ctln9) v(xdut.ctln8) v(xdut.ctln7) v(xdut.ctln6) v(xdut.ctln5) v(xdut.ctln4) v(xdut.ctln3) v(xdut.ctln2) v(xdut.ctln1) v(xdut.ctln0) v(xdut.xctl.xu_loop.cn_11)
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
