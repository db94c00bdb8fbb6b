recsar_dac weights: each weight's differential step as the converter loads and drives the DAC
* Sign-off bench of the drawn DAC (signoff/dac.toml): signoff supplies the models, the corner and the
* extracted recsar_dac. The DAC samples vd = 0.4 V at mid-rail, then CTLP10 .. CTLP0 rise one after
* another, 50 ns apart (weight 0 first), as the SAR loop sets each decision to 1. Prints step_i, the
* differential step of weight i in LSB of 2*VREF/1024; benches/blocks/dac_weights.py removes the gain
* and prints weight_error_lsb. Load and drive as in the converter (cells/recsar.spice): VREF 1.5 V
* behind 100 Ohm with the on-die 100 pF; 20 fF a side for the comparator's input gates on TOPP/TOPN;
* CTL, SAMP and PD are logic edges of 0.3 ns from the corner's supply, as the gated logic drives them.
* The sampling switches are ideal (their junction is in the 20 fF); the inputs come through 1 kOhm.
.param vdd=1.8 vref=1.5 vd=0.4
.csparam lsbv={2*vref/1024}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/recsar_dac.spice
Vref vref_s 0 {vref}
Rref vref_s VREFI 100
Cdr VREFI 0 100p
Vpd PD 0 0
Vsamp SAMP 0 pwl(0 {vdd} 100n {vdd} 100.3n 0)
Vinp vinp_s 0 {vref/2+vd/2}
Vinn vinn_s 0 {vref/2-vd/2}
Rinp vinp_s VINP 1k
Rinn vinn_s VINN 1k
S1 TOPP VINP SAMP 0 swm
S2 TOPN VINN SAMP 0 swm
.model swm sw vt=0.9 vh=0 ron=10 roff=1e14
Cgp TOPP 0 20f
Cgn TOPN 0 20f
VCP10 CTLP10 0 pwl(0 0 200n 0 200.3n {vdd})
VCP9 CTLP9 0 pwl(0 0 250n 0 250.3n {vdd})
VCP8 CTLP8 0 pwl(0 0 300n 0 300.3n {vdd})
VCP7 CTLP7 0 pwl(0 0 350n 0 350.3n {vdd})
VCP6 CTLP6 0 pwl(0 0 400n 0 400.3n {vdd})
VCP5 CTLP5 0 pwl(0 0 450n 0 450.3n {vdd})
VCP4 CTLP4 0 pwl(0 0 500n 0 500.3n {vdd})
VCP3 CTLP3 0 pwl(0 0 550n 0 550.3n {vdd})
VCP2 CTLP2 0 pwl(0 0 600n 0 600.3n {vdd})
VCP1 CTLP1 0 pwl(0 0 650n 0 650.3n {vdd})
VCP0 CTLP0 0 pwl(0 0 700n 0 700.3n {vdd})
VCN10 CTLN10 0 0
VCN9 CTLN9 0 0
VCN8 CTLN8 0 0
VCN7 CTLN7 0 0
VCN6 CTLN6 0 0
VCN5 CTLN5 0 0
VCN4 CTLN4 0 0
VCN3 CTLN3 0 0
VCN2 CTLN2 0 0
VCN1 CTLN1 0 0
VCN0 CTLN0 0 0
X1 TOPP TOPN CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8
+ CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 SAMP PD VINP VINN VREFI 0 recsar_dac
.control
set num_threads=1
save v(topp) v(topn)
tran 0.05n 750n
let vdt = v(topp)-v(topn)
let lsb = lsbv
* each step from 2 ns before its CTL edge to 2 ns before the next one: 48 ns of settling
let i = 0
while i < 11
  let ta = 198n + 50n*i
  let tb = ta + 50n
  meas tran va find vdt at=$&ta
  meas tran vb find vdt at=$&tb
  let s = (va - vb)/lsb
  echo "step_$&i = $&s"
  let i = i + 1
end
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
