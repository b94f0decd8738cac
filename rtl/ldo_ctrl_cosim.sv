// ldo_ctrl_cosim: ldo_ctrl packed for ngspice's d_cosim (built by vlnggen).
//
// vlnggen takes one input vector and outputs of at most 32 bits each, and lists ports in the
// order of Verilator's header, which sorts them by storage size before declaration order: all
// three output ports are therefore 24 bits wide. d_cosim takes each port's bits MSB first.
module ldo_ctrl_cosim (
    input  logic [16:0] din,     // {clk, rst_n, up, up2, keep, init[6:0], fine_init[4:0]}
    output logic [23:0] dout_a,  // therm[63:40]
    output logic [23:0] dout_b,  // therm[39:16]
    output logic [23:0] dout_c   // {therm[15:0], quarter[4:0], fine[1:0], ev2}
);

  logic [63:0] therm;
  logic [4:0]  quarter;
  logic [1:0]  fine;
  logic        ev2;

  ldo_ctrl u_ctrl (
      .clk      (din[16]),
      .rst_n    (din[15]),
      .up       (din[14]),
      .up2      (din[13]),
      .keep     (din[12]),
      .init     (din[11:5]),
      .fine_init(din[4:0]),
      .therm    (therm),
      .quarter  (quarter),
      .fine     (fine),
      .ev2      (ev2)
  );

  assign {dout_a, dout_b, dout_c} = {therm, quarter, fine, ev2};

endmodule
