* recsar dout: the output encoder behind the macro, DOUT against the code of RAW
* The converter core (cells/recsar.spice, through the shared fixture) and the encoder's gate netlist
* (logic/recsar_enc.spice) wired as the macro recsar joins them (tests/check_tied.py holds the two
* alike): CLK, SLEEP, AWAKE, EOC and RAW from the core's pins, DOUT out; the encoder's always-on part on the die's VDDA node (VDDAI), its gated core on the macro's
* VDDSW, each through a 0 V source that reads its current. The long converter decks leave the encoder
* out for their cost; this one runs at every corner and is the macro whole: its active current is the
* macro's.
* Operating point in power-down; PD released 5 ns after the first CLK rising edge (21 ns), so
* conversion j samples while CLK is high from 21 + 500 j ns and its code is registered into DOUT at the
* CLK rising edge at 521 + 500 j ns. Inputs, as k of vd = (k - 7.5) VREF/8:
*   j = 1   vd = 0: the slowest conversion (ties and timeouts), its EOC the latest, a code by mid-scale
*           (511/512) where the carry runs through every bit
*   j = 2   vd = -VREF, j = 3 vd = +VREF: codes 0 and 1023, every DOUT bit moves
*   j = 4   vd = -1.5 LSB: back by mid-scale, most bits move again
* Each input steps 10 ns after the previous sampling edge. Prints per conversion rawword_j (RAW, bit 11
* = first decision, 11 ns before the CLK rising edge that registers it) and doutword_j (DOUT 40 ns
* after that edge); writes EOC, CLK and the DOUT register's inputs to dout_wave.txt, from which
* benches/dout_post.py takes the encoder's settling time after EOC. Then PD rises at 2600 ns:
* doutpd_word is DOUT 900 ns into power-down, enc_ipd_ua the encoder's current from VDDAI over the
* last 500 ns of it; enc_iactive_ua its current from both supplies over the four conversions, and
* macro_iactive_ua the macro's (VDDA and VREF from the bench's sources) over the same four whole CLK
* periods of converting (521 to 2521 ns).
.param vdd=1.8 vref=1.5 clkdel=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
Vpd PD 0 pwl(0 {vdd} 25n {vdd} 27n 0 2599n 0 2601n {vdd})
Vk kidx 0 pwl(0 7.5 680n 7.5 681n -0.5 1180n -0.5 1181n 15.5 1680n 15.5 1681n 7.4765625)
Rk kidx 0 1meg
Bvinp vinp_s 0 V = {vref}/2 + (v(kidx) - 7.5)*{vref}/16
Bvinn vinn_s 0 V = {vref}/2 - (v(kidx) - 7.5)*{vref}/16
* the encoder, its supplies read through 0 V sources
Vencai VDDA encai 0
Vencsw VDDSW encsw 0
XENC CLK SLEEP AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 encai encsw 0 recsar_enc
* DOUT as a number, for one measure a conversion; reads only
Bdword dword 0 V = 512*u(v(DOUT9)-{vdd/2}) + 256*u(v(DOUT8)-{vdd/2}) + 128*u(v(DOUT7)-{vdd/2})
+ + 64*u(v(DOUT6)-{vdd/2}) + 32*u(v(DOUT5)-{vdd/2}) + 16*u(v(DOUT4)-{vdd/2}) + 8*u(v(DOUT3)-{vdd/2})
+ + 4*u(v(DOUT2)-{vdd/2}) + 2*u(v(DOUT1)-{vdd/2}) + u(v(DOUT0)-{vdd/2})
Rdword dword 0 1meg
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(word) v(dword) i(vencai) i(vencsw) i(vdda) i(vref)
save v(xenc.xu_core.code_9) v(xenc.xu_core.code_8) v(xenc.xu_core.code_7) v(xenc.xu_core.code_6)
save v(xenc.xu_core.code_5) v(xenc.xu_core.code_4) v(xenc.xu_core.code_3) v(xenc.xu_core.code_2)
save v(xenc.xu_core.code_1) v(xenc.xu_core.code_0)
tran 1n 3500n 0 5n
let vh = v(half)[0]
let j = 1
while j le 4
  let tr = 510e-9 + j*500e-9
  let td = 561e-9 + j*500e-9
  meas tran wv find v(word) at=$&tr
  meas tran dv find v(dword) at=$&td
  echo "rawword_$&j = $&wv"
  echo "doutword_$&j = $&dv"
  let j = j + 1
end
meas tran dpd find v(dword) at=3500n
echo "doutpd_word = $&dpd"
let ienc = i(vencai) + i(vencsw)
meas tran iact avg ienc from=521n to=2521n
let enc_iactive_ua = iact*1e6
echo "enc_iactive_ua = $&enc_iactive_ua"
let isup = i(vdda) + i(vref)
meas tran imac avg isup from=521n to=2521n
let macro_iactive_ua = -imac*1e6
echo "macro_iactive_ua = $&macro_iactive_ua"
meas tran ipd avg i(vencai) from=3000n to=3500n
let enc_ipd_ua = ipd*1e6
echo "enc_ipd_ua = $&enc_ipd_ua"
set wr_singlescale
set wr_vecnames
wrdata dout_wave.txt v(clk) v(eoc) v(xenc.xu_core.code_9) v(xenc.xu_core.code_8) v(xenc.xu_core.code_7) v(xenc.xu_core.code_6) v(xenc.xu_core.code_5) v(xenc.xu_core.code_4) v(xenc.xu_core.code_3) v(xenc.xu_core.code_2) v(xenc.xu_core.code_1) v(xenc.xu_core.code_0)
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
