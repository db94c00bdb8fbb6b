// tb_recsar_ctrl: Verilator bench of rtl/recsar_ctrl.sv.
//
// Behavioural surroundings:
//   comparator: OUTP/OUTN low while CLKC is low; after CLKC rises and a decision delay, the side
//               given by the sign of the residue goes high (OUTP 0.1 ns before VALIDB falls);
//               VALIDB = !(OUTP | OUTN); reset 0.3 ns after CLKC falls.
//   ready:      RDY falls 0.5 ns after CLKC rises, rises a settle delay (4..12 ns) after CLKC falls.
//   delay:      TIMEOUT rises 15 ns after CLKC rises (if still high), clears 0.5 ns after it falls.
//   DAC:        ideal; residue = vd - sum over switched weights of (2 d_i - 1) * w_i * VREF / Ct,
//               with d_i read from CTLP/CTLN and w_i from rtl/recsar_pkg.sv (LSB-side weights
//               through the bridge).
// Clock 2 MHz, CLK high 150 ns. Each conversion is checked against a reference SAR computation
// with the same weights (timeouts forced to 0). Prints a line per failing case, then
// `failures = N` (N failing cases).
`timescale 1ns/1ps

module tb_recsar_ctrl;
  import recsar_pkg::*;

  localparam real VREF   = 1.5;
  localparam real TPER   = 500.0;
  localparam real THIGH  = 150.0;
  localparam real TTO    = 15.0;     // timeout
  localparam real NEVER  = 1.0e6;    // decision delay of a comparator that never resolves

  // ------------------------------------------------------------------ DUT
  logic CLK = 1'b0, PD = 1'b0;
  logic OUTP = 1'b0, OUTN = 1'b0, VALIDB = 1'b1, RDY = 1'b1, TIMEOUT = 1'b0;
  logic SAMP, CLKC, EOC;
  logic [NW-1:0]   CTLP, CTLN;
  logic [NDEC-1:0] RAW;

  recsar_ctrl dut (.CLK, .PD, .VALIDB, .OUTP, .OUTN, .RDY, .TIMEOUT,
                   .SAMP, .CLKC, .CTLP, .CTLN, .EOC, .RAW, .SLEEP(), .AWAKE());

  // ------------------------------------------------------------------ weights
  real weff [NW];
  real ct;
  initial begin
    real lsb_node;
    lsb_node = real'(TERM_UNITS + BRIDGE_UNITS) + real'(CPL_MILLIUNITS) / 1000.0;
    for (int i = N_MSB; i < NW; i++) lsb_node += real'(UNITS[i]);
    ct = 0.0;
    for (int i = 0; i < NW; i++) begin
      weff[i] = (i < N_MSB) ? real'(UNITS[i])
                            : real'(UNITS[i]) * real'(BRIDGE_UNITS) / lsb_node;
      if (i < N_MSB) ct += weff[i];
    end
    // the LSB node behind the bridge, seen from TOP
    ct += real'(BRIDGE_UNITS) * (lsb_node - real'(BRIDGE_UNITS)) / lsb_node;
  end

  function automatic real fullscale();
    real s = 0.0;
    for (int i = 0; i < NW; i++) s += weff[i];
    return (s + weff[NW-1] / 2.0) * VREF / ct;
  endfunction

  // ------------------------------------------------------------------ stimulus state
  typedef enum int {M_NORMAL, M_DEAD, M_LATE, M_BEFORE, M_TIE} cmode_t;
  cmode_t cmode = M_NORMAL;
  real    vd = 0.0;
  real    settle_max = 12.0;
  real    t_cmp_reset = 0.3;             // comparator reset time after CLKC falls
  int     ndec_seen;                     // CLKC rises in the current conversion
  int     dmode [NDEC];                  // 0 = by comparator, 1 = timeout, 2 = either (tie)
  int     gen = 0;                       // bumps on every CLKC edge

  function automatic real residue();
    real r = vd;
    for (int i = 0; i < NW; i++) begin
      if (CTLP[NW-1-i]) r -= weff[i] * VREF / ct;
      if (CTLN[NW-1-i]) r += weff[i] * VREF / ct;
    end
    return r;
  endfunction

  // decision delay (VALIDB falling after CLKC rising) for decision k in the current mode
  function automatic real cmp_delay(int k);
    real late [4]   = '{15.2, 16.0, 30.0, NEVER};
    real early [4] = '{14.5, 14.9, 14.99, 14.999};
    case (cmode)
      M_DEAD:   return NEVER;
      M_LATE:   return (k % 2 == 1) ? late[$urandom_range(0, 3)]
                                    : 0.5 + 4.5 * real'($urandom_range(0, 1000)) / 1000.0;
      M_BEFORE: return (k % 2 == 0) ? early[$urandom_range(0, 3)]
                                    : 0.5 + 4.5 * real'($urandom_range(0, 1000)) / 1000.0;
      M_TIE:    return TTO;
      default:  return 0.5 + 4.5 * real'($urandom_range(0, 1000)) / 1000.0;
    endcase
  endfunction

  // ------------------------------------------------------------------ behavioural blocks
`ifdef TRACE
  always @(CLKC or VALIDB or TIMEOUT or RDY or CTLP or CTLN or dut.u_loop.e or OUTP)
    if (case_name == "slow comparator reset 1")
      $display("%t CLKC=%b VB=%b TO=%b RDY=%b OUTP=%b e=%b P=%b N=%b r=%f", $realtime, CLKC, VALIDB, TIMEOUT, RDY, OUTP, dut.u_loop.e, CTLP, CTLN, residue());
