* bootsw_hd3_body.inc: tracking-mode distortion of a recsar_bootsw pair (common body of bootsw_hd3*.sp).
* Both switches held on (SAMP high after 50 ns); VINP/VINN = 0.75 +/- 0.7 sin(2 pi 1 MHz t) (1.4 V pp a
* side) behind 1 kOhm each; 1 pF + 5 fF on each VOUT. fourier of VOUTP - VOUTN over the last period
* (of 6). hd3_track_dbc covers the tracking path (Ron(V) and junctions against dv/dt); the sampling
* instant's part is in bootsw_xfer (static).
VDD vddai 0 {vdd}
.csparam vdd={vdd}
VSS vssa 0 0
XP vinp voutp samp pd vddai vssa recsar_bootsw
XN vinn voutn samp pd vddai vssa recsar_bootsw
CLP voutp 0 1p
CLN voutn 0 1p
CCP voutp vssa 5f
CCN voutn vssa 5f
VPD pd 0 0
VSAMP samp 0 pwl 0 0 50n 0 50.5n {vdd}
VSP srcp 0 sin(0.75 0.7 1meg 0 0 0)
VSN srcn 0 sin(0.75 -0.7 1meg 0 0 0)
RSP srcp vinp 1k
RSN srcn vinn 1k
.control
set num_threads=1
save v(voutp) v(voutn)
tran 0.2n 6u 0 0.2n
let vdo = v(voutp) - v(voutn)
fourier 1meg vdo
linearize vdo
* own DFT over the last period (5000 points of 0.2 ns): harmonic 3 over harmonic 1
let npt = length(vdo)
let i1 = npt - 1
let i0 = npt - 5000
let vv = vdo[$&i0,$&i1]
let tv = time[$&i0,$&i1]
let w = 2*pi*1e6
let a1 = mean(vv*sin(w*tv))
let b1 = mean(vv*cos(w*tv))
let a3 = mean(vv*sin(3*w*tv))
let b3 = mean(vv*cos(3*w*tv))
let hd3 = 20*log10(sqrt(a3*a3+b3*b3)/sqrt(a1*a1+b1*b1))
let amp = 2*sqrt(a1*a1+b1*b1)
echo "fund_amp_v = $&amp"
echo "hd3_track_dbc = $&hd3"

.endc
