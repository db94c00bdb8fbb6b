* recsar timeout: every decision times out, at the corner signoff gives
* The macro with its comparator's two inputs tied to one node, VSSA, so that no decision resolves and
* each one waits for the timeout, which forces a 0: with its input pair off, the first stage never
* discharges DP/DN and the latch stays held in reset, while CLKC still drives every gate it drives in
* the converter. (Tied to a top plate instead, the schematic's exactly symmetric comparator resolves
* from its metastable point at times the simulator's arithmetic sets, and some decisions then come
* before the timeout: seen at ss_cold, raw word 735.) recsar_tied below is cells/recsar.spice's recsar_core with only
* that change (tests/check_tied.py holds the copy to the top level). Starts in power-down, released 5 ns
* after the first CLK rising edge; conversion 1 samples from 521 ns. Prints tconv_to_ns (CLK falling to
* EOC), eoc_to (1 if EOC came before the next CLK rising edge), rawword_to (expected 0) and
* window_left_ns, the time from EOC to the end of the conversion window (the next CLK rising edge).
.param vdd=1.8 vref=1.5 clkdel=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../logic/recsar_ctrl.spice
* ---- copy of the top level, comparator inputs tied ----
.subckt recsar_tied VINP VINN CLK PD EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ VDDA VREF VSSA VDDSW SLEEP AWAKE

* Sampling switches, one a side; always on VDDA (VDDAI), PD-isolated inside.
XSWP VINP TOPP SAMP PD VDDA VSSA recsar_bootsw
XSWN VINN TOPN SAMP PD VDDA VSSA recsar_bootsw

* DAC array and its drivers on VREF (never gated; PD-isolated inside).
XDAC TOPP TOPN
+ CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0
+ CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0
+ SAMP PD VINP VINN VREF VSSA recsar_dac

* Comparator, ready detector and timeout one-shot on the gated supply VDDSW.
XCMP VSSA VSSA CLKC OUTP OUTN VDDSW VSSA recsar_comp
XRDY OUTP OUTN CLKC VALIDB RDY VDDSW VSSA recsar_ready
XDLY CLKC TIMEOUT VDDSW VSSA recsar_delay

* Header power gate: VDDSW from VDDA, pulled to VSSA in power-down.
XPG PD PDB VDDSW VDDA VSSA recsar_pgate

* SAR control: PD synchroniser and isolation on VDDA, the loop on VDDSW.
XCTL CLK PD VALIDB OUTP OUTN RDY TIMEOUT SAMP CLKC
+ CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0
+ CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0
+ EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 SLEEP AWAKE
+ VDDA VDDSW VSSA recsar_ctrl

* On-die decaps, thin-oxide nfet capacitors (about 8.4 fF/um2) in 5 x 5 um fingers so that the channel's
* resistance stays near 1 Ohm in all (a single square plate would give a tau of tens of ns).
* Cdr: 100 pF on VREF (the plan's start): tau = 100 Ohm x 100 pF = 10 ns, so a droop from a DAC step is
* gone within a decision; what is left is forgiven by the redundancy.
XCDR VSSA VREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 m=480
* Cda: 200 pF on VDDA: holds VDDA through the header's inrush at wake-up and the comparator's peaks.
XCDA VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 m=960
.ends recsar_tied
* ---- bench: the fixture's supplies, clock and sources ----
Vdda vdda_s 0 {vdd}
Rdda vdda_s VDDA 100
Vref vref_s 0 {vref}
Rref vref_s VREF 100
Vclk CLK 0 pulse(0 {vdd} {20n+clkdel} 2n 2n 148n 500n)
Rinp vinp_s VINP 1k
Rinn vinn_s VINN 1k
Vinp vinp_s 0 {vref/2}
Vinn vinn_s 0 {vref/2}
Vhalf half 0 {vdd/2}
Rhalf half 0 1meg
Vpd PD 0 pwl(0 {vdd} 25n {vdd} 27n 0)
Bword word 0 V = 2048*u(v(RAW11)-{vdd/2}) + 1024*u(v(RAW10)-{vdd/2}) + 512*u(v(RAW9)-{vdd/2})
+ + 256*u(v(RAW8)-{vdd/2}) + 128*u(v(RAW7)-{vdd/2}) + 64*u(v(RAW6)-{vdd/2}) + 32*u(v(RAW5)-{vdd/2})
+ + 16*u(v(RAW4)-{vdd/2}) + 8*u(v(RAW3)-{vdd/2}) + 4*u(v(RAW2)-{vdd/2}) + 2*u(v(RAW1)-{vdd/2})
+ + u(v(RAW0)-{vdd/2})
Rword word 0 1meg
XDUT VINP VINN CLK PD EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ VDDA VREF 0 VDDSW SLEEP AWAKE recsar_tied
* trtol=1 here, not the fixture's 3: this deck's window_left_ns sits within a nanosecond of its bound at
* ss_cold, and trtol=3 lengthens a conversion there by about 2 ns against trtol=1 (1.2-1.6 ns against
* reltol / 10 at tt and ff_hot): 28.13 ns at trtol=3 (clean-clone CI run of 5cd1961) against 30.44 at
* trtol=1 (`signoff sim signoff/recsar.toml timeout --corner ss_cold` on that commit with this line);
* Simulation settings and cost, Numerical check of trtol = 3. It costs about 7 CPU-minutes a sign-off.
.options klu trtol=1
* the step pacer of benches/fixture.sp (see there)
Bpgate pgate 0 V = 0.125*(1+tanh((0.9*{vdd}-v(CLK))/0.02))*(1+tanh(({vdd}/2-v(EOC))/0.05))*
+ (1+tanh((v(xdut.xctl.en)-{vdd}/2)/0.05))
Rpgate pgate 0 1meg
Bpace1 pace1 0 V = v(pgate)*sin(2*pi*time/1.6e-9)
Cpace1 pace1 0 1p
Bpace2 pace2 0 V = v(pgate)*cos(2*pi*time/1.6e-9)
Cpace2 pace2 0 1p
.control
set num_threads=1
save v(clk) v(eoc) v(half) v(word) v(xdut.timeout) v(xdut.clkc)
tran 1n 1030n 0 5n
let vh = v(half)[0]
meas tran tc trig v(clk) val=$&vh fall=2 targ v(eoc) val=$&vh rise=1
meas tran tend when v(clk)=$&vh rise=3
meas tran teoc when v(eoc)=$&vh rise=1
meas tran wv find v(word) at=1010n
meas tran eocv find v(eoc) at=1010n
let eoc_to = eocv gt vh
let tconv_to_ns = tc*1e9
let window_left_ns = (tend - teoc)*1e9
echo "tconv_to_ns = $&tconv_to_ns"
echo "window_left_ns = $&window_left_ns"
echo "eoc_to = $&eoc_to"
echo "rawword_to = $&wv"
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
