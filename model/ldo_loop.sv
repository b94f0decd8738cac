// ldo_loop: real-number model of the cicldoripple loop around the controller's own RTL.
//
// The output bank is C_hf on VOUT and R_z in series with C_main, integrated in fixed steps of
// dt. Each switched cell (array unit, feed-forward branch, keeper cell) carries its share of one
// unit's current at VOUT, read from the unit deck's sweep of its drain from 0 V to past VIN, so
// that it falls to zero as VOUT nears VIN (without the table: Iu + gu*(VREF - VOUT)). The
// comparator decides on each rising clock edge and drives UP tcmp later, and the branch follows
// UP taux later; the register and the keeper's cells follow the controller's outputs treg after
// the edge. On the cycles that the controller enables, the same comparator decides a second time
// tph after the edge, with its threshold moved by dvos2 and pulled by vmem away from the first.
// The comparator's VFB pin draws its kickback from VOUT: a charge in each 0.25 ns bin of the
// cycle, by the cycle's decision and whether it evaluates twice, as the comparator deck measured.
// Its VREF pin draws the same from C_ref (equal to C_hf), fed from VREF through 50 ohm, and the
// comparator compares the two pins.
// The corner parameters are read under the names that the block decks print (model/params.tcl).
`timescale 1ps / 1fs
module ldo_loop #(
    // the keeper's parameters, passed to the controller
    parameter int HOLD      = 4,
    parameter int ESC_SLIPS = 3,
    parameter int ESC_EVERY = 4,
    parameter int SLIP_STEP = 1,
    parameter int ESC_OUT   = 8,
    parameter int EV_PERIOD = 4
);

  // ---- corner parameters as the block decks print them (plusargs; defaults: tt) ----
  real iu_ua           = 53.75;   // unit current at VOUT = VREF
  real gout_ua_per_v   = 35.85;   // -dI/dVOUT of one unit
  real ifrac_ratio     = 0.25;    // quarter cell over one unit
  real ifine_ratio     = 0.0625;  // sixteenth cell over one unit
  real beta_dyn        = 1.94;    // feed-forward branch over one unit, while UP toggles
  real chf_pf          = 40.65;   // C_hf
  real cmain_pf        = 361.7;   // C_main
  real rz_ohm          = 130.35;  // R_z
  real cmp_delay_ns    = 0.96;    // CLK to UP
  real aux_delay_ns    = 0.26;    // UP to the branch's current
  real reg_delay_ns    = 0.40;    // CLK to the register's and keeper cells' current
  real ev2_delay_ns    = 4.38;    // CLK to the second evaluation
  real offset_mv       = -0.16;   // comparator threshold, VOUT - VREF
  real offset2_diff_mv = 0.07;    // second evaluation's threshold minus the first's
  real offset2_pull_mv = 0.06;    // second evaluation's pull toward the opposite of the first
  real noise_mv        = 0.0;     // comparator input noise, rms (an estimate; 0: as in ngspice)
  real vref            = 0.9;
  localparam real RREF = 50.0;     // VREF's source resistance (ohm)

  string kick_file    = "";      // the kickback table (none: no kickback)
  string iv_file      = "";      // the unit's current against VOUT (none: the linear law)

  // ---- the same in SI units and ps, as the equations below use them ----
  real iu, gu, kq, k16, k8, beta, chf, cmain, rz, tcmp, taux, treg, tph, vos, dvos2, vmem, vnoise;

  // ---- run ----
  real    iload   = 1e-3;
  real    iload2  = -1.0; // load after tload2 (negative: no change)
  integer tload2  = 0;    // cycle of the load change, which starts its edge at its rising edge
  real    tedge   = 20.0; // the load change's edge (ns)
  real    vout0   = -1.0; // VOUT and the bank at the start (negative: VREF)
  integer settle  = 96;   // cycles after reset release before the window
  integer window  = 64;   // measured cycles
  integer nrst    = 3;    // cycles in reset
  integer init    = -1;   // INIT; -1: from the load, as the benches preset it
  integer finit   = -1;   // FINE_INIT; -1: from the load
  integer keep    = 1;
  integer seed    = 1;
  integer trace   = 0;    // 1: a line a cycle
  // +cycle_file=F: a line a window cycle (UP at mid-period, VOUT's extremes over the cycle);
  // +lco_file=F: UP and the keeper's word at each mid-period, for the limit-cycle counter

  localparam real T  = 20000.0;  // clock period (ps)
  localparam real DT = 50.0;     // integration step (ps)
  localparam real BAND = 0.02;      // VOUT's band about VREF for the recovery time (V)

  // ---- controller ----
  logic        clk = 1'b0, rst_n = 1'b0, up = 1'b0, up2 = 1'b0, keep_l, ev2;
  logic [6:0]  init_l;
  logic [4:0]  finit_l;
  logic [63:0] therm;
  logic [4:0]  quarter;
  logic [1:0]  fine;

  ldo_ctrl #(.HOLD(HOLD), .ESC_SLIPS(ESC_SLIPS), .ESC_EVERY(ESC_EVERY), .SLIP_STEP(SLIP_STEP),
             .ESC_OUT(ESC_OUT),
             .EV_PERIOD(EV_PERIOD))
  u_ctrl (.clk(clk), .rst_n(rst_n), .up(up), .up2(up2), .keep(keep_l), .init(init_l),
                   .fine_init(finit_l), .therm(therm), .quarter(quarter), .fine(fine),
                   .ev2(ev2));

  // ---- switched current, in units, as the cells see their gates ----
  real n_reg = 0.0, n_keep = 0.0, n_aux = 0.0;

  always @(therm or quarter or fine) begin
    automatic real nr = $countones(therm);
    automatic real nk = kq * $countones(quarter) + k16 * fine[0] + k8 * fine[1];
    n_reg  <= #(treg) nr;
    n_keep <= #(treg) nk;
  end
  always @(up) n_aux <= #(taux) (up ? beta : 0.0);

  // ---- comparator ----
  real vout, vmain, vpin;  // vpin: the comparator's VREF pin
  integer rnd_state;
  localparam int  KBINS = 80;
  localparam real KBIN  = 250.0;  // kickback bin (ps)
  real    kick[0:1][0:1][0:KBINS-1];  // charge drawn by the VFB pin: [decision][second evaluation][bin]
  real    t_edge = -1.0e9;
  logic   d_edge = 1'b0, e_edge = 1'b0;

  function automatic real gauss();  // Box-Muller, from the run's own seed
    real u1, u2;
    u1 = ($urandom(rnd_state) % 1000000 + 0.5) / 1000000.0;
    rnd_state = rnd_state + 1;
    u2 = ($urandom(rnd_state) % 1000000 + 0.5) / 1000000.0;
    rnd_state = rnd_state + 1;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  always @(posedge clk) begin
    automatic logic d = (vout < vpin + vos + vnoise * gauss());
    t_edge <= $realtime;
    d_edge <= d;
    e_edge <= ev2;
    up <= #(tcmp) d;
    if (trace > 1) $display("edge %.3f mV", (vout - vref) * 1e3);
    if (ev2) begin
      #(tph);
      if (trace > 1) $display("ph   %.3f mV", (vout - vref) * 1e3);
      up2 <= #(tcmp) (vout < vpin + vos + dvos2 + (d ? -vmem : vmem) + vnoise * gauss());
    end
  end

  function automatic real i_kick(real t);
    automatic int bin = $rtoi((t - t_edge) / KBIN);
    if (bin < 0 || bin >= KBINS) return 0.0;
    return kick[d_edge][e_edge][bin] / (KBIN * 1e-12);
  endfunction

  function automatic real absolute(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---- one unit's current at VOUT: the table, linear between its points and along its last
  // ---- segment past VIN (the unit conducting backward); below 0 V the first point holds ----
  real iv_v0 = 0.0, iv_dv = 1.0;
  real iv_i[$];

  function automatic real unit_i(real v);
    automatic int  k;
    automatic real f;
    if (iv_i.size() == 0) return iu + gu * (vref - v);
    f = (v - iv_v0) / iv_dv;
    if (f < 0.0) return iv_i[0];
    k = $rtoi($floor(f));
    if (k > iv_i.size() - 2) k = iv_i.size() - 2;
    return iv_i[k] + (f - k) * (iv_i[k+1] - iv_i[k]);
  endfunction

  // ---- the load: iload, then toward iload2 over tedge from t_change; below VREF/2 it falls in
  // ---- proportion to VOUT, as a real load does, so that a start from 0 V stays above 0 V ----
  real t_change = -1.0;

  function automatic real load_i(real t, real v);
    automatic real i = iload;
    if (t_change >= 0.0 && t >= t_change)
      i = (t >= t_change + tedge * 1e3) ? iload2
                                         : iload + (iload2 - iload) * (t - t_change) / (tedge * 1e3);
    if (v < vref / 2.0) i = (v > 0.0) ? i * v / (vref / 2.0) : 0.0;
    return i;
  endfunction

  // ---- output bank: C_hf dV/dt = I - Iload - Ipin - (V - Vm)/Rz,  C_main dVm/dt = (V - Vm)/Rz;
  // ---- the VREF pin: C_hf dVp/dt = (VREF - Vp)/Rref - Ipin ----
  real i_cells, i_load, i_pin, i_rz;
  logic started = 1'b0;
  initial begin
    vpin = vref;
    wait (started);
    forever begin
      #(DT);
      i_cells = (n_reg + n_keep + n_aux) * unit_i(vout);
      i_load  = load_i($realtime - DT / 2.0, vout);
      i_pin   = i_kick($realtime - DT / 2.0);
      i_rz    = (vout - vmain) / rz;
      vout    = vout + (i_cells - i_load - i_pin - i_rz) * DT * 1e-12 / chf;
      vmain   = vmain + i_rz * DT * 1e-12 / cmain;
      vpin    = vpin + ((vref - vpin) / RREF - i_pin) * DT * 1e-12 / chf;
    end
  end

  // ---- clock, reset, load and the measured figures ----
  integer n, code, wcode;
  real x;
  real vmin, vmax, vsum, cmin, cmax;
  integer nsum;
  logic d_prev;
  integer slips, toggles, steps, k_prev;
  integer last_repeat = 0;  // the last cycle after the release whose decision repeated the one before
  logic   up_prev;
  logic measuring = 1'b0, finished = 1'b0;
  string cycle_file = "", lco_file = "";
  integer cycle_fd = 0, lco_fd = 0;

  // the table as model/params.tcl writes it: a header, then decision, second evaluation, bin, charge
  task automatic read_kick();
    integer fd, count, got;
    real d, e, b, q;
    string header;
    foreach (kick[i, j, k]) kick[i][j][k] = 0.0;
    if (kick_file == "") return;
    fd = $fopen(kick_file, "r");
    if (fd == 0) $fatal(1, "model: cannot read %s", kick_file);
    void'($fgets(header, fd));
    count = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%f %f %f %f\n", d, e, b, q);
      if (got <= 0) break;
      if (got != 4 || d < 0 || d > 1 || e < 0 || e > 1 || b < 0 || b >= KBINS)
        $fatal(1, "model: unparsed line %0d of %s", count + 2, kick_file);
      kick[$rtoi(d)][$rtoi(e)][$rtoi(b)] = q;
      count++;
    end
    $fclose(fd);
    if (count != 4 * KBINS) $fatal(1, "model: %s holds %0d bins, not %0d", kick_file, count, 4 * KBINS);
  endtask

  // the table as model/params.tcl writes it: a header, then VOUT (V) and the current (uA), evenly
  // spaced
  task automatic read_iv();
    integer fd, got;
    real v, i;
    string header;
    if (iv_file == "") return;
    fd = $fopen(iv_file, "r");
    if (fd == 0) $fatal(1, "model: cannot read %s", iv_file);
    void'($fgets(header, fd));
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%f %f\n", v, i);
      if (got <= 0) break;
      if (got != 2) $fatal(1, "model: unparsed line %0d of %s", iv_i.size() + 2, iv_file);
      if (iv_i.size() == 0) iv_v0 = v;
      else if (iv_i.size() == 1) iv_dv = v - iv_v0;
      else if (absolute(v - iv_v0 - iv_i.size() * iv_dv) > 1e-3 * iv_dv)
        $fatal(1, "model: %s is not evenly spaced at line %0d", iv_file, iv_i.size() + 2);
      iv_i.push_back(i * 1e-6);
    end
    $fclose(fd);
    if (iv_i.size() < 2 || iv_dv <= 0.0) $fatal(1, "model: %s holds no sweep", iv_file);
  endtask

  function automatic integer word();
    return 4 * $countones(quarter) + 2 * fine[1] + fine[0];
  endfunction

  // VOUT's extremes over the window and over each cycle, edge to edge; after a load change its
  // extremes and the last time it lay outside VREF +/- BAND
  real vpeak = -10.0, vdip = 10.0, t_out = -1.0;
  always #(DT) begin
    if (vout < cmin) cmin = vout;
    if (vout > cmax) cmax = vout;
    if (t_change >= 0.0 && !finished) begin
      if (vout > vpeak) vpeak = vout;
      if (vout < vdip) vdip = vout;
      if (absolute(vout - vref) > BAND) t_out = $realtime;
    end
    if (measuring) begin
      if (vout < vmin) vmin = vout;
      if (vout > vmax) vmax = vout;
      vsum += vout;
      nsum++;
    end
  end

  initial begin
    void'($value$plusargs("iu_ua=%f", iu_ua));
    void'($value$plusargs("gout_ua_per_v=%f", gout_ua_per_v));
    void'($value$plusargs("ifrac_ratio=%f", ifrac_ratio));
    void'($value$plusargs("ifine_ratio=%f", ifine_ratio));
    void'($value$plusargs("beta_dyn=%f", beta_dyn));
    void'($value$plusargs("chf_pf=%f", chf_pf));
    void'($value$plusargs("cmain_pf=%f", cmain_pf));
    void'($value$plusargs("rz_ohm=%f", rz_ohm));
    void'($value$plusargs("cmp_delay_ns=%f", cmp_delay_ns));
    void'($value$plusargs("aux_delay_ns=%f", aux_delay_ns));
    void'($value$plusargs("reg_delay_ns=%f", reg_delay_ns));
    void'($value$plusargs("ev2_delay_ns=%f", ev2_delay_ns));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("offset2_diff_mv=%f", offset2_diff_mv));
    void'($value$plusargs("offset2_pull_mv=%f", offset2_pull_mv));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("finit=%d", finit));
    void'($value$plusargs("iload=%f", iload));
    void'($value$plusargs("iload2=%f", iload2));
    void'($value$plusargs("tload2=%d", tload2));
    void'($value$plusargs("tedge=%f", tedge));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("init=%d", init));
    void'($value$plusargs("keep=%d", keep));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("cycle_file=%s", cycle_file));
    void'($value$plusargs("lco_file=%s", lco_file));
    void'($value$plusargs("kick_file=%s", kick_file));
    void'($value$plusargs("iv_file=%s", iv_file));
    void'($value$plusargs("vout0=%f", vout0));
    read_kick();
    iu     = iu_ua * 1e-6;
    gu     = gout_ua_per_v * 1e-6;
    kq     = ifrac_ratio;
    k16    = ifine_ratio;
    k8     = 2.0 * ifine_ratio;  // the 1/8 cell is two sixteenth cells
    beta   = beta_dyn;
    chf    = chf_pf * 1e-12;
    cmain  = cmain_pf * 1e-12;
    rz     = rz_ohm;
    tcmp   = cmp_delay_ns * 1e3;
    taux   = aux_delay_ns * 1e3;
    treg   = reg_delay_ns * 1e3;
    tph    = ev2_delay_ns * 1e3;
    vos    = offset_mv * 1e-3;
    dvos2  = offset2_diff_mv * 1e-3;
    vmem   = offset2_pull_mv * 1e-3;
    vnoise = noise_mv * 1e-3;
    rnd_state = seed;
    read_iv();
    if (iv_i.size() != 0 && absolute(unit_i(vref) / iu - 1.0) > 0.01)
      $fatal(1, "model: %s gives %g A at VREF against iu %g A", iv_file, unit_i(vref), iu);
    // preset: units k and word w (sixteenths) with (k + 0.5 + beta/2 + w/16) Iu = Iload, w mid-range
    x = iload / iu - 0.5 - beta / 2.0;
    code = (init >= 0) ? init : $rtoi($floor(x - 0.72 + 0.5));
    if (code < 0) code = 0;
    if (code > 64) code = 64;
    wcode = (finit >= 0) ? finit : $rtoi($floor((x - code) * 16.0 + 0.5));
    if (wcode < 0) wcode = 0;
    if (wcode > 23) wcode = 23;
    init_l = 7'(code);
    finit_l = 5'(wcode);
    keep_l = keep[0];
    vout  = (vout0 >= 0.0) ? vout0 : vref;
    vmain = vout;
    started = 1'b1;
    $display("model: iu=%g gu=%g chf=%g cmain=%g rz=%g beta=%g iload=%g init=%0d fine_init=%0d keep=%0d seed=%0d cells=%s",
             iu, gu, chf, cmain, rz, beta, iload, code, wcode, keep, seed,
             (iv_i.size() != 0) ? iv_file : "linear");
    if (cycle_file != "") begin
      cycle_fd = $fopen(cycle_file, "w");
      if (cycle_fd == 0) $fatal(1, "model: cannot write %s", cycle_file);
      $fdisplay(cycle_fd, "cycle up vmin vmax");
    end
    // the counter's trace: one row at each mid-period from the cycle before the window to the
    // cycle after it; the model's bias rail is ideal, so its VBP column is constant
    if (lco_file != "") begin
      lco_fd = $fopen(lco_file, "w");
      if (lco_fd == 0) $fatal(1, "model: cannot write %s", lco_file);
      $fdisplay(lco_fd, "time up vbp word");
    end

    slips = 0; toggles = 0; steps = 0; vmin = 10.0; vmax = -10.0; vsum = 0.0; nsum = 0;
    for (n = -nrst; n < settle + window + (lco_fd != 0 ? 1 : 0); n++) begin
      if (n == 0) rst_n = 1'b1;
      if (iload2 >= 0.0 && n == tload2) t_change = $realtime;
      measuring = (n >= settle && n < settle + window);
      if (n == settle) $display("t0 = %.6e", $realtime * 1e-12);
      cmin = 10.0;
      cmax = -10.0;
      clk = 1'b1;
      #(T / 2);
      // mid-period: the decision of this cycle, as the counter samples it
      if (n >= 1 && n < settle + window && up == up_prev) last_repeat = n;
      up_prev = up;
      if (n >= settle && n < settle + window) begin
        if (n > settle) begin
          if (up == d_prev) slips++;
          else toggles++;
          if (word() != k_prev) steps++;
        end
        d_prev = up;
        k_prev = word();
      end
      if (lco_fd != 0 && n >= settle - 1)
        $fdisplay(lco_fd, "%.6e %0d 0 %0d", $realtime * 1e-12, up, word());
      clk = 1'b0;
      #(T / 2);
      if (n == settle + window - 1) finished = 1'b1;
      if (cycle_fd != 0 && measuring)
        $fdisplay(cycle_fd, "%0d %0d %.7f %.7f", n - settle, d_prev, cmin, cmax);
      if (trace != 0 && n >= 0)
        $display("cyc %0d up %0d up2 %0d ev %0d n %0d word %0d vout %.6f", n, up, up2, ev2,
                 $countones(therm), word(), vout);
    end
    if (cycle_fd != 0) $fclose(cycle_fd);
    if (lco_fd != 0) $fclose(lco_fd);
    $display("slips = %0d", slips);
    $display("toggles = %0d", toggles);
    $display("lco_mode_toggle = %.4f", (toggles > 0) ? (window - 1.0) / toggles : window - 1.0);
    $display("keeper_steps = %0d", steps);
    $display("keeper_word = %0d", k_prev);
    $display("ripple_mv = %.3f", (vmax - vmin) * 1e3);
    $display("vout_err_mv = %.3f", (vsum / nsum - vref) * 1e3);
    $display("last_repeat = %0d", last_repeat);
    if (t_change >= 0.0) begin
      $display("peak_mv = %.2f", (vpeak - vref) * 1e3);
      $display("dip_mv = %.2f", (vdip - vref) * 1e3);
      $display("recover_ns = %.1f", (t_out < t_change) ? 0.0 : (t_out - t_change) * 1e-3);
    end
    $finish;
  end

endmodule
