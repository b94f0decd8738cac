// Mode-1 activity of the routed controller for its power: UP toggles every cycle, KEEP = 1,
// the presets of reg at 1 mA and tt (INIT 16, FINE_INIT 19).
`timescale 1ns / 1ps
module tb_activity;
  localparam int SETTLE = 100;  // cycles after reset release before the window
  localparam int WINDOW = 200;  // cycles in the VCD

  logic        clk = 1'b0, rst_n = 1'b0, up = 1'b0, up2 = 1'b0;
  logic        keep = 1'b1;
  logic [6:0]  init = 7'd16;
  logic [4:0]  fine_init = 5'd19;
  wire  [63:0] therm;
  wire  [4:0]  quarter;
  wire  [1:0]  fine;
  wire         ev2;

  ldo_ctrl dut (.clk(clk), .rst_n(rst_n), .up(up), .up2(up2), .keep(keep), .init(init),
                .fine_init(fine_init), .therm(therm), .quarter(quarter), .fine(fine), .ev2(ev2));

  string sdf, vcd;
  initial begin
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
  end

  // one cycle from the middle of a low phase: UP 1.04 ns after CLK rising (the comparator at
  // tt), UP2 at SEL 4.4 ns plus the same delay on the cycles that the controller enabled, opposite
  // to UP as in a settled mode 1
  task automatic cycle;
    logic evaluate;
    #5 evaluate = ev2;
    clk = 1'b1;
    #1.04 up = ~up;
    #4.4 if (evaluate) up2 = ~up;
    #4.56 clk = 1'b0;
    #5;
  endtask

  int ones_start, ones_end;
  initial begin
    repeat (5) cycle();
    rst_n = 1'b1;
    repeat (SETTLE) cycle();
    ones_start = $countones(therm);
    $dumpfile(vcd);
    // the cells' pins, where the power's reader looks for them
    $dumpvars(2, dut);
    repeat (WINDOW) cycle();
    // the window's end, as a time stamp in the VCD
    $dumpall;
    ones_end = $countones(therm);
    $display("cycles = %0d", WINDOW);
    $display("units_on = %0d %0d", ones_start, ones_end);
    $display("word = %0d", 4 * $countones(quarter) + 2 * fine[1] + fine[0]);
    if ((^{therm, quarter, fine, ev2}) === 1'bx) $fatal(1, "unknown outputs");
    $finish;
  end
endmodule
