// recsar_enc: output encoder, raw decisions to the 10-bit code
//
// RAW (the twelve decisions) is registered at EOC rising; the design-weight sum of that register is
// registered into DOUT at the next CLK rising edge, which ends the conversion window. The adder has
// the rest of the window (EOC to CLK rising, at least 30 ns at ss_cold) to settle, so DOUT never
// takes a word that the last decision is still carrying through (review table, R6).
//
// Code (the package's comment): code = round(511.5 + sum_i (2 d_i - 1) c_i + (2 d_11 - 1) c_10 / 2),
// clamped to 0..1023, d_i = RAW[11-i]. Since sum_i c_i + c_10 / 2 = 512, this is
//     code = min(floor(2 V), 1023),   V = sum_{i<=10} d_i c_i + d_11 c_10 / 2   (LSB, 0..512),
// where 2V is a whole number only at the ends (the weights are whole multiples of 512 / 49785 LSB,
// and 49785 is odd), and with the weights held as integers K_i = round(c_i 2^Q):
//     code = U >> (Q-1),   U = sum d_i K_i   (clamped only if the rounded K_i can reach 1024).
// The package's rounded copy (CODE_Q8, HALF_LAST_Q8) is too coarse for that: at Q = 8 twenty words
// land exactly on a half, ten of them truly above it and ten below, so no rounding rule gives the
// exact code. Here Q = 16: the K_i come from the package's unit counts (the design weights), each one
// rounds to the package's CODE_Q8 / HALF_LAST_Q8 at Q = 8 (checked at elaboration), and the logic
// bench checks all 4096 raw words against the benches' code computation.
//
// Power domains, one submodule each (the hierarchy is kept through synthesis):
//   recsar_enc_aon  (VDDAI, always on): the isolation cells (lpflow_inputiso0p, X = A & !SLEEP) on
//                   DOUT, so DOUT reads 0 in power-down; nothing else.
//   recsar_enc_core (VDDSW, gated): both registers and the adder, about all of the encoder's cells,
//                   held in reset while AWAKE is low.
// Why: on VDDSW the encoder's cells leak nothing in power-down; their state is worth nothing there
// (DOUT is 0 in power-down). Only the ten isolation cells stay on VDDAI.
// SLEEP and AWAKE (its inverse) come from the control (recsar_ctrl), whose PD synchroniser is the
// macro's only one: it decides which CLK rising edge ends a sleep, and SLEEP falls at the CLK falling
// edge after it, where
// the first conversion starts. So the registers leave reset at least 150 ns after release, once VDDSW
// is up (the plan's 100 ns), whatever the phase of the release, and before the first EOC; DOUT reads
// 0 until the CLK rising edge after the first conversion, which brings its code. With a flop of its
// own on PD, the encoder could resolve a release near a CLK edge one edge later than the control and
// still be in reset at the first EOC: the first DOUT after that wake would read 0.

module recsar_enc
  import recsar_pkg::*;
(
  input  logic            CLK,      // conversion clock: rising edge ends a conversion window
  input  logic            SLEEP,    // from recsar_ctrl: DOUT isolation, high in power-down
  input  logic            AWAKE,    // from recsar_ctrl: NOT SLEEP, the registers' reset (active low)
  input  logic            EOC,      // twelve decisions done (from recsar_ctrl, isolated)
  input  logic [NDEC-1:0] RAW,      // raw decisions, RAW[11-i] = decision i (isolated)
  output logic [9:0]      DOUT      // code of the last conversion (isolated)
);
  logic [9:0] dout_sw;

  recsar_enc_aon u_aon (.SLEEP, .DOUT_SW(dout_sw), .DOUT);

  recsar_enc_core u_core (.CLK, .AWAKE, .EOC, .RAW, .DOUT(dout_sw));
endmodule

// Always-on part (VDDAI).
module recsar_enc_aon (
  input  logic       SLEEP,
  input  logic [9:0] DOUT_SW,   // from the gated domain: mid-rail while VDDSW is off
  output logic [9:0] DOUT
);
  for (genvar k = 0; k < 10; k++) begin : g_iso
    sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso_dout (.A(DOUT_SW[k]), .SLEEP(SLEEP), .X(DOUT[k]));
  end
endmodule

// Gated part (VDDSW): RAW register, weighted sum, DOUT register.
module recsar_enc_core
  import recsar_pkg::*;
