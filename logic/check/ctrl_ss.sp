* recsar_ctrl gate-level check at ss (ss, 1.62 V, -40 C): one conversion, ideal stand-ins
* Kit standard cells from the kit's SPICE; comparator, ready, timeout and DAC are behavioural.
* Prints each decision's VALIDB-falling-to-CTL-edge delay and the largest (max_validb_ctl_ns),
* the conversion time (CLK falling to EOC, conv_time_ns), the largest level both sides of any
* weight reached together (both_high_max_v), RAW, and ngspice's analysis time.
* Run from the repository root:  ngspice -b logic/check/ctrl_ss.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include logic/recsar_ctrl.spice
.temp -40
.param pvdd=1.62 pvref=1.5 pvd=0.1234
.func sig(x) {0.5*(1+tanh(x/0.03))}

Vdda VDDAI 0 {pvdd}
Vdsw VDDSW 0 {pvdd}
Vss  VSSA 0 0
* PD released at 20 ns; CLK high 50..200 ns (sampling), conversion from 200 ns
Vpd  PD  0 PWL(0 {pvdd} 20n {pvdd} 22n 0)
Vclk CLK 0 PULSE(0 {pvdd} 50n 2n 2n 148n 500n)

Xdut CLK PD VALIDB OUTP RDY TIMEOUT SAMP CLKC
+ ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+ ctln10 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0
+ EOC raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 VDDAI VDDSW VSSA recsar_ctrl

* estimate: DAC driver inputs and wiring on each CTL line, encoder input on RAW and EOC
.param cctl=10f craw=5f
Cp0 ctlp0 0 {cctl}
Cn0 ctln0 0 {cctl}
Cp1 ctlp1 0 {cctl}
Cn1 ctln1 0 {cctl}
Cp2 ctlp2 0 {cctl}
Cn2 ctln2 0 {cctl}
Cp3 ctlp3 0 {cctl}
Cn3 ctln3 0 {cctl}
Cp4 ctlp4 0 {cctl}
Cn4 ctln4 0 {cctl}
Cp5 ctlp5 0 {cctl}
Cn5 ctln5 0 {cctl}
Cp6 ctlp6 0 {cctl}
Cn6 ctln6 0 {cctl}
Cp7 ctlp7 0 {cctl}
Cn7 ctln7 0 {cctl}
Cp8 ctlp8 0 {cctl}
Cn8 ctln8 0 {cctl}
Cp9 ctlp9 0 {cctl}
Cn9 ctln9 0 {cctl}
Cp10 ctlp10 0 {cctl}
Cn10 ctln10 0 {cctl}
Cr0 raw0 0 {craw}
Cr1 raw1 0 {craw}
Cr2 raw2 0 {craw}
Cr3 raw3 0 {craw}
Cr4 raw4 0 {craw}
Cr5 raw5 0 {craw}
Cr6 raw6 0 {craw}
Cr7 raw7 0 {craw}
Cr8 raw8 0 {craw}
Cr9 raw9 0 {craw}
Cr10 raw10 0 {craw}
Cr11 raw11 0 {craw}
Ceoc EOC 0 {craw}
Cclkc CLKC 0 20f
Csamp SAMP 0 20f

