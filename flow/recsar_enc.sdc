# recsar_enc.sdc: timing constraints of the output encoder, read by the flow and by flow/report.tcl.
# Ports and leaf pins only (the flow reads the netlist flat). Units: ns, pF.
#
# Timed:
#   - the RAW register (clocked by EOC) through the adder into the DOUT register (clocked by CLK):
#     EOC is a clock whose rising edge comes 30 ns before CLK rising, the least window of the
#     specification (at ss_cold; wider at the other corners), so the adder's settling is checked
#     against the real window;
#   - AWAKE and SLEEP, the control's isolation flop and its inverse (launched at CLK falling, up to
#     10 ns later with their wiring): AWAKE into both registers' resets (recovery and removal against
#     CLK and EOC), SLEEP into the DOUT isolation cells;
#   - DOUT: registered at CLK rising and read by the macro's user at the next CLK rising edge with
#     up to 10 ns setup (output delay 10 ns), never before the edge that registered it (0 for hold).
# Not timed: RAW into the RAW register. RAW comes from the control's latches and settles before
# EOC by the loop's own sequencing (decision 11 is set before E[12], which waits for CLKC and its
# delayed copy to fall, then EOC), and holds until the loop reset after the next CLK rising edge:
# a handshake that the transistor benches judge, not an STA path. The encoder has no PD input: the
# control's synchroniser decides for the macro. flow/report.tcl counts an unconstrained endpoint as a violation unless it is one of
# ::untimed_outputs or lies in the fanout of ::untimed_inputs.
set ::untimed_inputs  {RAW[*]}
set ::untimed_outputs {}

# CLK: 2 MHz, high 150 ns, 2 ns edges. EOC: one rising edge a period, 30 ns before CLK rising.
create_clock -name CLK -period 500 -waveform {0 150} [get_ports CLK]
create_clock -name EOC -period 500 -waveform {470 490} [get_ports EOC]
set_clock_transition 2.0 [get_clocks CLK]
set_clock_transition 0.5 [get_clocks EOC]
set_clock_uncertainty 0.1 [all_clocks]

# 5% derate on every cell and net delay: late paths 5% slower, early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# inputs: the control's isolation cells and its SLEEP driver, about 0.5 ns edges
set_input_transition 0.5 [get_ports {SLEEP AWAKE RAW[*]}]
set_input_delay -clock CLK -clock_fall -max 10 [get_ports {SLEEP AWAKE}]
set_input_delay -clock CLK -clock_fall -min 0.2 [get_ports {SLEEP AWAKE}]
# outputs: the macro's DOUT pins, about 50 fF of wiring and pad-side load each
set_load 0.05 [all_outputs]

set_output_delay -clock CLK -max 10 [get_ports {DOUT[*]}]
set_output_delay -clock CLK -min 0 [get_ports {DOUT[*]}]

set_false_path -from [get_ports $::untimed_inputs]
