// recsar_ctrl: asynchronous SAR control of the recsar ADC, with power-down sequencing.
//
// Two power domains, one submodule each (the hierarchy is kept through synthesis):
//   recsar_ctrl_aon  (VDDAI, always on): PD synchroniser EN, SAMP = CLK & EN, and the isolation
//                    cells (lpflow_inputiso0p) on EOC and RAW, which leave the gated domain.
//   recsar_ctrl_loop (VDDSW, gated):     the self-timed SAR loop, reset while CLK is high or EN low.
//
// Kit cells instantiated by name (the rest is inferred): the isolation cells, the CLKC set/reset
// latch (dlrtp) and the delay cells that order the copy flops after the decision flops. Verilator
// takes behavioural models of these from tb/kit_models.sv; Yosys takes them from the liberty file.
//
// Decision i (i = 0 first) sets RAW[11-i] and, for i <= 10, one of CTLP[10-i] / CTLN[10-i].

module recsar_ctrl
  import recsar_pkg::*;
(
  input  logic            CLK,      // conversion clock: high = sampling phase, resets the loop
  input  logic            PD,       // power-down request, asynchronous
  input  logic            VALIDB,   // comparator decided (active low), from recsar_ready
  input  logic            OUTP,     // comparator decision, valid while VALIDB is low
  input  logic            RDY,      // DAC settled after the last CTL edge, from recsar_ready
  input  logic            TIMEOUT,  // no decision in time, from recsar_delay
  output logic            SAMP,     // sampling switches and DAC reset pattern
  output logic            CLKC,     // comparator clock, high = evaluate
  output logic [NW-1:0]   CTLP,     // DAC drivers, P side; CTLP[10-i] carries weight i
  output logic [NW-1:0]   CTLN,     // DAC drivers, N side
  output logic            EOC,      // twelve decisions done (isolated)
  output logic [NDEC-1:0] RAW       // raw decisions, RAW[11-i] = decision i (isolated)
);
  logic            en;
  logic            eoc_sw;
  logic            d11_sw;      // decision 11, which switches no weight

  recsar_ctrl_aon u_aon (
    // RAW[11-i] = decision i = CTLP[10-i] for i <= 10, RAW[0] = decision 11
    .CLK, .PD, .EOC_SW(eoc_sw), .RAW_SW({CTLP, d11_sw}),
    .EN(en), .SAMP, .EOC, .RAW
  );

  recsar_ctrl_loop u_loop (
    .CLK, .EN(en), .VALIDB, .OUTP, .RDY, .TIMEOUT,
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
  output logic [NDEC-1:0] RAW
);
  // PD synchroniser: cleared at once by PD, set by the first CLK rising edge after PD is seen
  // low. A conversion (CLK falling with EN = 1) therefore always follows a whole sampling phase
  // that began after PD went low: EN rises just after a CLK rising edge, and SAMP with it.
  always_ff @(posedge CLK or posedge PD)
    if (PD) EN <= 1'b0;
    else    EN <= 1'b1;

  assign SAMP = CLK & EN;   // no sampling while disabled; SAMP never starts mid-phase

  // Isolation: X = A & !SLEEP, SLEEP = !EN, so EOC and RAW read 0 whenever the loop is disabled
  // (and whatever VDDSW does then).
  logic sleep;
  assign sleep = ~EN;

  sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso_eoc (.A(EOC_SW), .SLEEP(sleep), .X(EOC));

  for (genvar k = 0; k < NDEC; k++) begin : g_iso
    sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso_raw (.A(RAW_SW[k]), .SLEEP(sleep), .X(RAW[k]));
  end
endmodule

// Gated part (VDDSW): the self-timed SAR loop.
//
// Event order of one decision i (ptr[i] = 1 throughout):
//   1. CLKC rises (armed). The comparator evaluates; TIMEOUT counts.
//   2. VALIDB falls (OUTP already settled), or TIMEOUT rises: DEC rises.
//      - VALIDB falling with TIMEOUT low clocks P[i] (D = OUTP) and N[i] (D = !OUTP) together.
//        OUTP settled before VALIDB fell and stays until the comparator is reset, so both flops
//        see stable data. N[i] resets to 0 and only its D = 1 can change it; P likewise.
//      - A timeout gives no clock to P[i] or N[i] (their clock is gated by !TIMEOUT and by CLKC),
//        so at a timeout OUTP is never sampled, wherever it sits.
//   3. A fixed delay later (DECD = DEC & delayed DEC) T[i] copies P[i]. T resets to 1 and falls
//      only when P[i] stayed 0, so CTLN = N | !T turns on for an OUTP = 0 decision (fast, by N)
//      and for a timeout (slow, by T), never for a P decision. If VALIDB and TIMEOUT come
//      together, P may take a runt clock; the delay lets it settle before T copies it, and
//      N can only go high with OUTP low, so P and CTLN are exclusive whatever the outcome.
//      DECD also drops CLKC, so DEC stays high (comparator not reset) until T has copied.
//      (A chain fed from DEC alone would still be high from the last decision if VALIDB returned
//      late and the comparator then decided fast: DECD would then come with no delay, and T
//      would copy P before P had settled. Found by the bench's slow-comparator-reset case.)
//   4. CLKC low resets the comparator (VALIDB high) and clears TIMEOUT: QUIET rises, DEC falls.
//      DECD falls with DEC at once (the AND), and only then the pointer advances on QUIET
//      rising, so no gated clock sees the pointer move while its DEC/DECD input is high.
//   5. CLKC rises again when RDY & QUIET & !LAST (re-arm); never from a stale comparator output,
//      since QUIET requires VALIDB high and TIMEOUT low. After decision 11 LAST blocks re-arm and
//      the pointer reaches its end stage, which is EOC (RAW is settled long before).
// RST = CLK | !EN resets everything asynchronously: CLKC low, pointer at 0, CTL and RAW low.
module recsar_ctrl_loop
  import recsar_pkg::*;
