// tb_recsar_enc: Verilator bench of rtl/recsar_enc.sv.
//
// Expected codes: CODES (a file of 4096 hex lines, line w = code of raw word w) written at build
// time by tb/run.sh from benches/codes.py, the code computation of the converter benches.
// Clock 2 MHz, CLK high 150 ns. Each conversion window: RAW settles, EOC rises 100..330 ns into the
// window (RAW stays), EOC falls when CLK rises (the control's reset). Checks:
//   1. every raw word 0..4095, each in its own window: DOUT after the CLK rising edge that ends the
//      window equals its code, and DOUT held the previous code through the whole window;
//   2. a window without EOC leaves DOUT at the code of the last word;
//   3. power-down: DOUT is 0 at once when PD rises, stays 0 through PD and through the first window
//      after release (its conversion ends a window later), then the codes return.
// The encoder's SLEEP and AWAKE come from the control's always-on part (recsar_ctrl_aon, the macro's one PD
// synchroniser), driven here by the bench's CLK and PD as in the macro.
// Prints a line per failing check, then `failures = N`.
`timescale 1ns/1ps

module tb_recsar_enc;
  import recsar_pkg::*;

  localparam real TPER  = 500.0;
  localparam real THIGH = 150.0;

  logic            CLK = 1'b0, PD = 1'b1, EOC = 1'b0;
  logic [NDEC-1:0] RAW = '0;
  logic [9:0]      DOUT;

  logic            SLEEP, AWAKE;
  recsar_ctrl_aon u_sync (.CLK, .PD, .EOC_SW(1'b0), .RAW_SW('0), .EN(), .SAMP(), .EOC(), .RAW(),
                          .SLEEP, .AWAKE);
  recsar_enc dut (.CLK, .SLEEP, .AWAKE, .EOC, .RAW, .DOUT);

  logic [9:0] codes [4096];
  int failures = 0;
  int nfail_print = 0;

  function automatic void fail(string why);
    failures++;
    if (nfail_print < 40) $display("FAIL %s", why);
    nfail_print++;
  endfunction

  // A DOUT change is allowed only just after a CLK rising edge or PD rising.
  realtime t_clk_rise = -1.0, t_pd_rise = -1.0;
  initial forever begin @(posedge CLK); t_clk_rise = $realtime; end
  initial forever begin @(posedge PD);  t_pd_rise = $realtime; end
  initial forever begin
    @(DOUT);
    if ($realtime != t_clk_rise && $realtime != t_pd_rise)
      fail($sformatf("DOUT changed at %0.3f ns, away from a CLK rising edge or PD rising", $realtime));
  end

  // The CLK rising edge that ends a window and starts the next sampling phase; DOUT is looked at
  // 10 ps after it.
  task automatic clk_edge();
    CLK = 1'b1;
    #0.01;
  endtask

  // The rest of one period after clk_edge(): EOC and RAW reset (the control's reset while CLK is high),
  // CLK falls, RAW settles, EOC rises eoc_at ns after CLK fell (eoc_at < 0: no EOC). Returns just
  // before the next CLK rising edge.
  task automatic window(logic [NDEC-1:0] word, real eoc_at);
    EOC = 1'b0;
    RAW = '0;
    #(THIGH - 0.01);
    CLK = 1'b0;
    if (eoc_at >= 0.0) begin
      #(eoc_at - 1.0);
      RAW = word;
      #1.0;
      EOC = 1'b1;
      #(TPER - THIGH - eoc_at);
    end else begin
      #(TPER - THIGH);
    end
  endtask

  initial begin
    string path;
    logic [9:0] prev;
      void'($urandom(32'd20261222));
    if (!$value$plusargs("CODES=%s", path)) begin
      $display("FAIL no +CODES=file");
      $display("failures = 1");
      $finish;
    end
    $readmemh(path, codes);
    for (int w = 0; w < 4096; w++)
      if ($isunknown(codes[w])) begin fail($sformatf("code table incomplete at %0d", w)); break; end

    // power-down, then release in the third period
    #1.0;
    if (DOUT !== '0) fail("DOUT not 0 in power-down");
    clk_edge(); window('0, -1.0);
    clk_edge(); window('0, -1.0);
    fork begin #200.0; PD = 1'b0; end join_none
    clk_edge(); window('0, -1.0);
    if (DOUT !== '0) fail("DOUT not 0 in power-down (release window)");

    // 1. every raw word, each in its own window
    clk_edge();
    prev = DOUT;
    for (int w = 0; w < 4096; w++) begin
      real at;
      at = 100.0 + 230.0 * real'($urandom_range(0, 1000)) / 1000.0;
      window(w[NDEC-1:0], at);
      if (DOUT !== prev) fail($sformatf("word %0d: DOUT %0d changed inside the window", w, DOUT));
      clk_edge();
      if (DOUT !== codes[w])
        fail($sformatf("word %0d (%b): DOUT %0d, expected %0d", w, w[NDEC-1:0], DOUT, codes[w]));
      prev = DOUT;
    end

    // 2. a window without EOC keeps the last code
    window(12'd1234, 200.0);
    clk_edge();
    window(12'd999, -1.0);
    clk_edge();
    if (DOUT !== codes[1234]) fail($sformatf("window without EOC: DOUT %0d, expected %0d", DOUT, codes[1234]));

    // 3. power-down raised mid-window, released two periods later
    fork begin #300.0; PD = 1'b1; #0.01; if (DOUT !== '0) fail("DOUT not 0 at once when PD rose"); end join_none
    window(12'd2000, 200.0);
    clk_edge(); window('0, -1.0);
    if (DOUT !== '0) fail("DOUT not 0 in power-down");
    fork begin #400.0; PD = 1'b0; end join_none
    clk_edge(); window('0, -1.0);
    if (DOUT !== '0) fail("DOUT not 0 after release, before the first window");
    clk_edge(); window(12'd2500, 200.0);  // first window after release: EN rose at its CLK edge
    if (DOUT !== '0) fail("DOUT not 0 in the first window after release");
    clk_edge(); window(12'd1500, 200.0);
    if (DOUT !== codes[2500]) fail($sformatf("first code after release: DOUT %0d, expected %0d", DOUT, codes[2500]));
    clk_edge();
    if (DOUT !== codes[1500]) fail("second code after release: wrong code");

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
