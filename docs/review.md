# Review table

The findings of the design review of the plan (held before any circuit existed), each with the
test or run that it is owed and where that stands. Status words: **in place** (the test or run
exists and runs in CI), **partly** (some of it exists; the rest is named), **open** (not built yet;
listed in `signoff/pending`).

| id | finding | test or run owed | status |
|---|---|---|---|
| R1 | UP races the routed register | logic bench case with UP moving 0 ns and 9 ns after CLK rise giving the same register; `flow_hold` with `up` constrained; `reg` at ff_cold with the routed clock latency on the clock bridge | partly: the logic bench (`logic`, `make logic-test`) runs two copies of the controller with UP moving 0 ns and 9 ns after the rising edge and prints `r1_early_late_diff` (0 in the run of `make logic-test`); the controller captures UP on the falling edge. The flow and the `reg` run with routed latency are open (the flow is not built; `spice/ldo_ctrl.spice` has the `tclk` parameter for it) |
| R2 | register and aux switch about 0.7 ns apart | `reg` ripple at ff_cold 1 mA with the time step capped at 20 ps; `model_agree` at all corners | partly: `reg` caps the time step at 20 ps at 1 mA at every corner (50 ps at the other loads); `model_agree` is open (no model yet) |
| R3 | unit current too high for strict mode 1 at 0.1 mA | `lco.py` case with a 3:1 mix of 2- and 3-cycle intervals reads above 1; `reg` at ff_cold 0.1 mA prints slips | in place: case `mix_2_3` in the counter's tests reads 1.125; `reg` prints `lco_slips` at every load and corner |
| R4 | `reg` measures before the loop settles | `reg` at ss_hot 2 mA and ff_cold 0.1 mA, and their mismatch samples, print zero keeper steps in the window; `step` prints frac before and after | partly: `reg` takes INIT from the sample's own unit current (operating point, alterparam, reset), settles 96 cycles, and `tools/lco.py` refuses a window in which the keeper stepped; `step` prints `frac_before` and `frac_after`. In the first whole signoff run, 4 of the 60 mismatch samples of `vout_mean` had a keeper step inside the window and gave no figure: a listed miss in `signoff/pending` |
| R5 | output conductance misjudged at ss_hot | the unit bench reports dI/dVOUT at every corner; `lco_mode` at ss_hot 2 mA; `model_agree` at ss_hot | partly: bench `unit` prints `gout_ua_per_v` (run with `signoff sim`; CI does not run it, as no row uses it yet); `lco_mode` at ss_hot 2 mA runs in CI; `model_agree` is open |
| R6 | aux gate charge kicks VBP | `reg` prints a dynamic beta held within 1.9-2.1 at ss_hot and ff_cold, 2 mA | partly: VBP decap 20 pF or more in `ldo_bias`; `ldo_ffwd` drives the aux gates from its own RC-decoupled rail; `ffwd_beta` prints `beta_dyn` of the branch switching at 50 MHz (1.93-1.94 at the three corners, below the 1.9-2.1 window's centre but inside it); the dynamic beta inside `reg` is open |
| R7 | controller power 7x its budget | flow power at 50 MHz from a mode-1 activity run, beside `ignd_ua` | open: the controller has per-group load enables; the clock-gating cells and the flow's power come with the flow |
| R8 | a 4 uA comparator cannot reach the offset | `cmp_offset` sigma with the comparator's current printed; `reg` `ignd_ua` at tt | in place: `cmp_offset` prints `offset_mv` (sigma over 30 samples) and `cmp_iq_ua`; `reg` prints `ignd_ua` |
| R9 | kickback becomes offset | `cmp_offset` mean with stiff against in-macro sources; `reg` `vout_err_mv` at tt and ss_hot | partly: `cmp_offset` drives both inputs through the macro's own source impedances and C_ref equals C_hf; the run with stiff sources beside it is open; `reg` prints `vout_err_mv` at every corner |
| R10 | the start-up band is eaten in steady state | `startup` at ff_cold | in place: `startup` runs at every corner and prints `dev_last2us_mv` |
| R11 | VBP settling from rest is unbudgeted | `startup.settle_us` from rest at ss_hot; VBP drift beside each `reg` result | in place: `startup` starts from rest (no operating point) and prints `vbp_1us_v`; `tools/lco.py` prints `vbp_drift_mv` and refuses a drift above 1 mV |