(
  input  logic            CLK,
  input  logic            EN,
  input  logic            VALIDB,
  input  logic            OUTP,
  input  logic            RDY,
  input  logic            TIMEOUT,
  output logic            CLKC,
  output logic [NW-1:0]   CTLP,
  output logic [NW-1:0]   CTLN,
  output logic            EOC,
  output logic            D11       // decision 11 (RAW[0]); RAW[11:1] are CTLP[10:0]
);
  logic rstb;                 // active-low loop reset: CLK low and EN high
  assign rstb = EN & ~CLK;

  logic quiet, dec, take;
  assign quiet = VALIDB & ~TIMEOUT;    // comparator reset and no timeout pending
  assign dec   = ~quiet;               // a decision or a timeout is present
  // A comparator decision, not a timeout, and only while armed: after a timeout CLKC drops and
  // then TIMEOUT clears, so a comparator that resolves late (VALIDB still low when TIMEOUT clears)
  // cannot clock P/N after T has copied. While armed, CLKC stays high until DECD, so TAKE is at
  // least the DEC delay wide and is never a runt (except when TIMEOUT cuts it, see 3. above).
  assign take  = ~VALIDB & ~TIMEOUT & CLKC;

  // DECD: DEC's rising edge delayed by the chain (four dlymetal6s6s, about 1.0 ns at tt, 1.9 ns
  // at ss, 1.6 V, -40 C), which must cover P's clock path (TAKE drives twelve gates: about
  // 0.55 ns at tt) plus its clock-to-Q (0.3 ns) plus T's setup (0.1 ns); a dlygate4sd3 and a
  // dlygate4sd1 left only 0.2 ns at tt in ngspice (logic/check), too little. No dlygate4sd3 /
  // clkdlybuf4s50: their 0.5 um hvt pfets stop ngspice at the ss corner (BSIM4 parameter check).
  // The chain is fed with DEC & CLKC, so it empties from CLKC falling, not from the comparator's
  // reset: DECD is a pulse one chain delay long, and the chain is low again before the next
  // decision can come (that needs RDY, at least 4 ns after CLKC falls), however late VALIDB
  // returns high. DECD also falls with DEC at once (the AND), before the pointer moves.
  localparam int NDLY = 4;
  logic          dec_arm;
  logic [NDLY:0] dly;
  assign dec_arm = dec & CLKC;
  assign dly[0]  = dec_arm;
  for (genvar k = 0; k < NDLY; k++) begin : g_dly
    sky130_fd_sc_hd__dlymetal6s6s_1 u_dly (.A(dly[k]), .X(dly[k+1]));
  end
  logic decd;
  assign decd = dec & dly[NDLY];

  // Pointer: one-hot, ptr[0] set on reset, advances on QUIET rising (comparator reset).
  // ptr[NDEC] is the end stage = EOC.
  logic [NDEC:0] ptr;
  always_ff @(posedge quiet or negedge rstb)
    if (!rstb) ptr <= (NDEC+1)'(1);
    else       ptr <= {ptr[NDEC-1:0], 1'b0};
  assign EOC = ptr[NDEC];

  logic [NDEC-1:0] p;         // decision flops: decision i = p[i] = RAW[11-i]
  logic [NW-1:0]   n;         // fast N-side flops (comparator said OUTP low)
  logic [NW-1:0]   t;         // copy flops: 0 = decision i taken as 0 (by the comparator or a timeout)
  logic            last;      // decision 11 taken: no re-arm

  for (genvar i = 0; i < NDEC; i++) begin : g_dec
    logic ckp, ckt;
    assign ckp = take & ptr[i];
    assign ckt = decd & ptr[i];

    always_ff @(posedge ckp or negedge rstb)
      if (!rstb) p[i] <= 1'b0;
      else       p[i] <= OUTP;

    if (i < NW) begin : g_w
      always_ff @(posedge ckp or negedge rstb)
        if (!rstb) n[i] <= 1'b0;
        else       n[i] <= ~OUTP;

      always_ff @(posedge ckt or negedge rstb)
        if (!rstb) t[i] <= 1'b1;
        else       t[i] <= p[i];

      assign CTLP[NW-1-i] = p[i];
      assign CTLN[NW-1-i] = n[i] | ~t[i];
    end else begin : g_last
      always_ff @(posedge ckt or negedge rstb)
        if (!rstb) last <= 1'b0;
        else       last <= 1'b1;
    end

  end
  assign D11 = p[NDEC-1];

  // CLKC: a set/reset latch (reset-dominant D latch, D = 1). Set (transparent) when re-arming is
  // allowed, reset by a taken decision (DECD) or by RST. Set needs QUIET and reset needs DECD,
  // which implies !QUIET, so the two never act at once.
  logic arm, clr_b;
  assign arm   = RDY & quiet & ~last;
  assign clr_b = rstb & ~decd;
  sky130_fd_sc_hd__dlrtp_1 u_clkc (.D(1'b1), .GATE(arm), .RESET_B(clr_b), .Q(CLKC));
endmodule