* ideal DAC: residue in volts, tracked while CLKC is low, held while it is high
Bres res 0 V={pvd} - (112.00000*(v(ctlp10)-v(ctln10)) + 60.00000*(v(ctlp9)-v(ctln9)) + 32.00000*(v(ctlp8)-v(ctln8)) + 17.00000*(v(ctlp7)-v(ctln7)) + 9.00000*(v(ctlp6)-v(ctln6)) + 5.00000*(v(ctlp5)-v(ctln5)) + 2.60870*(v(ctlp4)-v(ctln4)) + 1.39130*(v(ctlp3)-v(ctln3)) + 0.75362*(v(ctlp2)-v(ctln2)) + 0.40580*(v(ctlp1)-v(ctln1)) + 0.23188*(v(ctlp0)-v(ctln0)))/{pvdd}*{pvref}/240.65217
Gtrk 0 hold cur='(v(res)-v(hold))*1m*(1-sig(v(CLKC)-0.5*{pvdd}))'
Chold hold 0 1p
* comparator: decides about 1.5 ns after CLKC rises (node cd), resets within 1 ns of CLKC low;
* OUTP rises about 0.3 ns before VALIDB falls (VALIDB trips at a higher level of cd)
Gcd 0 cd cur='sig(v(CLKC)-0.5*{pvdd})*(1.8-v(cd))*0.46m - (1-sig(v(CLKC)-0.5*{pvdd}))*v(cd)*5m'
Ccd cd 0 1p
Boutp OUTP 0 V={pvdd}*sig(v(cd)-0.9)*sig(v(hold)/1m)
Bvb VALIDB 0 V={pvdd}*(1-sig(v(cd)-1.0))
* timeout one-shot, 15 ns after CLKC rises, cleared at once by CLKC low (never fires here)
Gto 0 tn cur='sig(v(CLKC)-0.5*{pvdd})*(1.8-v(tn))*0.0463m - (1-sig(v(CLKC)-0.5*{pvdd}))*v(tn)*5m'
Ctn tn 0 1p
Bto TIMEOUT 0 V={pvdd}*sig(v(tn)-0.9)
* ready: rises 8 ns after CLKC falls, cleared at once by CLKC high
Grd 0 rd cur='(1-sig(v(CLKC)-0.5*{pvdd}))*(1.8-v(rd))*0.0866m - sig(v(CLKC)-0.5*{pvdd})*v(rd)*5m'
Crd rd 0 1p
Brdy RDY 0 V={pvdd}*sig(v(rd)-0.9)
* each weight's CTL pair: whichever side rose, and both together
Ba0 a0 0 V=max(v(ctlp0),v(ctln0))
Ba1 a1 0 V=max(v(ctlp1),v(ctln1))
Ba2 a2 0 V=max(v(ctlp2),v(ctln2))
Ba3 a3 0 V=max(v(ctlp3),v(ctln3))
Ba4 a4 0 V=max(v(ctlp4),v(ctln4))
Ba5 a5 0 V=max(v(ctlp5),v(ctln5))
Ba6 a6 0 V=max(v(ctlp6),v(ctln6))
Ba7 a7 0 V=max(v(ctlp7),v(ctln7))
Ba8 a8 0 V=max(v(ctlp8),v(ctln8))
Ba9 a9 0 V=max(v(ctlp9),v(ctln9))
Ba10 a10 0 V=max(v(ctlp10),v(ctln10))
Bboth both 0 V=max(max(max(max(min(v(ctlp10),v(ctln10)),min(v(ctlp9),v(ctln9))),max(min(v(ctlp8),v(ctln8)),min(v(ctlp7),v(ctln7)))),max(max(min(v(ctlp6),v(ctln6)),min(v(ctlp5),v(ctln5))),max(min(v(ctlp4),v(ctln4)),min(v(ctlp3),v(ctln3))))),max(max(min(v(ctlp2),v(ctln2)),min(v(ctlp1),v(ctln1))),min(v(ctlp0),v(ctln0))))
.ic v(cd)=0 v(tn)=0 v(rd)=1.62 v(hold)=0
.control
set num_threads=1
save CLK CLKC VALIDB EOC both a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+ ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
* step from the fastest edge that matters (gate edges, ~0.1 ns); 0.2 ns gave wrong captures
tran 0.05n 520n uic
rusage totaltime
meas tran tclkf when v(CLK)=0.81 fall=1
meas tran teoc when v(EOC)=0.81 rise=1
let conv_ns = (teoc - tclkf)*1e9
echo "conv_time_ns = $&conv_ns"
meas tran bothmax max v(both) from=200n
echo "both_high_max_v = $&bothmax"
let worst = 0
meas tran tv0 when v(VALIDB)=0.81 fall=1 from=200n
meas tran ta0 when v(a10)=0.81 rise=1
meas tran p0 find v(ctlp10) at=480n
let d0 = (ta0 - tv0)*1e9
echo "validb_ctl0_ns = $&d0"   CTLP level $&p0
let worst = max(worst, d0)
meas tran tv1 when v(VALIDB)=0.81 fall=2 from=200n
meas tran ta1 when v(a9)=0.81 rise=1
meas tran p1 find v(ctlp9) at=480n
let d1 = (ta1 - tv1)*1e9
echo "validb_ctl1_ns = $&d1"   CTLP level $&p1
let worst = max(worst, d1)
meas tran tv2 when v(VALIDB)=0.81 fall=3 from=200n
meas tran ta2 when v(a8)=0.81 rise=1
meas tran p2 find v(ctlp8) at=480n
let d2 = (ta2 - tv2)*1e9
echo "validb_ctl2_ns = $&d2"   CTLP level $&p2
let worst = max(worst, d2)
meas tran tv3 when v(VALIDB)=0.81 fall=4 from=200n
meas tran ta3 when v(a7)=0.81 rise=1
meas tran p3 find v(ctlp7) at=480n
let d3 = (ta3 - tv3)*1e9
echo "validb_ctl3_ns = $&d3"   CTLP level $&p3
let worst = max(worst, d3)
meas tran tv4 when v(VALIDB)=0.81 fall=5 from=200n
meas tran ta4 when v(a6)=0.81 rise=1
meas tran p4 find v(ctlp6) at=480n
let d4 = (ta4 - tv4)*1e9
echo "validb_ctl4_ns = $&d4"   CTLP level $&p4
let worst = max(worst, d4)
meas tran tv5 when v(VALIDB)=0.81 fall=6 from=200n
meas tran ta5 when v(a5)=0.81 rise=1
meas tran p5 find v(ctlp5) at=480n
let d5 = (ta5 - tv5)*1e9
echo "validb_ctl5_ns = $&d5"   CTLP level $&p5
let worst = max(worst, d5)
meas tran tv6 when v(VALIDB)=0.81 fall=7 from=200n
meas tran ta6 when v(a4)=0.81 rise=1
meas tran p6 find v(ctlp4) at=480n
let d6 = (ta6 - tv6)*1e9
echo "validb_ctl6_ns = $&d6"   CTLP level $&p6
let worst = max(worst, d6)
meas tran tv7 when v(VALIDB)=0.81 fall=8 from=200n
meas tran ta7 when v(a3)=0.81 rise=1
meas tran p7 find v(ctlp3) at=480n
let d7 = (ta7 - tv7)*1e9
echo "validb_ctl7_ns = $&d7"   CTLP level $&p7
let worst = max(worst, d7)
meas tran tv8 when v(VALIDB)=0.81 fall=9 from=200n
meas tran ta8 when v(a2)=0.81 rise=1
meas tran p8 find v(ctlp2) at=480n
let d8 = (ta8 - tv8)*1e9
echo "validb_ctl8_ns = $&d8"   CTLP level $&p8
let worst = max(worst, d8)
meas tran tv9 when v(VALIDB)=0.81 fall=10 from=200n
meas tran ta9 when v(a1)=0.81 rise=1
meas tran p9 find v(ctlp1) at=480n
let d9 = (ta9 - tv9)*1e9
echo "validb_ctl9_ns = $&d9"   CTLP level $&p9
let worst = max(worst, d9)
meas tran tv10 when v(VALIDB)=0.81 fall=11 from=200n
meas tran ta10 when v(a0)=0.81 rise=1
meas tran p10 find v(ctlp0) at=480n
let d10 = (ta10 - tv10)*1e9
echo "validb_ctl10_ns = $&d10"   CTLP level $&p10
let worst = max(worst, d10)
echo "max_validb_ctl_ns = $&worst"
meas tran r11 find v(raw11) at=480n
meas tran r10 find v(raw10) at=480n
meas tran r9 find v(raw9) at=480n
meas tran r8 find v(raw8) at=480n
meas tran r7 find v(raw7) at=480n
meas tran r6 find v(raw6) at=480n
meas tran r5 find v(raw5) at=480n
meas tran r4 find v(raw4) at=480n
meas tran r3 find v(raw3) at=480n
meas tran r2 find v(raw2) at=480n
meas tran r1 find v(raw1) at=480n
meas tran r0 find v(raw0) at=480n
echo RAW11..0 levels: $&r11 $&r10 $&r9 $&r8 $&r7 $&r6 $&r5 $&r4 $&r3 $&r2 $&r1 $&r0
.endc
.end
