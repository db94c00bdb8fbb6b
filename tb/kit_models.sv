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


// X = A1 & A2 | B1 & B2. With X fed back to B1 it is the loop's set latch; the delay lets the
// loop settle as the cell's does.
module sky130_fd_sc_hd__a22o_1 (input logic A1, input logic A2, input logic B1, input logic B2,
                                output logic X);
  assign #0.1 X = (A1 & A2) | (B1 & B2);
endmodule

// X = !A1_N & !A2_N | B1 & B2 (the E set latch, X fed back to B1).
module sky130_fd_sc_hd__a2bb2o_1 (input logic A1_N, input logic A2_N, input logic B1,
                                  input logic B2, output logic X);
  assign #0.1 X = (~A1_N & ~A2_N) | (B1 & B2);
endmodule

// Buffer (tt: about 0.1 ns).
module sky130_fd_sc_hd__buf_4 (input logic A, output logic X);
  assign #0.1 X = A;
endmodule
