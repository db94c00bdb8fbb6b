delay_tb: recsar_delay development bench (timeout, clear, static current)
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/recsar_delay.spice
.csparam vdd={vdd}
VDD vsup 0 {vdd}
* CLKC: 60 ns high (timeout fires), 8 ns low, 5 ns high (must not fire), then low
VCK ck 0 pwl(0 0 2n 0 2.1n {vdd} 62n {vdd} 62.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 120n 0)
X1 ck to vsup 0 recsar_delay
* estimate: the logic's input gate and wiring
CL to 0 5f
.control
set num_threads=1
save v(ck) v(to) i(vdd)
tran 50p 120n
meas tran tto trig v(ck) val={vdd/2} rise=1 targ v(to) val={vdd/2} rise=1
meas tran tclr trig v(ck) val={vdd/2} fall=1 targ v(to) val={vdd/2} fall=1
meas tran tomax max v(to) from=70n to=120n
meas tran ihi avg i(vdd) from=55n to=61n
meas tran ilo avg i(vdd) from=110n to=120n
let t_timeout_ns = tto*1e9
let t_clear_ns = tclr*1e9
let i_static_ua = max(abs(ihi),abs(ilo))*1e6
echo t_timeout_ns = $&t_timeout_ns
echo t_clear_ns = $&t_clear_ns
echo i_static_ua = $&i_static_ua
echo to_max_short_v = $&tomax
.endc
.end
