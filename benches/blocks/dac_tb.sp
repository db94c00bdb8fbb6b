* recsar_dac development bench: input attenuation of the input units, each weight's step, SAMPD delay
* Ideal switches stand in for the sampling switches (TOP tracks VIN while SAMP is high). vd = 0.4 V.
* Prints atten (sampled difference / vd; (Ct-16)/Ct by design), step_k (differential step of weight k
* in LSB of 2*VREF/1024), eta (sum of steps / VREF), tsampd_ns (SAMP falling to SAMPD falling, 50%).
.param vdd=1.8 vref=1.5 vd=0.4
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/recsar_dac.spice
Vref VREFI 0 {vref}
Vpd PD 0 0
Vsamp SAMP 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vinp VINP 0 {vref/2+vd/2}
Vinn VINN 0 {vref/2-vd/2}
* ideal sampling switches; 8 fF each side stands for the comparator's gates and the switch junction
S1 TOPP VINP SAMP 0 swm
S2 TOPN VINN SAMP 0 swm
Cgp TOPP 0 8f
Cgn TOPN 0 8f
.model swm sw vt=0.9 vh=0 ron=10 roff=1e14
VCP0 CTLP0 0 pwl(0 0 700n 0 700.1n {vdd})
VCN0 CTLN0 0 0
VCP1 CTLP1 0 pwl(0 0 650n 0 650.1n {vdd})
VCN1 CTLN1 0 0
VCP2 CTLP2 0 pwl(0 0 600n 0 600.1n {vdd})
VCN2 CTLN2 0 0
VCP3 CTLP3 0 pwl(0 0 550n 0 550.1n {vdd})
VCN3 CTLN3 0 0
VCP4 CTLP4 0 pwl(0 0 500n 0 500.1n {vdd})
VCN4 CTLN4 0 0
VCP5 CTLP5 0 pwl(0 0 450n 0 450.1n {vdd})
VCN5 CTLN5 0 0
VCP6 CTLP6 0 pwl(0 0 400n 0 400.1n {vdd})
VCN6 CTLN6 0 0
VCP7 CTLP7 0 pwl(0 0 350n 0 350.1n {vdd})
VCN7 CTLN7 0 0
VCP8 CTLP8 0 pwl(0 0 300n 0 300.1n {vdd})
VCN8 CTLN8 0 0
VCP9 CTLP9 0 pwl(0 0 250n 0 250.1n {vdd})
VCN9 CTLN9 0 0
VCP10 CTLP10 0 pwl(0 0 200n 0 200.1n {vdd})
VCN10 CTLN10 0 0
X1 TOPP TOPN CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 SAMP PD VINP VINN VREFI 0 recsar_dac
.control
set num_threads=1
save v(topp) v(topn) v(samp) v(x1.sampd)
tran 0.05n 760n
let vdt = v(topp)-v(topn)
let lsb = 2*1.5/1024
meas tran tsd trig v(samp) val=0.9 fall=1 targ v(x1.sampd) val=0.75 fall=1
let tsampd_ns = tsd*1e9
echo "tsampd_ns = $&tsampd_ns"
meas tran v0 find vdt at=195n
let atten = v0/0.4
echo "atten = $&atten"
meas tran va find vdt at=198n
meas tran vb find vdt at=248n
let s = (va - vb)/lsb
echo "step_0 = $&s"
meas tran va find vdt at=248n
meas tran vb find vdt at=298n
let s = (va - vb)/lsb
echo "step_1 = $&s"
meas tran va find vdt at=298n
meas tran vb find vdt at=348n
let s = (va - vb)/lsb
echo "step_2 = $&s"
meas tran va find vdt at=348n
meas tran vb find vdt at=398n
let s = (va - vb)/lsb
echo "step_3 = $&s"
meas tran va find vdt at=398n
meas tran vb find vdt at=448n
let s = (va - vb)/lsb
echo "step_4 = $&s"
meas tran va find vdt at=448n
meas tran vb find vdt at=498n
let s = (va - vb)/lsb
echo "step_5 = $&s"
meas tran va find vdt at=498n
meas tran vb find vdt at=548n
let s = (va - vb)/lsb
echo "step_6 = $&s"
meas tran va find vdt at=548n
meas tran vb find vdt at=598n
let s = (va - vb)/lsb
echo "step_7 = $&s"
meas tran va find vdt at=598n
meas tran vb find vdt at=648n
let s = (va - vb)/lsb
echo "step_8 = $&s"
meas tran va find vdt at=648n
meas tran vb find vdt at=698n
let s = (va - vb)/lsb
echo "step_9 = $&s"
meas tran va find vdt at=698n
meas tran vb find vdt at=748n
let s = (va - vb)/lsb
echo "step_10 = $&s"
meas tran vend find vdt at=748n
let eta = (v0 - vend)/1.5
echo "eta = $&eta"
.endc
.end
