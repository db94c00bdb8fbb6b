* recsar: top level of the converter macro

.include ../logic/recsar_ctrl.spice
.include ../logic/recsar_enc.spice

* The macro: the converter core and the output encoder. DOUT is the code of the last conversion,
* registered at the CLK rising edge that ends its window; DOUT, EOC and RAW are low in power-down.
.subckt recsar VINP VINN CLK PD EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDDA VREF VSSA
XCORE VINP VINN CLK PD EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ VDDA VREF VSSA VDDSW SLEEP AWAKE recsar_core
* the encoder: its always-on part (DOUT isolation) on VDDA, its core on the gated VDDSW; SLEEP (its
* isolation) and AWAKE (its registers' reset) come from the control's PD synchroniser, the macro's only one
XENC CLK SLEEP AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDDA VDDSW VSSA recsar_enc
.ends recsar

* The converter core: everything but the encoder (the long converter decks simulate this level and
* compute the code from RAW; benches/dout.sp adds the encoder as the macro does). VDDSW, the gated
* supply, is a pin for the encoder's core, and SLEEP and AWAKE (the control's isolation and its inverse)
* for the encoder.
.subckt recsar_core VINP VINN CLK PD EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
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
XCMP TOPP TOPN CLKC OUTP OUTN VDDSW VSSA recsar_comp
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
.ends recsar_core
