* bootsw_xfer_body.inc: static sampled transfer of recsar_bootsw (common body of bootsw_xfer*.sp).
* For VIN = 0 ... 1.5 V (DC, behind 1 kOhm) one 150 ns track phase, then the held VOUT 30 ns after
* SAMP falls: p(VIN) = VOUT - VIN (pedestal: charge injection, feedthrough, turn-off kick).
* Fully differential use: e(vd) = p(0.75 + vd/2) - p(0.75 - vd/2) for vd = -1.5 ... 1.5 V.
* Printed: pedestal at 0, 0.75, 1.5 V; xfer_gain_err_pct (slope of e against vd); xfer_inl_lsb
* (largest |e - best line|, 1 LSB = 2.93 mV); hd3_static_dbc from the cubic term for a 1.4 V peak
* differential sine (1.4 V pp a side).
VDD vddai 0 {vdd}
.csparam vdd={vdd}
VSS vssa 0 0
X1 vin vout samp pd vddai vssa recsar_bootsw
CL vout 0 1p
CCMP vout vssa 5f
VPD pd 0 0
VSAMP samp 0 0
VSRC src 0 0
RSRC src vin 1k
.control
set num_threads=1
let vd = vdd
alter VSAMP pwl = [ 0 0 50n 0 50.5n $&vd 200n $&vd 200.5n 0 ]
let vins = vector(13)*0.125
let ped = vector(13)
let k = 0
while k < 13
  let vv = vins[k]
  alter VSRC dc = $&vv
  save v(vout)
  tran 0.1n 230n
  meas tran vh find v(vout) at=230n
  let ped[k] = vh - vv
  destroy all
  let k = k + 1
end
let pm = ped*1000
print pm
let p0 = ped[0]*1000
let p6 = ped[6]*1000
let p12 = ped[12]*1000
echo "ped_0v_mv = $&p0"
echo "ped_0v75_mv = $&p6"
echo "ped_1v5_mv = $&p12"
* differential: vdiff = 2*(vins-0.75), e = ped - reverse(ped)
let vdf = 2*(vins-0.75)
let pr = vector(13)
let k = 0
while k < 13
  let pr[k] = ped[12-k]
  let k = k + 1
end
let e = ped - pr
* least squares line e = a*vdf (e is odd, intercept 0) and cubic e = b1*vdf + b3*vdf^3
let sxx = (mean(vdf*vdf)*13)
let a = (mean(e*vdf)*13)/sxx
let res = e - a*vdf
let inl = vecmax(abs(res))/2.93e-3
let gerr = a*100
echo "xfer_gain_err_pct = $&gerr"
echo "xfer_inl_lsb = $&inl"
let s2 = (mean(vdf^2)*13)
let s4 = (mean(vdf^4)*13)
let s6 = (mean(vdf^6)*13)
let t1 = (mean(e*vdf)*13)
let t3 = (mean(e*vdf^3)*13)
let det = s2*s6 - s4*s4
let b1 = (t1*s6 - t3*s4)/det
let b3 = (s2*t3 - s4*t1)/det
let amp = 1.4
let h3 = abs(b3*amp^3/4)/(amp*(1+b1))
let hd3 = 20*log10(h3 + 1e-12)
echo "hd3_static_dbc = $&hd3"
.endc
