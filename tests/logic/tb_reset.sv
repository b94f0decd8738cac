// Reset test of ldo_ctrl in Icarus (four-state): every output must be known after reset.
//
// 1. RST_N = 0 with X on every other input, the clock too (no edges), for 50 ns.
// 2. Still in reset, the clock runs for 4 periods with X on UP and KEEP and INIT.
// 3. INIT = 37 and KEEP = 1 for 2 periods, still in reset; UP is still X.
// 4. RST_N released 3 ns after a rising edge; UP known from then on (random, fixed seed).
//    200 periods checked.
// 5. Reset again in the middle of activity with X on every other input and the clock stopped at
//    X, then the same release as 3. and 4.; 200 more periods checked.
// From each release on, the outputs are sampled 1 ns before every rising and falling edge, and
// every output bit that is ever X or Z is counted once: prints `unknown_outputs = N` (0..67) and
// ends with an error (exit code 1) if N > 0.
`timescale 1ns / 1ps
module tb_reset;
  logic        clk, rst_n, up, keep;
  logic [6:0]  init;
  logic [63:0] therm;
  logic [2:0]  frac;

  ldo_ctrl dut (.clk(clk), .rst_n(rst_n), .up(up), .keep(keep), .init(init),
                .therm(therm), .frac(frac));

  logic [66:0] ever_unknown = '0;
  logic        checking = 1'b0;
  integer      seed = 11;
  integer      samples = 0;

  task automatic period;                   // one 20 ns clock period from a rising edge
    clk = 1'b1; #9;
    sample(); #1;
    clk = 1'b0; #9;
    sample(); #1;
  endtask

  task automatic sample;
    logic [66:0] v;
    v = {therm, frac};
    if (checking) begin
      samples = samples + 1;
      for (int i = 0; i < 67; i++)
        if (v[i] === 1'bx || v[i] === 1'bz) ever_unknown[i] = 1'b1;
    end
  endtask

  task automatic release_and_run;
    keep = 1'b1;                           // 3. known straps, still in reset, UP still X
    init = 7'd37;
    repeat (2) period();
    clk = 1'b1; #3;                        // 4. release 3 ns after a rising edge
    rst_n = 1'b1;
    up = $random(seed);
    checking = 1'b1;
    #6; sample(); #1;
    clk = 1'b0; #9; sample(); #1;
    repeat (200) begin
      clk = 1'b1; #1;
      up = $random(seed);                  // UP moves just after the rising edge
      #8; sample(); #1;
      clk = 1'b0; #9; sample(); #1;
    end
    checking = 1'b0;
  endtask

  initial begin
    // 1. reset with X everywhere else
    rst_n = 1'b0;
    clk = 1'bx; up = 1'bx; keep = 1'bx; init = 7'bx;
    #50;
    // 2. clock running, other inputs X
    clk = 1'b0; #10;
    repeat (4) period();
    release_and_run();
    // 5. reset in the middle of activity, X on all but RST_N, clock stopped at X
    clk = 1'b1; #2;
    rst_n = 1'b0;
    clk = 1'bx; up = 1'bx; keep = 1'bx; init = 7'bx;
    #50;
    clk = 1'b0; #10;
    repeat (4) period();
    release_and_run();

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    if (samples == 0 || ever_unknown != '0)
      $fatal(1, "outputs unknown after reset: %b", ever_unknown);
    $finish;
  end
endmodule
