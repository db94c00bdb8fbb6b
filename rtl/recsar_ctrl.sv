// recsar_ctrl: asynchronous SAR control with power-down sequencing
//
// Two power domains, one submodule each (the hierarchy is kept through synthesis):
//   recsar_ctrl_aon  (VDDAI, always on): the macro's one PD synchroniser EN, SAMP = CLK & EN, the
//                    isolation control SLEEP and its inverse AWAKE, and the isolation cells
//                    (lpflow_inputiso0p) on EOC and RAW, which leave the gated domain. SLEEP is also
//                    the encoder's DOUT isolation and AWAKE its registers' reset (active low), so one
//                    flop decides for the whole macro which CLK edge ends a sleep.
//   recsar_ctrl_loop (VDDSW, gated):     the self-timed SAR loop, reset while CLK is high or EN low.
// Kit cells instantiated by name: the isolation cells, the set latches of the loop (an AND-OR cell
// with its output fed back), the CLKC latch and one delay buffer; the rest is synthesised.
// The Verilator bench takes behavioural models of these from tb/kit_models.sv, Yosys the liberty.
// Decision i (i = 0 first) sets RAW[11-i] and, for i <= 10, one of CTLP[10-i] / CTLN[10-i].

module recsar_ctrl
  import recsar_pkg::*;
(
  input  logic            CLK,      // conversion clock: high = sampling phase, resets the loop
  input  logic            PD,       // power-down request, asynchronous
  input  logic            VALIDB,   // comparator decided (active low), from recsar_ready
  input  logic            OUTP,     // comparator outputs (buffered alike inside the comparator):
  input  logic            OUTN,     //   both low in reset, OUTP alone high for INP > INN
  input  logic            RDY,      // DAC settled after the last CTL edge, from recsar_ready
  input  logic            TIMEOUT,  // no decision in time, from recsar_delay
  output logic            SAMP,     // sampling switches and DAC reset pattern
  output logic            CLKC,     // comparator clock, high = evaluate
  output logic [NW-1:0]   CTLP,     // DAC drivers, P side; CTLP[10-i] carries weight i
  output logic [NW-1:0]   CTLN,     // DAC drivers, N side
  output logic            EOC,      // twelve decisions done (isolated)
  output logic [NDEC-1:0] RAW,      // raw decisions, RAW[11-i] = decision i (isolated)
  output logic            SLEEP,    // isolation: high from PD until the CLK falling edge after
                                    //   the synchroniser saw PD low
  output logic            AWAKE     // NOT SLEEP: the encoder's registers' reset (active low)
);
  logic            en;
  logic            eoc_sw;
  logic            d11_sw;      // decision 11, which switches no weight

  recsar_ctrl_aon u_aon (
    // RAW[11-i] = decision i = CTLP[10-i] for i <= 10, RAW[0] = decision 11
    .CLK, .PD, .EOC_SW(eoc_sw), .RAW_SW({CTLP, d11_sw}),
    .EN(en), .SAMP, .EOC, .RAW, .SLEEP, .AWAKE
  );

  recsar_ctrl_loop u_loop (
    .CLK, .EN(en), .VALIDB, .OUTP, .OUTN, .RDY, .TIMEOUT,
    .CLKC, .CTLP, .CTLN, .EOC(eoc_sw), .D11(d11_sw)
  );
endmodule

// Always-on part (VDDAI).
module recsar_ctrl_aon
  import recsar_pkg::*;
