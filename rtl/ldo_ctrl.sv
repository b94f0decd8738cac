// ldo_ctrl: the integrator of cicldoripple and its mode-1 keeper.
//
// Clocking (architecture, section 4; design review R1). The comparator decides on CLK rising and
// its SR latch holds UP until the next rising edge. UP is captured on CLK falling, half a period
// after the decision, and the register shifts on the next CLK rising from that captured bit: one
// cycle behind the feed-forward branch, which UP drives directly. A change of UP at or just after
// a rising edge therefore never reaches the register on that edge.
//
// Register. 64 thermometer flops, therm[k] = 1 for k < count, count = 0..64. A decision UP = 1
// shifts a one in at the bottom (one more unit on), UP = 0 shifts a zero in at the top (one unit
// off); the shifts saturate at 64 and at 0 by themselves.
// Clock gating: in the architecture the register is clock-gated in 8-bit groups. Here each group
// has an enable that is high only for the one group holding the bit that the next shift changes
// (bit count for UP = 1, bit count-1 for UP = 0; no group at saturation); every group is enabled
// during reset. The enables are written as per-group load enables; the integrated clock-gating
// cells are put in by the flow, later.
//
// Reset. RST_N asserts asynchronously and is released synchronously through a two-flop
// synchroniser (rst_i_n). The keeper and frac clear as soon as RST_N falls. The register has no
// asynchronous clear: it loads INIT on every rising edge while rst_i_n is low (the clock runs
// during reset, as the comparator needs it too), INIT = 0..64 units on, 65..127 read as 64.
// INIT and KEEP are static straps; they are sampled on the clock without synchronisers.
//
// Mode-1 keeper (architecture, section 1.3; design review R4), from counters. One decision d[n]
// per cycle, the captured UP, taken in on the rising edge that shifts the register.
//   - Run length: the number of equal decisions ending at d[n], 1, 2 or 3 (= three or more).
//     After reset the history reads as a long run of zeros (d_last = 0, run length 3).
//   - Isolated repeat, flagged at d[n+1]: d[n-2] != d[n-1] == d[n] != d[n+1], i.e. a toggle that
//     ends a run of exactly two.
//   - Slewing: d[n] is the third or later of equal decisions (run reaches 3). A slewing decision is
//     not counted and empties the window (freezing restarts the window, it does not pause it).
//   - Hold-off: after a step the next 16 decisions are not counted and the window stays empty.
//     The hold-off counts clock cycles, slewing or not.
//   - Window: up to 16 consecutive counted decisions. It starts with the first counted decision
//     after reset, after a slewing decision, after the hold-off, after KEEP = 0, or after the
//     16th decision of the previous window (windows are back to back, not sliding).
//   - Step: the counted decision that brings the window's isolated repeats to 3 steps frac by one
//     quarter, mod 4: 000 -> 001 -> 011 -> 111 -> 000 (0..3 quarter units), and starts the hold-off.
//   - KEEP = 0: frac goes to 0 on the next rising edge and no decision is counted.
module ldo_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        up,
    input  logic        keep,
    input  logic [6:0]  init,
    output logic [63:0] therm,
    output logic [2:0]  frac
);

  // ---- reset synchroniser: asynchronous assert, release on the second rising edge ----
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  // rst_i_n clears the keeper asynchronously and loads the register synchronously (see above).
  /* verilator lint_off SYNCASYNCNET */
  wire rst_i_n = rst_sync[1];
  /* verilator lint_on SYNCASYNCNET */

  // ---- UP captured on the falling edge, while the comparator's latch holds it ----
  logic up_q;
  always_ff @(negedge clk) up_q <= up;

  // ---- thermometer register ----
  logic [63:0] init_th;  // INIT as a thermometer; 64..127 give all ones
  always_comb
    for (int k = 0; k < 64; k++) init_th[k] = (init > 7'(k));

  wire [65:0] ext = {1'b0, therm, 1'b1};  // ext[k+1] = therm[k]; therm[-1] = 1, therm[64] = 0
  wire [63:0] nxt = up_q ? {therm[62:0], 1'b1}              // one more unit on
                         : {1'b0, therm[63:1]};             // one unit off

  logic [7:0] grp_en;  // group g = therm[8g+7:8g]
  always_comb
    for (int g = 0; g < 8; g++)
      grp_en[g] = up_q ? (ext[8*g]     & ~ext[8*g + 8])     // bit count lies in group g
                       : (ext[8*g + 1] & ~ext[8*g + 9]);    // bit count-1 lies in group g

  // (the updates below are written with ?: rather than if, so that an unknown enable gives an
  // unknown result in a four-state simulator instead of silently keeping the old value)
  always_ff @(posedge clk)
    if (!rst_i_n) therm <= init_th;
    else
      for (int g = 0; g < 8; g++)
        therm[8*g +: 8] <= grp_en[g] ? nxt[8*g +: 8] : therm[8*g +: 8];

  // ---- mode-1 keeper ----
  // The run length of equal decisions ending at d_last (1, 2, or 3 = three or more) is held as
  // two flags that are 0 for a long run, so that every keeper flop resets to 0:
  //   one   = the run is 1 long (d_last was a toggle), upto2 = the run is at most 2 long.
  logic       d_last;  // previous decision
  logic       one;     // run == 1
  logic       upto2;   // run <= 2
  logic [3:0] win;     // decisions counted in the window so far, 0..15
  logic [1:0] niso;    // isolated repeats in the window so far, 0..2
  logic [4:0] hold;    // hold-off cycles left, 16..0
  logic [2:0] frac_q;  // quarter units on, thermometer

  wire       d       = up_q;
  wire       toggle  = d ^ d_last;
  wire       iso     = toggle & upto2 & ~one;             // a run of exactly two ends here
  wire       slew    = ~toggle & ~one;                    // the run reaches three (or more)
  wire       counted = keep & ~slew & (hold == 5'd0);
  wire       step    = counted & iso & (niso == 2'd2);
  wire       restart = ~counted | step | (win == 4'd15);  // the window empties after this decision

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      d_last <= 1'b0;
      one    <= 1'b0;
      upto2  <= 1'b0;
      win    <= 4'd0;
      niso   <= 2'd0;
      hold   <= 5'd0;
      frac_q <= 3'b000;
    end else begin
      d_last <= d;
      one    <= toggle;
      upto2  <= toggle | one;
      hold   <= step ? 5'd16 : ((hold != 5'd0) ? hold - 5'd1 : 5'd0);
      frac_q <= !keep ? 3'b000
              : step  ? ((frac_q == 3'b111) ? 3'b000 : {frac_q[1:0], 1'b1})
              : frac_q;
      win    <= restart ? 4'd0 : win + 4'd1;
      niso   <= restart ? 2'd0 : niso + {1'b0, iso};
    end

  assign frac = frac_q;

endmodule
