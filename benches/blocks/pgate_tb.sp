pgate: power gate wake-up and leakage
* Figures:
*   t_up_ns       PD falling 50% -> VDDSW at 99% of VDDAI (the node as it is then) for good
*   t_up_abs_ns   PD falling 50% -> VDDSW within 1% of VDDAI's settled level (at 650 ns) for good
*   vddai_sag_mv  VDDAI before release minus its lowest level after (the inrush)
*   vddai_rec_ns  PD falling 50% -> VDDAI back within 1 mV of its settled level for good
*   i_off_ua      current into the cell's VDDAI pin in power-down (VDDSW held at VSSA), 100-200 ns
*   vddsw_pd_mv   VDDSW in power-down
*   droop_mv      VDDSW drop under a 2 mA, 1 ns pulse (a comparator decision's peak) at 700 ns
* VDDA comes from an ideal source through 100 Ohm to the macro's VDDA node, which carries the top
* level's on-die decap (XCDA of cells/recsar.spice, as drawn there). The gated domain hangs on VDDSW as
* in the converter: comparator, ready block, timeout one-shot and the SAR loop (the logic's
* recsar_ctrl_loop), joined as in cells/recsar.spice, its top plates at VREF/2 on 1 pF. CLK rose 5 ns
* before release (the wake row's timing) and is high throughout, and EN is low (the synchroniser sees
* PD low only at the next CLK rising edge), so the loop sits in reset. A resistor draws the domain's
* average current in conversion (52 uA: the plan's comparator, logic, delays and ready), so the header
* carries a converting domain's current once VDDSW is up.
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../logic/recsar_ctrl.spice
.include ../../cells/recsar_pgate.spice
.include ../../cells/recsar_comp.spice
.include ../../cells/recsar_ready.spice
.include ../../cells/recsar_delay.spice
.csparam vdd={vdd}
VDDA vdda_s 0 {vdd}
RDA vdda_s vdda 100
XCDA 0 vdda 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 m=960
* the cell's own VDDAI pin current
VMPG vdda vddai_pg 0
VPD pd 0 pwl(0 {vdd} 200n {vdd} 201n 0)
X1 pd pdb vddsw vddai_pg 0 recsar_pgate
* gated domain
VSP sp 0 {vref/2}
VSN sn 0 {vref/2}
RP sp topp 1G
RN sn topn 1G
CP topp 0 1p
CN topn 0 1p
VCLK clk 0 pwl(0 {vdd} 1n {vdd})
VEN en 0 0
XCMP topp topn clkc outp outn vddsw 0 recsar_comp
XRDY outp outn clkc validb rdy vddsw 0 recsar_ready
XDLY clkc timeout vddsw 0 recsar_delay
XLOOP clk en validb outp outn rdy timeout clkc
+ ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+ ctln10 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0
+ eoc_sw d11_sw vddsw 0 recsar_ctrl_loop
RAVG vddsw 0 {vdd/52u}
ILD vddsw 0 pwl(0 0 700n 0 700.1n 2m 701.1n 2m 701.2n 0)
EDIF dif 0 vol='v(vddsw) - 0.99*v(vdda)'
.control
set num_threads=1
save v(vddsw) v(vdda) v(pd) i(vmpg) v(dif)
tran 0.5n 800n
let h = vdd/2
meas tran ioff avg i(vmpg) from=100n to=200n
let i_off_ua = abs(ioff)*1e6
meas tran vsw_pd find v(vddsw) at=199n
let vddsw_pd_mv = vsw_pd*1000
meas tran trel when v(pd)=$&h fall=1
meas tran tok when v(dif)=0 cross=last from=200n to=690n
let t_up_ns = (tok - trel)*1e9
meas tran va0 find v(vdda) at=199n
meas tran vamin min v(vdda) from=200n to=690n
let vddai_sag_mv = (va0 - vamin)*1000
meas tran vafin find v(vdda) at=650n
let vlo = vafin - 1e-3
meas tran trec when v(vdda)=$&vlo cross=last from=200n to=650n
let vddai_rec_ns = (trec - trel)*1e9
let vswok = 0.99*vafin
meas tran tabs when v(vddsw)=$&vswok cross=last from=200n to=650n
let t_up_abs_ns = (tabs - trel)*1e9
meas tran vsw0 find v(vddsw) at=699n
meas tran vswmin min v(vddsw) from=699n to=720n
let droop_mv = (vsw0 - vswmin)*1000
echo t_up_ns = $&t_up_ns
echo t_up_abs_ns = $&t_up_abs_ns
echo vddai_sag_mv = $&vddai_sag_mv
echo vddai_rec_ns = $&vddai_rec_ns
echo i_off_ua = $&i_off_ua
echo vddsw_pd_mv = $&vddsw_pd_mv
echo droop_mv = $&droop_mv
rusage time
.endc
.end
