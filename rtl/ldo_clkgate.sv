// ldo_clkgate: latch-based clock gate, the library's sg13g2_lgcp_1 in synthesis.
//
// The enable passes a latch while CLK is low and is held while CLK is high, so GCLK carries
// whole high pulses only. Simulators see the same latch and AND gate written out.
module ldo_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_cell (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  // open at time 0: a clock that starts high has had no low phase to load the latch, and the
  // register must still load in reset on that first edge, as it did before it was gated
  logic en_latched;
  initial en_latched = 1'b1;
  always_latch
    if (!clk) en_latched = en;
  assign gclk = clk & en_latched;
`endif

endmodule
