comp: recsar_comp sign-off bench (decision time, noise, offset under the circuit's loads)
* Figures: comp_tdec_ns  CLKC rising 50% -> winning output (OUTP) crossing 0.65*VDDSW, vd = +1.5 mV
*          comp_noise_mv input-referred rms noise of the first (integrating) stage, from .noise:
*            X2 is a second copy held in its integrating phase (CLKC = VDDSW, DP = DN = VDDSW/2 through
*            1 kH inductors: a DC short, open at the noise frequencies). .noise gives the input-referred
*            density S(f) of the differential current integrated on DP/DN. Integrating a current for a
*            time T weights it by sinc^2(pi f T), so vn^2 = int S(f)^2 sinc^2(pi f T) df (= S^2/2T when
*            white). T = Tint, measured in the transient of X1: CLKC 50% -> DP/DN common mode at
*            VDDSW/2, where the latch takes over. The latch's own noise, divided by the preamp gain,
*            is not included.
*          kickback_mv   peak differential top-plate disturbance from CLKC rising to the decision,
*            1 pF floating top plates; kickback_res_mv what is left after the reset
*          energy_pj     from VDDSW over one decide + reset cycle; comp_i24_ua = that at 24 M decisions/s
*          comp_offset_mv the input (INP - INN) at which the decision flips, no mismatch, with both outputs
*            loaded as in the converter: found by bisection over +-8 mV, ten transients of 20 ns
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/recsar_comp.spice
.include ../cells/recsar_ready.spice
.param vd=1.5m
.csparam vdd={vdd}
.csparam vd={vd}
.csparam vref={vref}
VDD vsup 0 {vdd}
VCK ck 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
* DAC top plates: 1 pF each, left floating (1 G) at VREF/2 +- vd/2 as after sampling
VSP sp 0 {vref/2+vd/2}
VSN sn 0 {vref/2-vd/2}
RP sp inp 1G
RN sn inn 1G
CP inp 0 1p
CN inn 0 1p
X1 inp inn ck outp outn vsup 0 recsar_comp
* Loads as in the converter (cells/recsar.spice, logic/recsar_ctrl.spice): the ready detector and the
* logic's nor4b_1 (X_21_, B = OUTP, C = OUTN), nor2_1 (X_56_, B = OUTP), nor3b_1 (X_60_, B = OUTN,
* C_N = OUTP), a22oi_1 (X_57_, B2 = OUTN, B1 from X_56_), with the logic netlist's 2.5 fF of wiring on
* each output. The gates' other inputs sit at the levels of a decision in progress: TIMEOUT low, A1 of
* X_57_ (_12_) high and A2 (tseen) low, as pseen and tseen are cleared while CLKC is low. VALIDB and RDY
* carry their other pins (and3_1 X_22_, a21oi_1 X_53_) and wiring.
* The loads have a supply of their own, so that energy_pj is the comparator's alone.
VDDL vsl 0 {vdd}
XRD outp outn ck vb rdy vsl 0 recsar_ready
XL1 0 outp outn rdy 0 0 vsl vsl l1 sky130_fd_sc_hd__nor4b_1
XL2 vb outp 0 0 vsl vsl l2 sky130_fd_sc_hd__nor2_1
XL3 vb outn outp 0 0 vsl vsl l3 sky130_fd_sc_hd__nor3b_1
XL4 vsl 0 l2 outn 0 0 vsl vsl l4 sky130_fd_sc_hd__a22oi_1
CWP outp 0 2.5f
CWN outn 0 2.5f
XV1 vb 0 0 0 0 vsl vsl v1 sky130_fd_sc_hd__and3_1
XRL1 0 0 rdy 0 0 vsl vsl r1 sky130_fd_sc_hd__a21oi_1
CWV vb 0 2.5f
CWR rdy 0 2f
* noise copy on its own supply, in the integrating phase
VDD2 vdd2 0 {vdd}
VCM2 cm2 0 {vref/2}
VDN inp2 cm2 dc 0 ac 1
X2 inp2 cm2 vdd2 o2p o2n vdd2 0 recsar_comp
VLIN lin 0 {vdd/2}
L1 x2.dp lin 1e3
L2 x2.dn lin 1e3
.control
set num_threads=1
save v(inp) v(inn) v(ck) v(outp) v(outn) v(x1.dp) v(x1.dn) i(vdd)
tran 10p 41.5n
meas tran tdec trig v(ck) val={vdd/2} rise=1 targ v(outp) val={0.65*vdd} rise=1
let dcm = (v(x1.dp)+v(x1.dn))/2
meas tran tint trig v(ck) val={vdd/2} rise=1 targ dcm val={vdd/2} fall=1
let kb = abs(v(inp)-v(inn)-vd)*1e3
* the decision's instant (CLK rises at 1.05 ns; tdec above is a duration, not an instant)
meas tran tdat when v(outp)={0.65*vdd} rise=1
meas tran kbpk max kb from=1n to=$&tdat
meas tran kbres find kb at=40.9n
meas tran q integ i(vdd) from=0.9n to=40.9n
let e_pj = -q*vdd*1e12
let i24 = -q*24e6*1e6
let tdec_ns = tdec*1e9
set tint_s = "$&tint"
save all
noise v(x2.dp,x2.dn) VDN dec 20 1e4 1e11
setplot noise1
let f = frequency
let n = length(f)
let x = pi*f*$tint_s
let y = inoise_spectrum^2*(sin(x)/x)^2
let ya = y[0,n-2]
let yb = y[1,n-1]
let fa = f[0,n-2]
let fb = f[1,n-1]
let v2 = (ya+yb)/2*(fb-fa)
let vn_mv = sqrt(mean(v2)*(n-1))*1e3
let tint_ns = $tint_s*1e9
echo comp_tdec_ns = $&tran1.tdec_ns
echo comp_noise_mv = $&vn_mv
echo tint_ns = $&tint_ns
echo kickback_mv = $&tran1.kbpk
echo kickback_res_mv = $&tran1.kbres
echo energy_pj = $&tran1.e_pj
echo comp_i24_ua = $&tran1.i24
* offset under these loads: bisection on the differential input (common mode VREF/2); the bounds
* are control variables, since each transient starts a plot of its own. The noise copy X2 served the
* .noise analysis only: it is powered down here (its own supply and sources), since in its held state
* it stopped these transients at their first step (time step too small at X2's CLKB, tt, on the drawn
* comparator's extraction)
alter vdd2 dc = 0
alter vcm2 dc = 0
alter vlin dc = 0
set lo = -8e-3
set hi = 8e-3
repeat 10
  let mid = ($lo + $hi)/2
  let vp = vref/2 + mid/2
  let vn = vref/2 - mid/2
  set midv = "$&mid"
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  tran 20p 20n
  let dec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if dec gt 0
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let offs_mv = ($lo + $hi)/2*1e3
echo comp_offset_mv = $&offs_mv
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