(
  input  logic            CLK,
  input  logic            PD,
  input  logic            EOC_SW,   // from the gated domain: mid-rail when VDDSW is off
  input  logic [NDEC-1:0] RAW_SW,
  output logic            EN,       // loop enabled
  output logic            SAMP,
  output logic            EOC,
  output logic [NDEC-1:0] RAW,
  output logic            SLEEP,
  output logic            AWAKE
);
  // The always-on flops' clock, held high in power-down: CLKS = CLK | PD. In sleep no flop of the
  // macro toggles (clocked, the two flops drew about 0.2 uA at ff_hot, more than their leakage). At a
  // release CLKS either falls with PD (CLK low) or stays high (CLK high); either way its next rising
  // edge is a CLK rising edge, so EN still rises only at the start of a whole sampling phase.
  logic clks;
  assign clks = CLK | PD;

  // PD synchroniser: cleared at once by PD, set by the first CLK rising edge after PD is seen
  // low. A conversion (CLK falling with EN = 1) therefore always follows a whole sampling phase
  // that began after PD went low: EN rises just after a CLK rising edge, and SAMP with it.
  always_ff @(posedge clks or posedge PD)
    if (PD) EN <= 1'b0;
    else    EN <= 1'b1;

  assign SAMP = CLK & EN;   // no sampling while disabled; SAMP never starts mid-phase

  // Isolation: X = A & !SLEEP, so EOC and RAW read 0 whenever the loop is disabled (and whatever
  // VDDSW does then). SLEEP ends at the CLK falling edge after EN rose, not with EN: a release just
  // before a CLK rising edge sets EN while VDDSW is still coming up (about 85 ns at ss_cold), and the
  // 150 ns sampling phase covers that; PD sets it at once, with EN's clear. The encoder takes SLEEP
  // for its DOUT isolation and AWAKE as its registers' reset (they leave reset where the first
  // conversion starts).
  always_ff @(negedge clks or negedge EN)
    if (!EN) AWAKE <= 1'b0;
    else     AWAKE <= 1'b1;
  assign SLEEP = ~AWAKE;

  sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso_eoc (.A(EOC_SW), .SLEEP(SLEEP), .X(EOC));

  for (genvar k = 0; k < NDEC; k++) begin : g_iso
    sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso_raw (.A(RAW_SW[k]), .SLEEP(SLEEP), .X(RAW[k]));
  end
endmodule

// Gated part (VDDSW): the self-timed SAR loop, built of set latches.
//
// A set latch holds Q = SET | (Q & rstb): one kit AND-OR cell with its output fed back
// (a22o, or a2bb2o where the set term has inverted inputs). Once set it stays until the loop reset.
// Decision i is active while E[i] & !E[i+1]. E[i+1] follows a taken decision i only while both
// CLKC and CLKCD (CLKC delayed) are low, so the active decision cannot move while the comparator
// is armed, and the next one opens only after TKP/TKN, which need CLKC, have closed.
//   1. CLKC rises (ARM). The comparator evaluates; the timeout counts.
//   2. A P decision (OUTP high, OUTN low, VALIDB low) before the timeout sets PSEEN, and TKP sets
//      CP[i]. An N decision, or a timeout that came before any P, raises TKN: CN[i] sets.
//      CTLP/CTLN follow CP/CN at once, so the DAC starts settling before CLKC falls.
//   3. D[i] = CP[i] | CN[i] with E[i+1] still low is NEWD. It closes TKP and TKN at once (no second
//      take of this decision) and, once RDY has fallen, resets the CLKC latch.
//   4. CLKC low resets the comparator (VALIDB high, outputs low), clears TIMEOUT, PSEEN, TSEEN;
//      once CLKCD has fallen too, E[i+1] sets: decision i+1 is active, NEWD falls.
//   5. ARM = RDY & VALIDB & !TIMEOUT & !OUTP & !OUTN & !LAST sets CLKC again (RDY rises a settle
//      time after CLKC fell). After decision 11 (LAST = D[11]) there is no re-arm; E[12] is EOC.
// rstb = EN & !CLK low clears every latch (their set terms need CLKC or a D, both low in reset).
// The CLKC latch leaves reset one delay buffer after the buffered rstb, so every latch holds before
// the first take and the first CTL edge comes after the sampling switches have opened.
module recsar_ctrl_loop
  import recsar_pkg::*;
