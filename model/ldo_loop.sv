// ldo_loop: real-number model of the cicldoripple loop around the controller's own RTL.
//
// The output bank is C_hf on VOUT and R_z in series with C_main, integrated in fixed steps of
// dt. Each switched cell (array unit, feed-forward branch, keeper cell) carries its share of the
// unit current Iu(VOUT) = Iu + gu*(VREF - VOUT), with gu the measured dI/dVOUT of one unit. The
// comparator decides on each rising clock edge and drives the branch tcmp + taux later; the
// register and the keeper's cells follow the controller's outputs treg after the edge. On the
// cycles that the controller enables, the same comparator decides a second time tph after the
// edge, with its threshold moved by dvos2.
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

  // ---- corner parameters (plusargs; defaults: the typical corner) ----
  real iu     = 53.7e-6;  // unit current at VOUT = VREF (A)
  real gu     = 35.9e-6;  // dI/dVOUT of one unit (A/V)
  real chf    = 40.5e-12; // C_hf (F)
  real cmain  = 360.45e-12;
  real rz     = 130.0;    // R_z (ohm)
  real beta   = 1.93;     // feed-forward branch over one unit, while switching
  real kq     = 0.25;     // quarter cell over one unit
  real k16    = 0.0625;   // fine cells over one unit
  real k8     = 0.125;
  real tph    = 5000.0;   // CLK to the second evaluation (ps)
  real dvos2  = 0.0;      // second evaluation's threshold minus the first's (V)
  real vmem   = 0.0;      // second evaluation's pull toward the opposite of the first (V)
  real tcmp   = 540.0;    // CLK to UP (ps)
  real taux   = 300.0;    // UP to branch current (ps)
  real treg   = 550.0;    // CLK to register and keeper cell current (ps)
  real vos    = 0.0;      // comparator offset, referred to VOUT (V)
  real vnoise = 0.0;      // comparator input noise, rms (V)
  real vref   = 0.9;

  // ---- run ----
  real    iload   = 1e-3;
  real    iload2  = -1.0; // load after tload2 (negative: no change)
  integer tload2  = 0;    // cycle of the load change
  integer settle  = 96;   // cycles after reset release before the window
  integer window  = 64;   // measured cycles
  integer nrst    = 3;    // cycles in reset
  integer init    = -1;   // INIT; -1: from the load, as the benches preset it
  integer finit   = -1;   // FINE_INIT; -1: from the load
  integer keep    = 1;
  integer seed    = 1;
  integer trace   = 0;    // 1: a line a cycle

  localparam real T  = 20000.0;  // clock period (ps)
  localparam real DT = 50.0;     // integration step (ps)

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
  real vout, vmain;
  integer rnd_state;

  function automatic real gauss();  // Box-Muller, from the run's own seed
    real u1, u2;
    u1 = ($urandom(rnd_state) % 1000000 + 0.5) / 1000000.0;
    rnd_state = rnd_state + 1;
    u2 = ($urandom(rnd_state) % 1000000 + 0.5) / 1000000.0;
    rnd_state = rnd_state + 1;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  always @(posedge clk) begin
    automatic logic d = (vout < vref + vos + vnoise * gauss());
    up <= #(tcmp) d;
    if (trace > 1) $display("edge %.3f mV", (vout - vref) * 1e3);
    if (ev2) begin
      #(tph);
      if (trace > 1) $display("ph   %.3f mV", (vout - vref) * 1e3);
      up2 <= #(tcmp) (vout < vref + vos + dvos2 + (d ? -vmem : vmem) + vnoise * gauss());
    end
  end

  // ---- output bank: C_hf dV/dt = I - Iload - (V - Vm)/Rz,  C_main dVm/dt = (V - Vm)/Rz ----
  real i_cells, i_load, i_rz;
  initial begin
    vout  = vref;
    vmain = vref;
    forever begin
      #(DT);
      i_cells = (n_reg + n_keep + n_aux) * (iu + gu * (vref - vout));
      i_rz    = (vout - vmain) / rz;
      vout    = vout + (i_cells - i_load - i_rz) * DT * 1e-12 / chf;
      vmain   = vmain + i_rz * DT * 1e-12 / cmain;
    end
  end

  // ---- clock, reset, load and the measured figures ----
  integer n, code, wcode;
  real x;
  real vmin, vmax, vsum;
  integer nsum;
  logic d_prev;
  integer slips, toggles, steps, k_prev;
  logic measuring = 1'b0;

  function automatic integer word();
    return 4 * $countones(quarter) + 2 * fine[1] + fine[0];
  endfunction

  always #(DT) if (measuring) begin
    if (vout < vmin) vmin = vout;
    if (vout > vmax) vmax = vout;
    vsum += vout;
    nsum++;
  end

  initial begin
    void'($value$plusargs("iu=%f", iu));
    void'($value$plusargs("gu=%f", gu));
    void'($value$plusargs("chf=%f", chf));
    void'($value$plusargs("cmain=%f", cmain));
    void'($value$plusargs("rz=%f", rz));
    void'($value$plusargs("beta=%f", beta));
    void'($value$plusargs("kq=%f", kq));
    void'($value$plusargs("k16=%f", k16));
    void'($value$plusargs("k8=%f", k8));
    void'($value$plusargs("tph=%f", tph));
    void'($value$plusargs("dvos2=%f", dvos2));
    void'($value$plusargs("vmem=%f", vmem));
    void'($value$plusargs("finit=%d", finit));
    void'($value$plusargs("tcmp=%f", tcmp));
    void'($value$plusargs("taux=%f", taux));
    void'($value$plusargs("treg=%f", treg));
    void'($value$plusargs("vos=%f", vos));
    void'($value$plusargs("vnoise=%f", vnoise));
    void'($value$plusargs("iload=%f", iload));
    void'($value$plusargs("iload2=%f", iload2));
    void'($value$plusargs("tload2=%d", tload2));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("init=%d", init));
    void'($value$plusargs("keep=%d", keep));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("trace=%d", trace));
    rnd_state = seed;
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
    i_load = iload;
    $display("model: iu=%g gu=%g chf=%g cmain=%g rz=%g beta=%g iload=%g init=%0d fine_init=%0d keep=%0d seed=%0d",
             iu, gu, chf, cmain, rz, beta, iload, code, wcode, keep, seed);

    slips = 0; toggles = 0; steps = 0; vmin = 10.0; vmax = -10.0; vsum = 0.0; nsum = 0;
    for (n = -nrst; n < settle + window; n++) begin
      if (n == 0) rst_n = 1'b1;
      if (iload2 >= 0.0 && n == tload2) i_load = iload2;
      clk = 1'b1;
      #(T / 2);
      // mid-period: the decision of this cycle, as the counter samples it
      if (n >= settle) begin
        if (n > settle) begin
          if (up == d_prev) slips++;
          else toggles++;
          if (word() != k_prev) steps++;
        end
        d_prev = up;
        k_prev = word();
      end
      clk = 1'b0;
      measuring = (n >= settle);
      #(T / 2);
      if (trace != 0 && n >= 0)
        $display("cyc %0d up %0d up2 %0d ev %0d n %0d word %0d vout %.6f", n, up, up2, ev2,
                 $countones(therm), word(), vout);
    end
    $display("slips = %0d", slips);
    $display("toggles = %0d", toggles);
    $display("lco_mode_toggle = %.4f", (toggles > 0) ? (window - 1.0) / toggles : window - 1.0);
    $display("keeper_steps = %0d", steps);
    $display("keeper_word = %0d", word());
    $display("ripple_mv = %.3f", (vmax - vmin) * 1e3);
    $display("vout_err_mv = %.3f", (vsum / nsum - vref) * 1e3);
    $finish;
  end

endmodule
