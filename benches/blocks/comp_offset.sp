comp_mm: comparator offset under mismatch
* Figure: offset_mv, the differential input (INP - INN, common mode VREF/2) at which the decision
* flips, in the run's mismatch draw: bisection over +-24 mV, twelve transients of one 20 ns decide and
* reset cycle each (resolution 0.012 mV). Both outputs are loaded as in the converter (cells/recsar.spice,
* logic/recsar_ctrl.spice): the ready block and the logic's nor4b_1 (X_21_, B = OUTP, C = OUTN), nor2_1
* (X_56_, B = OUTP), nor3b_1 (X_60_, B = OUTN, C_N = OUTP), a22oi_1 (X_57_, B2 = OUTN, B1 from X_56_)
* and 2.5 fF of wiring each; the gates' other inputs at the levels of a decision in progress (TIMEOUT
* low; pseen and tseen cleared while CLKC was low, so A1 = _12_ high and A2 = tseen low); VALIDB and RDY
* carry their other pins (and3_1 X_22_, a21oi_1 X_53_) and wiring. The inputs are the DAC's top plates,
* 1 pF each, held at their level through 1 GOhm. CLKC comes from the logic's buf_4.
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/recsar_comp.spice
.include ../../cells/recsar_ready.spice
.csparam vdd={vdd}
.csparam vref={vref}
VSW vsw 0 {vdd}
VQ q 0 pulse(0 {vdd} 1n 150p 150p 10n 20n)
XB q 0 0 vsw vsw clkc sky130_fd_sc_hd__buf_4
VSP sp 0 {vref/2}
VSN sn 0 {vref/2}
RP sp inp 1G
RN sn inn 1G
CP inp 0 1p
CN inn 0 1p
X1 inp inn clkc outp outn vsw 0 recsar_comp
XR outp outn clkc vb rdy vsw 0 recsar_ready
* OUTP/OUTN: X_21_ (A = TIMEOUT), X_56_ (A = VALIDB), X_60_ (A = VALIDB), X_57_ (A1 = _12_, A2 = tseen,
* B1 = X_56_'s output), and the logic netlist's wiring estimate
XO1 0 outp outn rdy 0 0 vsw vsw o1y sky130_fd_sc_hd__nor4b_1
XO2 vb outp 0 0 vsw vsw o2y sky130_fd_sc_hd__nor2_1
XO3 vb outn outp 0 0 vsw vsw o3y sky130_fd_sc_hd__nor3b_1
XO4 vsw 0 o2y outn 0 0 vsw vsw o4y sky130_fd_sc_hd__a22oi_1
CWOP outp 0 2.5f
CWON outn 0 2.5f
* VALIDB: and3_1 (X_22_, A) besides X_56_ and X_60_; RDY: a21oi_1 (X_53_, B1) besides X_21_ (D_N)
XV1 vb 0 0 0 0 vsw vsw v1y sky130_fd_sc_hd__and3_1
XRL1 0 0 rdy 0 0 vsw vsw r1y sky130_fd_sc_hd__a21oi_1
CWV vb 0 2.5f
CWR rdy 0 2f
.control
set num_threads=1
set lo = -24e-3
set hi = 24e-3
repeat 12
  let mid = ($lo + $hi)/2
  let vp = vref/2 + mid/2
  let vn = vref/2 - mid/2
  set midv = "$&mid"
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  save v(outp) v(outn)
  tran 20p 10.5n
  let dec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if dec gt 0
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy all
end
let offset_mv = ($lo + $hi)/2*1e3
echo offset_mv = $&offset_mv
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
