comp_offset: recsar_comp offset under mismatch (tt_mm), input ramp -16..+16 mV, one decision per 8 ns
* The input difference steps by 0.4 mV a decision; the offset of a draw is the input at the first
* decision that OUTP wins (resolution 0.4 mV). Draws are made by setseed + mc_source.
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/recsar_comp.spice
VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
* staircase ramp: vd changes during reset (CLKC low) only
VD vd 0 pwl(0 -16m 640n 16m)
EP inp 0 vol='0.75+v(vd)/2'
EN inn 0 vol='0.75-v(vd)/2'
X1 inp inn ck outp outn vdd 0 recsar_comp
CLP outp 0 10f
CLN outn 0 10f
.control
set num_threads=1
let offs = vector(40)
let k = 0
while k < 40
  setseed $&k
  if k > 0
    mc_source
  end
  save v(outp) v(vd)
  tran 0.1n 640n
  meas tran t1 when v(outp)=0.9 rise=1
  let vo = v(vd)
  meas tran vos find v(vd) at=t1
  let offs[k] = vos*1000
  echo draw $&k offset_mv = $&offs[$&k]
  destroy all
  let k = k + 1
end
let m = mean(offs)
let s = sqrt(mean((offs-m)^2))
echo offset_mean_mv = $&m
echo offset_sigma_mv = $&s
.endc
.end
