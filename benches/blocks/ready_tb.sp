ready_tb: recsar_ready development bench (settle one-shot, clear, VALIDB threshold, static current)
* CLKC: high 2-26 ns (a slow decision: OUTP/OUTN rise together to 0.7 VDDSW, above the latch's
* metastable point, hold there 16.5 ns as a near-timeout, then split), low 26-50 ns (settle),
* high 50-70 ns, then low. Outputs follow CLKC low = reset. VALIDB must stay high on the plateau.
.param vdd=1.8 vref=1.5

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/recsar_ready.spice
.csparam vdd={vdd}
VDD vsup 0 {vdd}
VCK ck 0 pwl(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 110n 0)
VOP op 0 pwl(0 0 2.5n 0 3.5n {0.7*vdd} 20n {0.7*vdd} 20.5n {vdd} 26.2n {vdd} 26.5n 0 110n 0)
VON on 0 pwl(0 0 2.5n 0 3.5n {0.7*vdd} 20n {0.7*vdd} 20.5n 0 110n 0)
X1 op on ck vb rdy vsup 0 recsar_ready
* estimate: logic inputs and wiring
CLV vb 0 5f
CLR rdy 0 5f
.control
set num_threads=1
save v(ck) v(rdy) v(vb) i(vdd) v(op)
tran 50p 110n
meas tran tset trig v(ck) val={vdd/2} fall=1 targ v(rdy) val={vdd/2} rise=1
meas tran tclr trig v(ck) val={vdd/2} rise=2 targ v(rdy) val={vdd/2} fall=2
meas tran vbmin min v(vb) from=2n to=20n
meas tran tval trig v(op) val={0.75*vdd} rise=1 targ v(vb) val={vdd/2} fall=1
meas tran tvrst trig v(ck) val={vdd/2} fall=1 targ v(vb) val={vdd/2} rise=1
meas tran ihi avg i(vdd) from=65n to=69.9n
meas tran ilo avg i(vdd) from=100n to=110n
let t_settle_ns = tset*1e9
let t_clear_ns = tclr*1e9
let i_static_ua = max(abs(ihi),abs(ilo))*1e6
let t_valid_ns = tval*1e9
let t_validb_reset_ns = tvrst*1e9
let vb_min_plateau = vbmin/vdd
echo t_settle_ns = $&t_settle_ns
echo t_clear_ns = $&t_clear_ns
echo i_static_ua = $&i_static_ua
echo t_valid_ns = $&t_valid_ns
echo t_validb_reset_ns = $&t_validb_reset_ns
echo vb_min_plateau_frac = $&vb_min_plateau
.endc
.end
