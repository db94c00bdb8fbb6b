bootsw_hd3: sampled distortion of the recsar_bootsw pair at 1 MHz, -0.5 dBFS
* The pair samples a differential sine through the 1 kOhm sources onto the DAC's top plates, loaded
* as in the converter: recsar_dac (the drawn core, extracted, where signoff has its layout) in its
* reset pattern with its input units on VINP and VINN, the comparator's inputs (recsar_comp, in reset)
* on TOPP and TOPN, and SAMP from the logic's and2_1 (SAMP = CLK AND EN) on the 2 MHz bench clock
* (high 150 ns, 2 ns edges). Supplies at the on-die nodes.
* Record: N = 32 samples at fs = 2 MHz, fin = 15/32 fs = 937.5 kHz (coherent, odd bin coprime with N,
* so no window), after two whole periods that let the inputs and the bootstrap capacitors settle.
* HD3 folds to bin 13, HD2 to bin 2, HD5 to bin 11. The circuit has no noise source here, so 32
* samples resolve each harmonic exactly.
* Figures (VTOPP - VTOPN):
*   hd3_dbc      20 ns after CLK falls (the input units are back at their reset levels; the first
*                decision would be taken here): bin 13 against bin 15
*   sfdr_db      the same record: fundamental against the largest other bin but DC
*   sndr_db      the same record: fundamental against all other bins but DC
*   fund_v       its differential amplitude
*   hd3_sw_dbc   as the switches left the top plates: read as the DAC's delayed phase SAMPD crosses 90%
*                of VREF falling (after the switch gates are low, before the input units leave VIN)
* Numerics: reltol 1e-4 with a 5 ns step gives the figure of reltol 1e-5 at 0.5 ns within 0.1 dB; the
* default reltol (1e-3) moves it by 2 dB.
.options reltol=1e-4
.param vref=1.5
.param ain={0.5*vref*10**(-0.5/20)}
.param fin=937.5k
.csparam vref={vref}
VDD VDDAI 0 {vdd}
VREF VREFI 0 {vref}
VPD PD 0 0
* bench clock: first rising 50% point at 21 ns, falling at 171 ns, period 500 ns
VCLK CLK 0 pulse(0 {vdd} 20n 2n 2n 148n 500n)
* SAMP as the logic makes it (and2_1, EN high), with the logic netlist's wire estimate on it
XSA CLK VDDAI 0 0 VDDAI VDDAI SAMP sky130_fd_sc_hd__and2_1
CWS SAMP 0 1.5f
* inputs: common mode VREF/2, each side ain (-0.5 dBFS of the +-VREF differential span), behind 1 kOhm
VSP SP 0 sin({vref/2} {ain} {fin} 0 0 0)
VSN SN 0 sin({vref/2} {-ain} {fin} 0 0 0)
RSP SP VINP 1k
RSN SN VINN 1k
XSWP VINP TOPP SAMP PD VDDAI 0 recsar_bootsw
XSWN VINN TOPN SAMP PD VDDAI 0 recsar_bootsw
* DAC in its reset pattern: every CTL low, as from the sampling phase to the first decision
XDAC TOPP TOPN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 SAMP PD VINP VINN VREFI 0 recsar_dac
* comparator in reset (CLKC low) on its supply
XCMP TOPP TOPN 0 OUTP OUTN VDDAI 0 recsar_comp
.control
set num_threads=1
let npt = 32
let kin = 15
let nset = 2
let tfall0 = 171n
let tstop = tfall0 + (nset + npt - 1)*500n + 21n
let vsd = 0.9*vref
save v(topp) v(topn) v(xdac.sampd)
tran 5n $&tstop
let dd = v(topp) - v(topn)
let y = vector(npt)
let ysw = vector(npt)
let n = 0
while n < npt
  let tf = tfall0 + (nset + n)*500n
  let tr = tf + 20n
  meas tran yy find dd at=$&tr
  let y[n] = yy
  meas tran tsd when v(xdac.sampd)=$&vsd fall=1 td=$&tf
  meas tran yw find dd at=$&tsd
  let ysw[n] = yw
  let n = n + 1
end
* DFT of both records, bins 0..npt/2
let nn = vector(npt)
let pw = vector(npt/2 + 1)
let pws = vector(npt/2 + 1)
let b = 0
while b <= npt/2
  let c = mean(y*cos(2*pi*b*nn/npt))
  let s = mean(y*sin(2*pi*b*nn/npt))
  let pw[b] = c*c + s*s
  let c = mean(ysw*cos(2*pi*b*nn/npt))
  let s = mean(ysw*sin(2*pi*b*nn/npt))
  let pws[b] = c*c + s*s
  let b = b + 1
end
* the Nyquist bin's cosine carries the whole amplitude: scale it as the others
let pw[npt/2] = pw[npt/2]/4
let pws[npt/2] = pws[npt/2]/4
let h3b = 3*kin - npt
let pf = pw[kin]
let hd3 = 10*log10(pw[h3b]/pf)
let hd3sw = 10*log10(pws[h3b]/pws[kin])
let pw[kin] = 0
let pw[0] = 0
let sfdr = 10*log10(pf/vecmax(pw))
let sndr = 10*log10(pf/(mean(pw)*length(pw)))
let fund = 2*sqrt(pf)
echo "fund_v = $&fund"
echo "hd3_dbc = $&hd3"
echo "sfdr_db = $&sfdr"
echo "sndr_db = $&sndr"
echo "hd3_sw_dbc = $&hd3sw"
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
