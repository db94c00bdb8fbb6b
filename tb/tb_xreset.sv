// tb_xreset: Icarus reset test of the whole logic at gate level.
//
// The Yosys netlists of recsar_ctrl and recsar_enc (the same synthesis as logic/*.spice, written as
// Verilog by tb/run.sh, each cell given its domain's supply by tb/power_pins.py) on the kit's
// functional cell models with supply pins: a cell whose supply is off drives X and a flop or latch
// loses its state, so the gated domain comes back unknown after every power-down, as on silicon.
// Supplies: vddai always on; vddsw off while PD is high (from 5 ns after PD rises) and back 100 ns
// after PD falls (the plan's wake-up of the header). Every node is X at time 0, with PD high (the
// macro's reset). From 5 ns on, every 0.5 ns, the outputs on the always-on supply (SAMP, EOC, RAW,
// DOUT) must be 0 or 1, and those of the gated domain (CLKC, CTLP, CTLN, isolated in the blocks that
// receive them) too whenever vddsw has been up 5 ns (a few of the models' unit delays); through power-down, releases at many CLK phases,
// conversions, timeouts and power-down raised mid-conversion.
// Behavioural surroundings as in the Verilator bench: a comparator (decision 1..4 ns after CLKC
// rises, or never on some decisions, so the timeout is taken), ready (RDY falls 0.5 ns after CLKC
// rises, rises 6 ns after it falls) and timeout (15 ns after CLKC rises). The encoder reads the
// control's EOC and RAW, as in the macro.
// Prints the first instant of each stretch with an unknown output (the first 20), the conversions
// seen, then `failures = N` (N instants, 0.5 ns apart, with an unknown output).
// Release check (one PD synchroniser for the whole macro): after every release, the raw word of the
// first EOC must be the DOUT code (CODES, the benches' code computation, as in tb_recsar_enc) 20 ns
// after the CLK rising edge that ends its window. Releases sweep the neighbourhood of a CLK rising
// edge in 0.05 ns steps, finer than the models' unit delay and a flop's setup window, and spread over
// the period. Prints `release_checks = N` and `release_failures = N` (a wrong DOUT, or a release
// with no EOC checked before the next power-down).
`timescale 1ns/1ps

module tb_xreset;
  localparam real TPER  = 500.0;
  localparam real THIGH = 150.0;

  reg CLK = 1'b0, PD = 1'b1;
  reg vddai = 1'b1, vddsw = 1'b0;
  realtime t_sw_up = 1.0e9;         // vddsw came up at this time (1e9: off)
  always @(posedge PD) begin #5.0;   if (PD)  begin vddsw = 1'b0; t_sw_up = 1.0e9; end end
  realtime t_rel = 0.0;              // last release
  always @(negedge PD) t_rel = $realtime;
  always @(negedge PD) begin #100.0; if (!PD) begin vddsw = 1'b1; t_sw_up = $realtime; end end
  reg OUTP = 1'b0, OUTN = 1'b0, VALIDB = 1'b1, RDY = 1'b1, TIMEOUT = 1'b0;
  wire SAMP, CLKC, EOC;
  wire [10:0] CTLP, CTLN;
  wire [11:0] RAW;
  wire [9:0]  DOUT;
  wire SLEEP, AWAKE;

  recsar_ctrl u_ctrl (.CLK(CLK), .PD(PD), .VALIDB(VALIDB), .OUTP(OUTP), .OUTN(OUTN), .RDY(RDY),
                      .TIMEOUT(TIMEOUT), .SAMP(SAMP), .CLKC(CLKC), .CTLP(CTLP), .CTLN(CTLN),
                      .EOC(EOC), .RAW(RAW), .SLEEP(SLEEP), .AWAKE(AWAKE));
  recsar_enc u_enc (.CLK(CLK), .SLEEP(SLEEP), .AWAKE(AWAKE), .EOC(EOC), .RAW(RAW), .DOUT(DOUT));

  // ------------------------------------------------------------------ surroundings
  integer gen = 0;
  integer seed = 20261222;
  integer dead_mod = 0;      // every dead_mod-th decision never resolves (0: none)
  integer ndec = 0;

  always @(posedge CLKC) begin : cmp
    integer g, r;
    real td;
    gen = gen + 1;
    g = gen;
    ndec = ndec + 1;
    r = $random(seed);
    td = 1.0 + 3.0 * ((r & 1023) / 1023.0);
    fork
      begin
        if (!(dead_mod != 0 && (ndec % dead_mod) == 0)) begin
          #(td);
          if (CLKC && g == gen) begin
            if (r[12]) OUTP = 1'b1; else OUTN = 1'b1;
            #0.1;
            if (CLKC && g == gen) VALIDB = 1'b0;
          end
        end
      end
      begin #0.5;  if (CLKC && g == gen) RDY = 1'b0; end
      begin #15.0; if (CLKC && g == gen) TIMEOUT = 1'b1; end
    join_none
  end

  always @(negedge CLKC) begin : rst
    integer g;
    gen = gen + 1;
    g = gen;
    fork
      begin #0.3;  if (!CLKC && g == gen) begin OUTP = 1'b0; OUTN = 1'b0; end end
      begin #0.35; if (!CLKC && g == gen) VALIDB = 1'b1; end
      begin #0.5;  if (!CLKC && g == gen) TIMEOUT = 1'b0; end
      begin #6.0;  if (!CLKC && g == gen) RDY = 1'b1; end
    join_none
  end

  always @(posedge CLK) ndec = 0;

  // ------------------------------------------------------------------ the check
  integer failures = 0;
  integer eocs = 0;
  always @(posedge EOC) eocs = eocs + 1;

  initial begin : watch
    reg bad, was_bad;
    integer runs;
    was_bad = 1'b0;
    runs = 0;
    #5.0;
    forever begin
      bad = (^{SAMP, EOC, RAW, DOUT}) === 1'bx ||
            ($realtime >= t_sw_up + 5.0 && (^{CLKC, CTLP, CTLN}) === 1'bx);
      if (bad) failures = failures + 1;
      if (bad && !was_bad) begin           // first instant of each unknown stretch
        runs = runs + 1;
        if (runs <= 20)
          $display("FAIL %0.1f ns (release at %0.1f ns, %0.1f ns before a CLK rising edge): PD %b vddsw %b SAMP %b CLKC %b CTLP %b CTLN %b EOC %b RAW %b DOUT %b",
                   $realtime, t_rel, TPER * $ceil(t_rel / TPER) - t_rel, PD, vddsw, SAMP, CLKC, CTLP, CTLN, EOC, RAW, DOUT);
      end
      was_bad = bad;
      #0.5;
    end
  end

  // ------------------------------------------------------------------ DOUT after each release
  reg [9:0] codes [0:4095];
  initial begin : load
    reg [8*256-1:0] path;
    if (!$value$plusargs("CODES=%s", path)) begin
      $display("FAIL no +CODES=file");
      $finish;
    end
    $readmemh(path, codes);
  end
  integer releases = 0, rel_checks = 0, rel_failures = 0;
  reg first_pending = 1'b0;
  always @(negedge PD) begin releases = releases + 1; first_pending = 1'b1; end
  always @(posedge PD) begin
    if (first_pending && releases > 0) begin
      rel_failures = rel_failures + 1;
      $display("FAIL release at %0.2f ns: no EOC before PD rose again", t_rel);
    end
    first_pending = 1'b0;
  end
  always @(posedge EOC) begin : first_eoc
    reg [11:0] w;
    if (first_pending && !PD) begin
      first_pending = 1'b0;
      #1.0;
      w = RAW;
      @(posedge CLK);
      #20.0;
      if (!PD) begin
        rel_checks = rel_checks + 1;
        if (DOUT !== codes[w]) begin
          rel_failures = rel_failures + 1;
          $display("FAIL release at %0.2f ns (%0.2f ns from a CLK rising edge): first DOUT %0d, code of RAW %b is %0d",
                   t_rel, t_rel - TPER * $floor(t_rel / TPER + 0.5), DOUT, w, codes[w]);
        end
      end else begin
        rel_failures = rel_failures + 1;
        $display("FAIL release at %0.2f ns: PD rose before the first DOUT", t_rel);
      end
    end
  end

  // ------------------------------------------------------------------ CLK and PD
  always begin
    CLK = 1'b1; #(THIGH);
    CLK = 1'b0; #(TPER - THIGH);
  end

  // PD released at phase ph of the CLK period (0 = rising edge), after two periods down; then
  // three periods running. The phases cover both CLK levels and both edges' neighbourhoods.
  task automatic cycle(input real ph);
    real t;
    begin
      t = $realtime - TPER * $floor($realtime / TPER);   // present phase
      #(TPER - t + 20.0);                                // 20 ns after a rising edge
      PD = 1'b1;
      #(2.0 * TPER - 20.0 + ph);
      PD = 1'b0;
      #(3.0 * TPER);
    end
  endtask

  initial begin : stim
    integer k;
    // power-down for two periods, release in the low phase
    #(2.0 * TPER + 300.0);
    PD = 1'b0;
    #(5.0 * TPER);
    // timeouts on some decisions
    dead_mod = 3;
    #(3.0 * TPER);
    dead_mod = 0;
    // releases at many phases: each edge and just around it, and spread over the period
    cycle(0.0);    cycle(0.5);    cycle(499.5);  cycle(THIGH); cycle(THIGH - 0.5);
    cycle(THIGH + 0.5); cycle(THIGH - 60.0); cycle(THIGH - 5.0); cycle(495.0);
    for (k = 0; k < 10; k = k + 1) cycle(13.0 + 48.7 * k);
    // releases within +-2 ns of a CLK rising edge, 0.05 ns apart
    for (k = 0; k <= 80; k = k + 1) cycle(498.0 + 0.05 * k);
    // power-down raised mid-conversion, and at other phases, each released at another phase
    for (k = 0; k < 6; k = k + 1) begin
      #(160.0 + 37.0 * k);
      PD = 1'b1;
      #(2.0 * TPER + 71.0 * k);
      PD = 1'b0;
      #(3.0 * TPER);
    end
    $display("conversions = %0d", eocs);
    $display("release_checks = %0d", rel_checks);
    $display("release_failures = %0d", rel_failures);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
