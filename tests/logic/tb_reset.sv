// Reset test of ldo_ctrl in Icarus: with RST_N low, clock held or not, every output known and every
// unit and keeper cell off; after the release, every output known (`unknown_outputs = N`)
`timescale 1ns / 1ps
module tb_reset;
  logic        clk, rst_n, up, up2, keep;
  logic [6:0]  init;
  logic [4:0]  fine_init;
  logic [63:0] therm;
  logic [4:0]  quarter;
  logic [1:0]  fine;
  logic        ev2;

  ldo_ctrl dut (.clk(clk), .rst_n(rst_n), .up(up), .up2(up2), .keep(keep), .init(init),
                .fine_init(fine_init), .therm(therm), .quarter(quarter), .fine(fine), .ev2(ev2));

  logic [71:0] ever_unknown = '0;
  logic        checking = 1'b0;
  integer      seed = 11;
  integer      samples = 0;
  integer      reset_samples = 0;
  integer      on_in_reset = 0;

  task automatic sample;
    logic [71:0] v;
    v = {therm, quarter, fine, ev2};
    if (rst_n === 1'b0) begin
      reset_samples = reset_samples + 1;
      for (int i = 0; i < 72; i++)
        if (v[i] === 1'bx || v[i] === 1'bz) ever_unknown[i] = 1'b1;
      if ((|{therm, quarter, fine}) !== 1'b0) on_in_reset = on_in_reset + 1;
    end
    if (checking) begin
      samples = samples + 1;
      for (int i = 0; i < 72; i++)
        if (v[i] === 1'bx || v[i] === 1'bz) ever_unknown[i] = 1'b1;
    end
  endtask

  // one 20 ns period from a rising edge, outputs sampled 1 ns before each edge
  task automatic period;
    clk = 1'b1; #9;
    sample(); #1;
    clk = 1'b0; #9;
    sample(); #1;
  endtask

  // UP moves 1 ns after the rising edge. UP2 is unknown except in a cycle that the controller
  // enabled, where it is decided 5 ns after the edge, so the keeper must ignore it elsewhere.
  task automatic running_period;
    logic evaluate;
    evaluate = (ev2 !== 1'b0);
    clk = 1'b1;
    up2 = 1'bx;
    #1;
    up = $random(seed);
    #4;
    if (evaluate) up2 = $random(seed);
    #4; sample(); #1;
    clk = 1'b0; #9;
    sample(); #1;
  endtask

  task automatic release_and_run;
    // known straps, still in reset, UP and UP2 still unknown
    keep = 1'b1;
    init = 7'd37;
    fine_init = 5'd9;
    repeat (2) period();

    // release 3 ns after a rising edge
    clk = 1'b1; #3;
    rst_n = 1'b1;
    up = $random(seed);
    checking = 1'b1;
    #6; sample(); #1;
    clk = 1'b0; #9; sample(); #1;
    repeat (300) running_period();
    checking = 1'b0;
  endtask

  // RST_N low with the clock held still
  task automatic still(input int ns);
    repeat (ns / 10) begin
      #9; sample(); #1;
    end
  endtask

  initial begin
    // power-up: the clock held low, RST_N asserted, every other input unknown
    clk = 1'b0; up = 1'bx; up2 = 1'bx; keep = 1'bx; init = 7'bx; fine_init = 5'bx;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    still(50);

    // the clock unknown, then low
    clk = 1'bx;
    still(50);

    // the clock runs, the other inputs still unknown
    clk = 1'b0; #10;
    repeat (4) period();
    release_and_run();

    // reset in the middle of activity with the clock stopped high, then at X, every other input
    // unknown
    clk = 1'b1; #2;
    rst_n = 1'b0;
    up = 1'bx; up2 = 1'bx; keep = 1'bx; init = 7'bx; fine_init = 5'bx;
    still(50);
    clk = 1'bx;
    still(50);
    clk = 1'b0; #10;
    repeat (4) period();
    release_and_run();

    $display("samples = %0d", samples);
    $display("reset_samples = %0d", reset_samples);
    $display("units_on_in_reset = %0d", on_in_reset);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    if (samples == 0 || reset_samples == 0 || ever_unknown != '0)
      $fatal(1, "outputs unknown in or after reset: %b", ever_unknown);
    if (on_in_reset != 0)
      $fatal(1, "a unit or keeper cell on in reset in %0d samples", on_in_reset);
    $finish;
  end
endmodule