`endif
  always @(posedge CLKC) begin
    automatic int  g, k;
    automatic real td;
    gen = gen + 1;
    g   = gen;
    k   = ndec_seen;
    td  = cmp_delay(k);
    if (k < NDEC) dmode[k] = (td < TTO) ? 0 : (td > TTO) ? 1 : 2;
    ndec_seen++;
    fork
      begin                                   // comparator
        if (td < NEVER) begin
          #(td - 0.1);
          if (CLKC && g == gen) begin
            if (residue() > 0.0) OUTP = 1'b1; else OUTN = 1'b1;
            #0.1;
            if (CLKC && g == gen) VALIDB = 1'b0;
          end
        end
      end
      begin                                   // ready: cleared by CLKC high
        #0.5;
        if (CLKC && g == gen) RDY = 1'b0;
      end
      begin                                   // timeout one-shot
        #(TTO);
        if (CLKC && g == gen) TIMEOUT = 1'b1;
      end
    join_none
  end

  always @(negedge CLKC) begin
    automatic int  g;
    automatic real ts;
    gen = gen + 1;
    g   = gen;
    ts  = 4.0 + (settle_max - 4.0) * real'($urandom_range(0, 1000)) / 1000.0;
    fork
      begin #(t_cmp_reset); if (!CLKC && g == gen) begin OUTP = 1'b0; OUTN = 1'b0; end end
      begin #(t_cmp_reset + 0.05); if (!CLKC && g == gen) VALIDB = 1'b1; end
      begin #0.5; if (!CLKC && g == gen) TIMEOUT = 1'b0; end
      begin #(ts); if (!CLKC && g == gen) RDY = 1'b1; end
    join_none
  end

  // ------------------------------------------------------------------ failure bookkeeping
  int    failures = 0;
  string case_name = "init";
  bit    case_bad = 1'b0;
  string case_why = "";

  function automatic void flag(string why);
    if (!case_bad) case_why = why;
    case_bad = 1'b1;
  endfunction

  task automatic end_case();
    if (case_bad) begin
      failures++;
      $display("FAIL %s: %s", case_name, case_why);
    end
    case_bad = 1'b0;
    case_why = "";
  endtask

  // ------------------------------------------------------------------ continuous monitors
  realtime t_clk_rise = -1.0, t_pd_fall = -1.0, t_pd_rise = -1.0, t_samp_rise = -1.0;
  always @(posedge CLK) t_clk_rise = $realtime;
  always @(negedge PD)  t_pd_fall = $realtime;
  always @(posedge PD)  t_pd_rise = $realtime;

  // never both sides of one weight
  // (level monitors are written as initial-forever processes so that Verilator schedules them
  // as processes, not as combinational logic)
  initial forever begin
    @(CTLP or CTLN);
    if ((CTLP & CTLN) != '0) flag($sformatf("CTLP and CTLN both high: %b %b", CTLP, CTLN));
  end

  // a CTL bit falls only in reset (CLK high or loop disabled)
  logic [NW-1:0] ctlp_q = '0, ctln_q = '0;
  initial forever begin
    @(CTLP or CTLN);
    if ((((ctlp_q & ~CTLP) | (ctln_q & ~CTLN)) != '0) && !CLK && dut.en)
      flag("a CTL bit fell outside reset");
    ctlp_q = CTLP;
    ctln_q = CTLN;
  end

  // re-arm only with RDY, VALIDB high and TIMEOUT low; at most twelve decisions
  always @(posedge CLKC) begin
    if (!(RDY && VALIDB && !TIMEOUT)) flag("CLKC rose without RDY & VALIDB & !TIMEOUT");
    if (ndec_seen > NDEC) flag("more than twelve CLKC pulses in a conversion");
  end

  // SAMP: never while the loop is disabled, and only from a CLK rising edge
  always @(posedge SAMP) begin
    t_samp_rise = $realtime;
    if ($realtime != t_clk_rise) flag("SAMP rose away from a CLK rising edge");
  end
  initial forever begin
    @(SAMP or dut.en or PD);
    fork begin                       // looked at just after the change (the gates' settling)
      #0.001;
      if (SAMP && (!dut.en || PD)) flag("SAMP high while EN low or PD high");
    end join_none
  end

  // the synchroniser: EN rises only at a CLK rising edge after PD was seen low
  always @(posedge dut.en)
    if ($realtime != t_clk_rise || t_clk_rise < t_pd_fall || PD)
      flag("EN rose other than at a CLK rising edge after PD fell");

  // ------------------------------------------------------------------ reference SAR
  // Same weights; timeouts give 0; a tie (VALIDB and TIMEOUT together) takes the DUT's bit.
  function automatic logic [NDEC-1:0] ref_raw(real v, logic [NDEC-1:0] dut_raw);
    logic [NDEC-1:0] d = '0;
    real r = v;
    for (int i = 0; i < NDEC; i++) begin
      logic b;
      if (dmode[i] == 1)      b = 1'b0;
      else if (dmode[i] == 2) b = dut_raw[NDEC-1-i];
      else                    b = (r > 0.0);
      d[NDEC-1-i] = b;
      if (i < NW) r -= (b ? 1.0 : -1.0) * weff[i] * VREF / ct;
    end
    return d;
  endfunction

  // ------------------------------------------------------------------ one clock period
  // CLK rises now; the conversion runs in the low phase; checked just before the next rise.
  // pd_at / pd_to: PD is set to pd_to at pd_at ns into the period (pd_at < 0: no change).
  task automatic period(real v, cmode_t m, string name, real pd_at = -1.0, bit pd_to = 1'b0);
    bit conv;
    logic [NDEC-1:0] exp_raw;
    case_name = name;
    vd = v;
    cmode = m;
    if (pd_at >= 0.0)
      fork begin #(pd_at); PD = pd_to; end join_none
    CLK = 1'b1;
    #(THIGH - 0.01);
    // reset held through the sampling phase
    if (CLKC || CTLP != '0 || CTLN != '0 || RAW != '0 || EOC) flag("loop not reset while CLK high");
    #0.01;
    conv = dut.en && !PD;
    if (conv && t_samp_rise != t_clk_rise)
      flag("conversion starts without a whole sampling phase (SAMP did not rise with CLK)");
    if (conv && t_clk_rise < t_pd_fall)
      flag("conversion starts from a sampling phase begun before PD fell");
    ndec_seen = 0;
    for (int i = 0; i < NDEC; i++) dmode[i] = 0;
    CLK = 1'b0;
    #(TPER - THIGH - 0.01);
    conv = conv && !PD && t_pd_rise < t_clk_rise;   // PD not raised during this period
    if (conv) begin
      exp_raw = ref_raw(vd, RAW);
      if (!EOC) flag($sformatf("no EOC before the next CLK rise (%0d decisions)", ndec_seen));
      if (RAW != exp_raw) flag($sformatf("RAW %b, expected %b (vd = %f)", RAW, exp_raw, vd));
      for (int i = 0; i < NW; i++)
        if (CTLP[NW-1-i] != RAW[NDEC-1-i] || CTLN[NW-1-i] != !RAW[NDEC-1-i])
          flag($sformatf("CTL of weight %0d does not match RAW", i));
      if (ndec_seen != NDEC) flag($sformatf("%0d decisions, expected 12", ndec_seen));
    end
    #0.01;
    end_case();
  endtask

  // PD-disabled check: a short moment after PD rises everything is reset and isolated
  task automatic check_pd_off();
    if (CLKC || SAMP || EOC || RAW != '0 || CTLP != '0 || CTLN != '0)
      flag("outputs not reset/isolated right after PD rose");
  endtask

  // ------------------------------------------------------------------ cases
  initial begin
    real fs;
    int  n;
    void'($urandom(32'd20240611));
    // Event-driven flops reset on an edge of their reset, not on its level: start enabled,
    // then raise PD, so that every flop sees its asynchronous reset arrive.
    dut.u_aon.EN = 1'b1;
    #0.5 PD = 1'b1;
    #0.5;
    case_bad = 1'b0;                 // the deposit above is not a case
    fs = fullscale();

    // power up: PD high for two periods, release in the third
    period(0.0, M_NORMAL, "powerup PD high");
    period(0.0, M_NORMAL, "powerup PD high");
    period(0.0, M_NORMAL, "powerup release", 200.0, 1'b0);

    // 1. conversions over many inputs, fixed seed (edges, zero and 250 random points)
    begin
      real pts [7] = '{0.0, 1.0e-6, -1.0e-6, 0.999, -0.999, 0.5, -0.5};
      foreach (pts[k]) period(pts[k] * fs, M_NORMAL, $sformatf("normal edge %0d", k));
    end
    for (int k = 0; k < 250; k++) begin
      real v;
      v = fs * (2.0 * real'($urandom_range(0, 1000000)) / 1000000.0 - 1.0);
      period(v, M_NORMAL, $sformatf("normal %0d", k));
    end

    // 2. a comparator that never resolves: twelve timeouts, RAW all 0, EOC, no stall
    settle_max = 8.0;
    for (int k = 0; k < 3; k++)
      period(fs * 0.3 * real'(k - 1), M_DEAD, $sformatf("dead comparator %0d", k));
    settle_max = 12.0;

    // 3. a comparator that resolves late (after the timeout) on odd decisions, or just before
    //    it on even ones, or exactly with it (either outcome accepted, never both sides)
    for (int k = 0; k < 20; k++)
      period(fs * (2.0 * real'($urandom_range(0, 1000)) / 1000.0 - 1.0), M_LATE,
             $sformatf("late comparator %0d", k));
    for (int k = 0; k < 20; k++)
      period(fs * (2.0 * real'($urandom_range(0, 1000)) / 1000.0 - 1.0), M_BEFORE,
             $sformatf("just-before-timeout comparator %0d", k));
    settle_max = 8.0;
    for (int k = 0; k < 5; k++)
      period(fs * (2.0 * real'($urandom_range(0, 1000)) / 1000.0 - 1.0), M_TIE,
             $sformatf("comparator with the timeout %0d", k));
    settle_max = 12.0;

    // 3b. a comparator whose reset outlasts the settle delay: re-arm must wait for VALIDB
    t_cmp_reset = 13.0;
    for (int k = 0; k < 10; k++)
      period(fs * (2.0 * real'($urandom_range(0, 1000)) / 1000.0 - 1.0), M_NORMAL,
             $sformatf("slow comparator reset %0d", k));
    // ... and late on odd decisions: VALIDB still low when TIMEOUT clears must not count
    t_cmp_reset = 3.0;
    for (int k = 0; k < 10; k++)
      period(fs * (2.0 * real'($urandom_range(0, 1000)) / 1000.0 - 1.0), M_LATE,
             $sformatf("late comparator, slow reset %0d", k));
    t_cmp_reset = 0.3;

    // 4. PD released at many CLK phases: PD raised in one period, released the next at phase
    //    ph, then two periods converting (the first conversion must follow a whole sampling
    //    phase begun after PD fell)
    n = 0;
    for (int k = 0; k < 48; k++) begin
      real ph;
      case (k)
        0: ph = 0.0;          1: ph = 0.001;     2: ph = THIGH;      3: ph = THIGH - 0.001;
        4: ph = THIGH + 0.001; 5: ph = TPER - 0.001; 6: ph = TPER - 2.0; 7: ph = 1.0;
        default: ph = real'(k - 8) * TPER / 40.0 + 3.7;
      endcase
      period(0.1 * fs, M_NORMAL, $sformatf("PD release phase %0.3f: off", ph), 20.0, 1'b1);
      period(0.2 * fs, M_NORMAL, $sformatf("PD release phase %0.3f: release", ph), ph, 1'b0);
      period(-0.3 * fs, M_NORMAL, $sformatf("PD release phase %0.3f: first", ph));
      period(0.4 * fs, M_NORMAL, $sformatf("PD release phase %0.3f: second", ph));
    end

    // 5. PD asserted mid-conversion, released in the next period
    for (int k = 0; k < 30; k++) begin
      real at;
      at = THIGH + 2.0 + real'(k) * 9.7;
      case_name = $sformatf("PD mid-conversion at %0.1f ns", at);
      fork
        begin #(at + 0.5); check_pd_off(); end
      join_none
      period(fs * 0.37, M_NORMAL, $sformatf("PD mid-conversion at %0.1f ns", at), at, 1'b1);
      period(fs * 0.1, M_NORMAL, $sformatf("PD mid-conversion at %0.1f ns: release", at),
             60.0, 1'b0);
      period(-fs * 0.61, M_NORMAL, $sformatf("PD mid-conversion at %0.1f ns: after", at));
    end

    period(0.0, M_NORMAL, "final");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
