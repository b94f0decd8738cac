// ldo_ctrl_cosim: ldo_ctrl packed for ngspice's d_cosim (built by vlnggen).
//
// din = {clk, rst_n, up, keep, init[6:0]}: din[10] = clk ... din[0] = init[0].
// The outputs form one 67-bit vector {therm[63:0], frac[2:0]} (therm[63] first, frac[0] last),
// cut into three ports because vlnggen's shim handles ports of at most 32 bits (it tests output
// bits as `port & (1 << i)` on an int and cannot parse Verilator's wide-port declaration).
// vlnggen lists ports in the order of Verilator's header, which groups ports by storage size
// (8, 16, 32 bits) before declaration order; the three output ports are therefore all 17 to 32
// bits wide, declared and named in order, and the build checks the header's order.
// d_cosim takes each port's bits MSB first, so the instance lists
// [therm63 ... therm0 frac2 frac1 frac0] = dout_a, dout_b, dout_c.
module ldo_ctrl_cosim (
    input  logic [10:0] din,
    output logic [22:0] dout_a,  // therm[63:41]
    output logic [21:0] dout_b,  // therm[40:19]
    output logic [21:0] dout_c   // {therm[18:0], frac[2:0]}
);

  logic [63:0] therm;
  logic [2:0]  frac;

  ldo_ctrl u_ctrl (
      .clk  (din[10]),
      .rst_n(din[9]),
      .up   (din[8]),
      .keep (din[7]),
      .init (din[6:0]),
      .therm(therm),
      .frac (frac)
  );

  assign {dout_a, dout_b, dout_c} = {therm, frac};

endmodule
