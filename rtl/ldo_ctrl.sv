// ldo_ctrl: the integrator of cicldoripple and its mode-1 keeper.
//
// UP is captured on CLK falling and shifts the 64-unit thermometer register on the next CLK
// rising, one cycle behind the feed-forward branch that UP drives directly. The keeper is a slow
// second integrator: a word in sixteenths of a unit that drives five quarter cells and two fine
// cells. On two neighbouring cycles out of four the comparator decides a second time early in the
// cycle (UP2); a second decision equal to the cycle's own warns that the cycle sits near a slip,
// and the word steps away from that side; a slip steps it too, unless it comes two cycles after
// another repeat, when it is the cycle coming back. After ESC_SLIPS slips in a window the keeper
// escapes: it steps the word up, wrapping, every ESC_EVERY cycles that saw a slip, until ESC_OUT
// cycles in a row have none, and a warning there counts only when the two decisions before it
// differ. Outside the escape a word asked above WORD_MAX carries 16 sixteenths into the register
// on the next cycle decided DOWN, where the register then holds instead of stepping down; a word
// asked below 0 outside a run borrows 16 sixteenths from the register on the next cycle, if that
// cycle is decided UP and a unit is on, and the register holds instead of stepping up.
// RST_N low clears the register and the word, so every unit and keeper cell is off with or without
// a clock; INIT and FINE_INIT load on the two rising edges after its release.
module ldo_ctrl #(
    parameter int HOLD      = 4,   // cycles after reset release before the keeper acts
    parameter int WIN       = 16,  // slip window, cycles
    parameter int ESC_SLIPS = 3,   // slips in a window that start the escape
    parameter int ESC_EVERY = 4,   // cycles between escape steps
    parameter int WORD_MAX  = 23,  // five quarters and three sixteenths
    parameter int SLIP_STEP = 1,   // word step toward a slip
    parameter int ESC_OUT   = 8,   // slip-free cycles that end the escape
    parameter int EV_PERIOD = 4    // two neighbouring second evaluations every EV_PERIOD cycles
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        up,         // first decision, held from CLK rising to the next
    input  logic        up2,        // second decision, held from its evaluation to the next
    input  logic        keep,
    input  logic [6:0]  init,       // units on after reset, 0..64 (65..127 read as 64)
    input  logic [4:0]  fine_init,  // keeper word after reset, 0..WORD_MAX (above reads as max)
    output logic [63:0] therm,
    output logic [4:0]  quarter,    // quarter cells, thermometer
    output logic [1:0]  fine,       // fine[0]: 1/16 cell, fine[1]: 1/8 cell
    output logic        ev2         // second evaluation in the coming cycle
);

  // ---- reset synchroniser: asynchronous assert, release on the second rising edge ----
  logic [1:0] rst_sync;
  // its own clock gate, open from the reset until the release
  logic sync_clk;
  ldo_clkgate u_sync_gate (.clk(clk), .en(~rst_sync[1]), .gclk(sync_clk));
  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  /* verilator lint_off SYNCASYNCNET */
  wire rst_i_n = rst_sync[1];
  /* verilator lint_on SYNCASYNCNET */

  // ---- decisions captured on the falling edge, while the comparator's latches hold them ----
  logic up_q;
  logic warn;                // a second evaluation in this cycle agreed with its first decision
  logic rep, rep_p;          // this decision repeats the last, and the last repeated the one before
  localparam int PHASE_BITS = $clog2(EV_PERIOD);
  logic [PHASE_BITS-1:0] phase;
  always_ff @(negedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      up_q  <= 1'b0;
      warn  <= 1'b0;
      ev2   <= 1'b0;
      rep   <= 1'b0;
      rep_p <= 1'b0;
      phase <= '0;
    end else begin
      up_q  <= up;
      warn  <= ev2 & (up2 == up);
      rep   <= (up == up_q);
      rep_p <= rep;
      // two neighbouring cycles of EV_PERIOD, so that both half-cycles of mode 1 are seen
      ev2   <= keep & (phase < PHASE_BITS'(2));
      phase <= (phase == PHASE_BITS'(EV_PERIOD - 1)) ? '0 : phase + PHASE_BITS'(1);
    end

  // ---- thermometer register, clock-gated in 8-bit groups ----
  logic [63:0] init_th;  // 64..127 give all ones
  always_comb
    for (int k = 0; k < 64; k++) init_th[k] = (init > 7'(k));

  wire [65:0] ext = {1'b0, therm, 1'b1};  // ext[k+1] = therm[k]

  // UP reaches only the groups at the thermometer's edge, the only ones that can be clocked, so
  // that its toggle each cycle stays out of the rest of the register's next state
  (* keep *) logic [7:0] up_g;
  always_comb
    for (int g = 0; g < 8; g++) up_g[g] = up_q & ext[8*g] & ~ext[8*g + 9];

  logic [63:0] nxt;
  always_comb
    for (int k = 0; k < 64; k++) nxt[k] = up_g[k / 8] ? ext[k] : ext[k + 2];

  // only the group holding the bit that the shift changes is clocked
  logic [7:0] grp_en;
  always_comb
    for (int g = 0; g < 8; g++)
      grp_en[g] = up_g[g] ? (ext[8*g]     & ~ext[8*g + 8])
                          : (ext[8*g + 1] & ~ext[8*g + 9]);

  // skip: the keeper's carry or borrow holds the register for one cycle (below)
  logic skip;

  // one clock gate a group; every group is clocked while the reset loads INIT
  logic [7:0] grp_clk;
  for (genvar g = 0; g < 8; g++) begin : grp
    logic [7:0] bits;
    ldo_clkgate u_gate (.clk(clk), .en(~rst_i_n | (grp_en[g] & ~skip)), .gclk(grp_clk[g]));

    // RST_N clears the units with no clock. Its release is not synchronised here: the first edge
    // after it may miss its recovery time, and the second loads INIT again, since rst_i_n holds.
    // ?: rather than if, so that an unknown reset gives an unknown result in a four-state simulator
    always_ff @(posedge grp_clk[g] or negedge rst_n)
      if (!rst_n) bits <= 8'd0;
      else        bits <= !rst_i_n ? init_th[8*g +: 8] : nxt[8*g +: 8];
    assign therm[8*g +: 8] = bits;
  end

  // ---- keeper ----
  logic [4:0] word;
  logic [4:0] hold;      // hold-off cycles left
  logic [3:0] wcount;    // cycles in the slip window
  logic [1:0] nslip;     // slips in the window, saturating at 3
  logic       escape;
  logic [1:0] ecount;    // cycles to the next escape tick
  logic       eslip;     // a slip since the last escape tick
  logic [3:0] clean;     // slip-free cycles in a row, saturating
  logic       carry_p;    // a carry waiting for the next cycle decided DOWN
  logic       borrow_p;   // a borrow asked in the last cycle
  logic       pair_p;     // the decision two cycles back repeated the one before it

  wire        active  = keep & (hold == 5'd0);
  // a slip is a repeated decision; a third one in a row is slewing and is not counted
  wire        slip    = rep & ~rep_p;
  wire        win_end = (wcount == 4'(WIN - 1));
  wire [1:0]  nslip_n = (nslip == 2'd3) ? nslip : nslip + {1'b0, slip};
  wire        norm    = active & ~escape;  // the keeper outside its escape
  wire        esc_on  = norm & (nslip_n >= 2'(ESC_SLIPS));
  wire        esc_off = escape & ~slip & (clean >= 4'(ESC_OUT - 1));
  wire        esc_tick = escape & (ecount == 2'd0);
  wire        esc_step = esc_tick & (eslip | slip);
  // In the escape a warning counts only when the two decisions before its cycle toggled. In a
  // slipping state whose period is the second evaluations' own (1100), the evaluated DOWN cycle
  // after two UPs warns every period and undid each escape step, so the escape never ended.
  wire        warn_k  = warn & ~(escape & rep_p);
  // a slip two cycles after a repeat (0011, or 11100 after a run) brings the cycle back, so it
  // does not step the word; only the first slip of a pair does
  wire        slip_k  = slip & ~pair_p;
  // the keeper reads UP only in a cycle where it can act on it, so that UP's toggle each cycle
  // stays out of its arithmetic
  (* keep *) wire up_k = up_q & (warn_k | slip_k | carry_p | borrow_p);

  wire [4:0]  word_max = 5'(WORD_MAX);
  // a warning, or outside the escape a slip, in a cycle decided UP asks for more current, in one
  // decided DOWN for less; in the escape the word also steps up, wrapping, on its ticks
  wire signed [6:0] delta = (warn_k ? 7'sd1 : 7'sd0)
                          + ((slip_k && !escape) ? 7'(SLIP_STEP) : 7'sd0);
  wire signed [6:0] word_s = $signed({2'b00, word});
  wire signed [6:0] word_t = up_k ? word_s + delta : word_s - delta;
  wire        over   = word_t > $signed({2'b00, word_max});
  wire        under  = word_t < 7'sd0;
  wire [4:0] word_c = under ? 5'd0 : (over ? word_max : word_t[4:0]);
  wire [4:0] word_e = (word_c >= word_max) ? 5'd0 : word_c + 5'd1;
  // carry: outside the escape a word asked above its top trades 16 sixteenths (four quarter
  // cells) for one unit of the register on the next cycle decided DOWN, where the register would
  // step down; the current stays within a cell ratio of where it was
  wire        carry_now = norm & carry_p & ~up_k & (word_c >= 5'd16);
  // borrow: a word asked below 0 trades 16 sixteenths for one unit of the register on the next
  // cycle, where the register would step up and holds. Without it a register one unit high with
  // the word at 0 sheds the excess by slips alone. At 0 units the register cannot hold one lower
  wire        borrow_now = norm & borrow_p & up_k & therm[0];
  assign      skip      = carry_now | borrow_now;
  wire [4:0] word_k = carry_now  ? word_c - 5'd16 :
                      borrow_now ? word_c + 5'd16 : word_c;
  wire [4:0] word_n = !active ? word : (esc_step ? word_e : word_k);

  wire [4:0] fine_init_c = (fine_init > word_max) ? word_max : fine_init;

  // slip window counter
  always_ff @(posedge clk)
    if (!rst_i_n) begin
      wcount <= 4'd0;
    end else begin
      // slip windows run back to back; one starts with each escape
      wcount <= (!active || win_end || esc_on) ? 4'd0 : wcount + 4'd1;
    end

  // slow state: its own clock gate, open only in reset and in a cycle where some of it changes
  wire [4:0] hold_n   = (hold != 5'd0) ? hold - 5'd1 : hold;
  wire [1:0] nslip_w  = (!active || win_end || esc_on) ? 2'd0 : nslip_n;
  wire       escape_n = !active ? 1'b0 : (esc_on ? 1'b1 : (esc_off ? 1'b0 : escape));
  wire [1:0] ecount_n = (!escape || esc_tick) ? 2'(ESC_EVERY - 1) : ecount - 2'd1;
  wire       eslip_n  = (!escape || esc_tick) ? 1'b0 : (eslip | slip);
  wire [3:0] clean_n  = slip ? 4'd0 : ((clean == 4'd15) ? clean : clean + 4'd1);
  wire       carry_n  = norm & up_k & (over | carry_p);
  // in a run the register is slewing: a borrow asked there would take a unit at the run's end
  wire       borrow_n = norm & ~up_k & under & ~rep_p;
  wire [22:0] slow   = {word, hold, nslip, escape, ecount, eslip, clean, carry_p, borrow_p, pair_p};
  wire [22:0] slow_n = {word_n, hold_n, nslip_w, escape_n, ecount_n, eslip_n, clean_n, carry_n,
                        borrow_n, rep_p};

  logic slow_clk;
  ldo_clkgate u_slow_gate (.clk(clk), .en(~rst_i_n | (slow_n != slow)), .gclk(slow_clk));

  // the word, and with it every keeper cell, cleared by RST_N as the register is
  always_ff @(posedge slow_clk or negedge rst_n)
    if (!rst_n)        word <= 5'd0;
    else if (!rst_i_n) word <= fine_init_c;
    else               word <= word_n;

  always_ff @(posedge slow_clk)
    if (!rst_i_n) begin
      hold   <= 5'(HOLD);
      nslip  <= 2'd0;
      escape <= 1'b0;
      ecount <= 2'd0;
      eslip  <= 1'b0;
      clean  <= 4'd0;
      carry_p <= 1'b0;
      borrow_p <= 1'b0;
      pair_p <= 1'b0;
    end else begin
      hold   <= hold_n;
      nslip  <= nslip_w;
      escape <= escape_n;
      ecount <= ecount_n;
      eslip  <= eslip_n;
      clean  <= clean_n;
      carry_p <= carry_n;
      borrow_p <= borrow_n;
      pair_p <= rep_p;
    end

  always_comb
    for (int i = 0; i < 5; i++) quarter[i] = (word[4:2] > 3'(i));
  assign fine = word[1:0];

endmodule
