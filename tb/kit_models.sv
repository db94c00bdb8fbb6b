// Behavioural models of the sky130_fd_sc_hd cells that rtl/recsar_ctrl.sv instantiates by name,
// for Verilator only (Yosys reads the kit's liberty instead). Delays are round figures near the
// tt values; the delay cells carry delay because the loop's ordering depends on them.
`timescale 1ns/1ps

// X = A & !SLEEP (isolation to 0 while SLEEP is high)
module sky130_fd_sc_hd__lpflow_inputiso0p_1 (input logic A, input logic SLEEP, output logic X);
  assign X = A & ~SLEEP;
endmodule

// D latch, transparent while GATE is high, reset (Q = 0) while RESET_B is low; reset dominates.
module sky130_fd_sc_hd__dlrtp_1 (input logic D, input logic GATE, input logic RESET_B,
                                 output logic Q);
  always_latch
    if (!RESET_B)  Q = 1'b0;
    else if (GATE) Q = D;
endmodule

// Delay buffer (tt: about 0.25 ns rising).
module sky130_fd_sc_hd__dlymetal6s6s_1 (input logic A, output logic X);
  assign #0.25 X = A;
endmodule