(
  input  logic            CLK,
  input  logic            EN,
  input  logic            VALIDB,
  input  logic            OUTP,
  input  logic            OUTN,
  input  logic            RDY,
  input  logic            TIMEOUT,
  output logic            CLKC,
  output logic [NW-1:0]   CTLP,
  output logic [NW-1:0]   CTLN,
  output logic            EOC,
  output logic            D11       // decision 11 (RAW[0]); RAW[11:1] are CTLP[10:0]
);
  // loop reset, buffered: it holds 37 latches
  logic rstb_n, rstb, rstbd;
  assign rstb_n = EN & ~CLK;
  sky130_fd_sc_hd__buf_4 u_rstb (.A(rstb_n), .X(rstb));
  sky130_fd_sc_hd__dlymetal6s6s_1 u_rstbd (.A(rstb), .X(rstbd));

  logic newd;

  // The comparator's verdict, only while armed and before this decision is taken. PV and NV
  // exclude each other by the outputs. A P verdict and the timeout can come together: PSEEN and
  // TSEEN are a mutual exclusion, each set term blocked by the other latch (and TSEEN's by PV
  // itself, so P wins a tie), both cleared while CLKC is low. The per-decision latches are set only
  // by these held levels, never by a runt; if both were ever set, TKN's timeout term yields.
  logic pv, nv, pset, tset, pseen, tseen, tkp, tkn;
  assign pv   = ~VALIDB & OUTP & ~OUTN;
  assign nv   = ~VALIDB & OUTN & ~OUTP;
  assign pset = CLKC & pv & ~tseen;
  assign tset = CLKC & TIMEOUT & ~pseen & ~pv;
  sky130_fd_sc_hd__a22o_1 u_pseen (.A1(pset), .A2(pset), .B1(pseen), .B2(CLKC), .X(pseen));
  sky130_fd_sc_hd__a22o_1 u_tseen (.A1(tset), .A2(tset), .B1(tseen), .B2(CLKC), .X(tseen));
  assign tkp = CLKC & ~newd & pseen;
  assign tkn = CLKC & ~newd & (nv | (tseen & ~pseen));

  // E latches open only while CLKC and its delayed copy are both low: frozen from CLKC rising
  // (CLKC itself) until CLKC has fallen at every take gate (CLKCD)
  logic clkcd, freeze;
  sky130_fd_sc_hd__dlymetal6s6s_1 u_clkcd (.A(CLKC), .X(clkcd));
  assign freeze = CLKC | clkcd;

  logic [NDEC:0]   e;         // e[i]: decision i may be taken; e[NDEC] = EOC
  logic [NDEC-1:0] act, cp, cn, db, newd_i;
  assign e[0] = 1'b1;
  for (genvar i = 0; i < NDEC; i++) begin : g_dec
    assign act[i] = e[i] & ~e[i+1];
    sky130_fd_sc_hd__a22o_1 u_cp (.A1(act[i]), .A2(tkp), .B1(cp[i]), .B2(rstb), .X(cp[i]));
    sky130_fd_sc_hd__a22o_1 u_cn (.A1(act[i]), .A2(tkn), .B1(cn[i]), .B2(rstb), .X(cn[i]));
    assign db[i] = ~(cp[i] | cn[i]);
    // E[i+1] = (D[i] & !FREEZE) | (E[i+1] & rstb)
    sky130_fd_sc_hd__a2bb2o_1 u_e (.A1_N(db[i]), .A2_N(freeze), .B1(e[i+1]), .B2(rstb), .X(e[i+1]));
    assign newd_i[i] = ~db[i] & ~e[i+1];
    if (i < NW) begin : g_w
      assign CTLP[NW-1-i] = cp[i];
      assign CTLN[NW-1-i] = cn[i];
    end
  end
  assign D11 = cp[NDEC-1];
  assign EOC = e[NDEC];

  // CLKC: a set/reset latch (reset-dominant D latch, D = 1), buffered for the comparator, the
  // ready detector, the timeout and the take gates. Reset by NEWD only once RDY has fallen, so a
  // fast decision cannot re-arm before the settle one-shot has restarted.
  logic last, arm, clr_b, clkc_q;
  assign newd  = |newd_i;
  assign last  = ~db[NDEC-1];
  assign arm   = RDY & VALIDB & ~TIMEOUT & ~OUTP & ~OUTN & ~last;
  assign clr_b = rstbd & ~(newd & ~RDY);
  sky130_fd_sc_hd__dlrtp_1 u_clkc (.D(1'b1), .GATE(arm), .RESET_B(clr_b), .Q(clkc_q));
  sky130_fd_sc_hd__buf_4 u_clkcb (.A(clkc_q), .X(CLKC));
endmodule