(
  input  logic            CLK,
  input  logic            AWAKE,    // from the control; low resets both registers
  input  logic            EOC,
  input  logic [NDEC-1:0] RAW,
  output logic [9:0]      DOUT
);
  localparam int Q = 16;            // fraction bits of the weights (LSB / 2^Q)

  // c_i in LSB for i = 0..10 (weight i), and c_10 / 2 for i = 11, from the unit counts: an LSB-side
  // weight of n units acts on TOP as n * BRIDGE / (LSB node's total), and the code weights scale the
  // sum so that all ones is 1023.5 (the package's comment).
  function automatic real code_weight(int i);
    real lsb_node, w [NW], s;
    lsb_node = real'(TERM_UNITS + BRIDGE_UNITS) + real'(CPL_MILLIUNITS) / 1000.0;
    for (int k = N_MSB; k < NW; k++) lsb_node += real'(UNITS[k]);
    s = 0.0;
    for (int k = 0; k < NW; k++) begin
      w[k] = (k < N_MSB) ? real'(UNITS[k]) : real'(UNITS[k]) * real'(BRIDGE_UNITS) / lsb_node;
      s += w[k];
    end
    s += w[NW-1] / 2.0;
    return (i < NW) ? w[i] * 512.0 / s : w[NW-1] * 256.0 / s;
  endfunction

  // K_i = round(c_i 2^Q), i = 0..11
  typedef longint kq_t [NDEC];
  function automatic kq_t weights_q();
    kq_t k;
    for (int i = 0; i < NDEC; i++) k[i] = longint'(code_weight(i) * real'(longint'(1) << Q));
    return k;
  endfunction

  localparam kq_t K = weights_q();

  function automatic longint weight_sum();
    longint s = 0;
    for (int i = 0; i < NDEC; i++) s += K[i];
    return s;
  endfunction

  localparam longint SUM_K = weight_sum();
  localparam int     UW    = $clog2(SUM_K + 1);        // width of the sum
  localparam longint TOP_Q = longint'(1024) << (Q - 1);   // 2V = 1024, past the last code

  // The weights are the package's: each rounds to CODE_Q8 (HALF_LAST_Q8) at Q = 8.
  for (genvar i = 0; i < NDEC; i++) begin : g_chk
    localparam longint K8 = (K[i] + (longint'(1) << (Q - 9))) >> (Q - 8);
    if (K8 != ((i < NW) ? longint'(CODE_Q8[i]) : longint'(HALF_LAST_Q8))) begin : g_bad
      $error("recsar_enc: weight %0d differs from recsar_pkg's CODE_Q8", i);
    end
  end

  // RAW register, at EOC rising
  logic [NDEC-1:0] raw_q;
  always_ff @(posedge EOC or negedge AWAKE)
    if (!AWAKE) raw_q <= '0;
    else     raw_q <= RAW;

  // U = sum d_i K_i, d_i = raw_q[11-i], with each K_i in its non-adjacent form K_i = P_i - N_i
  // (signed binary digits, no two adjacent nonzero: about a third of the bits, not a half):
  //     U = sum_i (d_i ? P_i : N_i) - sum_i N_i,
  // so that each nonzero digit is one bit of the adder tree (d_i or !d_i) and the N_i sum is one
  // constant. This takes the core from about 3,800 to about 3,000 transistors (Yosys and abc, tt
  // liberty), which every transistor deck with the encoder pays for at every time point.
  function automatic kq_t naf_part(bit negative);
    kq_t r;
    for (int i = 0; i < NDEC; i++) begin
      longint k = K[i];
      longint p = 0, n = 0;
      for (int j = 0; j < 40; j++) begin
        if (k[0]) begin
          if (k[1]) begin n |= longint'(1) << j; k = k + 1; end   // digit -1
          else      begin p |= longint'(1) << j; k = k - 1; end   // digit +1
        end
        k = k >> 1;
      end
      r[i] = negative ? n : p;
    end
    return r;
  endfunction

  localparam kq_t KP = naf_part(1'b0);
  localparam kq_t KN = naf_part(1'b1);

  function automatic longint n_sum();
    longint s = 0;
    for (int i = 0; i < NDEC; i++) s += KN[i];
    return s;
  endfunction

  logic [UW-1:0] u;
  always_comb begin
    u = UW'(-n_sum());
    for (int i = 0; i < NDEC; i++)
      u = u + (raw_q[NDEC-1-i] ? UW'(KP[i]) : UW'(KN[i]));
  end

  // code = floor(2V) = U >> (Q-1), 1023 where all ones reaches 2V = 1024 (only if the rounded
  // weights can reach it)
  logic [9:0] code;
  if (SUM_K >= TOP_Q) begin : g_clamp
    assign code = (u >= UW'(TOP_Q)) ? 10'd1023 : u[Q+8:Q-1];
  end else begin : g_noclamp
    assign code = u[UW-1:Q-1];
  end

  // DOUT register, at the CLK rising edge that ends the window
  always_ff @(posedge CLK or negedge AWAKE)
    if (!AWAKE) DOUT <= '0;
    else     DOUT <= code;
endmodule
