# recsar_ctrl.sdc: timing constraints of the SAR control, read by the flow and by flow/report.tcl.
# Ports and leaf pins only (the flow reads the netlist flat). Units: ns, pF.
#
# Timed (CLK domain):
#   - the PD synchroniser u_aon EN flop (dfrtp, D tied high) on CLK rising;
#   - SAMP = CLK & EN: EN's rise after CLK rising must reach SAMP within 5 ns, so that the first
#     sampling phase after power-down loses at most 5 ns of its 150 ns (output delay 145 ns before
#     CLK falling); SAMP must not lead CLK falling (output delay 0 for hold);
#   - AWAKE, the isolation flop u_aon (dfrtn) on CLK falling, and SLEEP, its inverse, into the
#     isolation cells and the encoder: each must settle within 10 ns of CLK falling (output delay
#     340 ns before CLK rising; load about 50 fF: the encoder's ten isolation cells or its resets,
#     with wiring).
# Not timed (self-timed handshakes, judged by the transistor benches' margin rows margin_hold_ns
# to margin_sampling_ns and ctl_both_v): the comparator's verdict (VALIDB, OUTP, OUTN), RDY and
# TIMEOUT into the loop; the set latches (a22o / a2bb2o with their outputs fed back) and the CLKC
# latch; the loop reset from CLK falling; and the outputs that follow the loop (CLKC, CTLP, CTLN,
# EOC, RAW), read by the comparator, the DAC drivers and the encoder. PD is asynchronous: its
# release meets CLK at any phase, and the one flop with D tied high settles within a clock period.
# flow/report.tcl counts an unconstrained endpoint as a violation unless it is one of
# ::untimed_outputs or lies in the fanout of ::untimed_inputs.
set ::untimed_inputs  {PD VALIDB OUTP OUTN RDY TIMEOUT}
set ::untimed_outputs {CLKC CTLP[*] CTLN[*] EOC RAW[*]}

# CLK: 2 MHz, high 150 ns (the sampling phase), 2 ns edges
create_clock -name CLK -period 500 -waveform {0 150} [get_ports CLK]
set_clock_transition 2.0 [get_clocks CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# 5% derate on every cell and net delay: late paths 5% slower, early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# inputs: the comparator, ready and delay blocks' outputs and the PD buffer, about 0.5 ns edges
set_input_transition 0.5 [get_ports $::untimed_inputs]
# outputs: about 20 fF each (the DAC drivers' gates, the blocks' inputs and their wiring)
set_load 0.02 [all_outputs]

set_output_delay -clock CLK -clock_fall -max 145 [get_ports SAMP]
set_output_delay -clock CLK -clock_fall -min 0 [get_ports SAMP]
set_load 0.05 [get_ports {SLEEP AWAKE}]
set_output_delay -clock CLK -max 340 [get_ports {SLEEP AWAKE}]
set_output_delay -clock CLK -min 0 [get_ports {SLEEP AWAKE}]

set_false_path -from [get_ports $::untimed_inputs]
set_false_path -to [get_ports $::untimed_outputs]
