Design review
=============

The design review of the plan found the cases below. Each row gives the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. Severity:
**high** breaks a binding row, **medium** breaks a budget or a measurement, **low** costs margin.
Status: **in place** means the test runs in CI, **recorded** means it was run once outside CI
and its figures are in the design notes, **open** means it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R1
     - UP races the routed register at ff_cold (3-unit steps)
     - high
     - UP captured on CLK falling, shifted on the next CLK rising
     - logic bench runs an early and a late UP copy (``r1_early_late_diff = 0``), in place;
       ``flow_hold`` with ``up`` constrained to the comparator's delay (0.5 to 2.5 ns from CLK),
       in place; every regulator bench carries the routed clock latency of its corner on the
       clock bridge (R25), in place
   * - R2
     - register and branch switch 0.7 ns apart; the glitch lifts ripple
     - medium
     - C_hf of 40 pF straight on VOUT
     - ``reg`` ripple at every corner, in place; the 20 ps time-step comparison at ff_cold
       1 mA (same 217 decisions, cycle ripple within 0.15 mV), recorded; ``model_agree`` at
       every corner, the model carrying the branch's and the register's own delays, in place
   * - R3
     - Iu too high for strict mode 1 at 0.1 mA; a median hides slips
     - high
     - Iu window 45-64 uA; ``lco_mode`` counts every slip
     - counter case ``mix_2_3`` reads 89/79, in place
   * - R4
     - ``reg`` measures before the loop settles
     - high
     - preset from the run's own operating point (units and keeper word), 150 cycles of settle;
       the counter prints the keeper's steps instead of refusing the window
     - ``reg`` prints ``keeper_steps`` at every load and corner, in place
   * - R5
     - output conductance misjudged at ss_hot
     - medium
     - ``unit`` prints dI/dVOUT; the loop model uses it
     - ``unit`` at three corners feeds ``model/keeper_study.tcl``, recorded; ``model_agree``
       measures dI/dVOUT at its corner and agrees at ss_hot, in place
   * - R6
     - branch gate charge kicks VBP, dynamic beta falls
     - medium
     - 27 pF on VBP and the branch's own RC rail
     - ``ffwd_beta`` prints ``beta_dyn`` 1.93-1.94, in place; dynamic beta inside ``reg``, open
   * - R7
     - controller power seven times its budget
     - medium
     - clock gating in 8-bit groups
     - ``flow`` prints the routed controller's power from a mode-1 gate-level run (330 uW with
       the keeper's slow state gated too, beside ``ignd_ua`` in the README and the datasheet), in
       place; over the 50 uW plan, open (``ctrl_power``)
   * - R8
     - a 4 uA comparator cannot reach the offset
     - high
     - larger devices, comparator budget 20 uA a decision
     - ``cmp_offset`` prints ``cmp_iq_ua`` with the second evaluations; ``reg`` prints
       ``ignd_ua``, in place
   * - R9
     - kickback through unequal impedances becomes offset
     - medium
     - C_ref equal to C_hf
     - ``cmp_offset`` with the macro's own source impedances, in place; stiff sources beside it
       (the whole -0.26 mV nominal offset is the pins' impedances), recorded
   * - R10
     - the start-up band is eaten in steady state
     - medium
     - steady peak budget 15 mV
     - ``startup`` prints ``dev_last2us_mv`` and refuses a run outside the band, in place
   * - R11
     - VBP settling from rest is unbudgeted
     - medium
     - ``startup`` from rest; VBP drift checked
     - ``startup`` from rest, ``tools/lco.tcl`` refuses a VBP drift over 1 mV, in place
   * - R12
     - no room to settle inside the CI budget
     - high
     - simulator options (KLU, default tolerances) with the same decisions; ``mean`` bench for the
       mismatch runs
     - CI prints cores and wall time; bench times in the design notes, recorded
   * - R13
     - the lead is too low at ff_cold (z = 1.2)
     - high
     - R_z 130 ohm, z = 1.9 at ff_cold
     - ``lco_mode`` at the four loads at every corner, in place
   * - R14
     - the keeper's word cannot cover its range
     - high
     - five quarter cells, a 1/8 and a 1/16 cell: 0 to 1.44 Iu in sixteenths; above its top the
       word carries four quarters into the register, and below 0 it borrows them back (C6)
     - logic bench cases ``word_floor``, ``word_carry``, ``word_borrow``; ``reg`` prints the
       cells' ratios, in place; ``reg`` at ff_wcs, 2 mA, outside CI, recorded
   * - R15
     - the toggle term of ``lco_mode`` was off by two
     - high
     - (N - 1)/toggles
     - counter cases ``slip_first_*`` and ``slip_last_*`` read 63/62, in place
   * - R16
     - ripple and its agreement row depend on slips
     - medium
     - the agreement over slip-free stretches
     - ``model_agree`` prints both ripples and both slip counts at every corner; tests of the
       stretch measure (``tests/agree.test``), in place
   * - R17
     - warnings alone leave some slipping states
     - high
     - slip steps and an escape that scans the word
     - ``model/keeper_study.tcl`` from a word of 0 and after load changes, recorded;
       ``reg`` from FINE_INIT = 0 at ff_cold, 0.1 and 2 mA (no slip in the window), recorded
   * - R18
     - a pulse on the shared clock would shift the register
     - high
     - the comparator's own clock (CKC) and select (SEL); the controller keeps CLK
     - logic bench case ``up2_pulses``, in place
   * - R19
     - no CI room for the extra evaluations
     - high
     - see R12; ``mean`` may run without second evaluations if the model allows
     - seconds a cycle in the design notes, recorded
   * - R20
     - the band formulas do not hold at every corner
     - medium
     - tph chosen on the model at every corner; tph from an RC that follows R_z C
     - ``model/keeper_study.tcl`` phase table, recorded; ``cmp_noise`` (an estimate from the
       pair's gm, not ``.noise``) and the model held at that noise, recorded, thin at ff_cold;
       the datasheet states it beside the array's ``.noise`` estimate (``array_noise``)
   * - R21
     - the two analog configurations listed their bench's loads as cells, which held each row
       open behind a ``tool:`` reason that was not true
     - medium
     - each analog configuration lists its drawn cell alone, and the deck ``.include``\ s its
       loads' schematics
     - ``signoff run`` on ``ldo_ffwd`` (``beta`` 2.0 on ``layout`` at the three corners,
       SIGNOFF PASS) and on ``ldo_cmp``, in place
   * - R22
     - mode 1 not regained after some load changes and from an empty word: in the model a
       ``1100`` state in phase with the second evaluations held the escape for good (ss_hot
       after a drop from 2 to 0.1 mA)
     - high
     - in the escape a warning counts only when the two decisions before it differ; a slip two
       cycles after a repeat does not step the word
     - project row ``acquisition`` (``model_acq``: 32 cases a corner from INIT = FINE_INIT = 0 and
       after four load changes, four noise seeds, none slipping in the last 64 of 400 cycles) at
       every corner, and logic bench case ``escape_1100_warned``, in place; the drop at ss_hot
       (mode 1 from 89 cycles after the edge) and a start from INIT = FINE_INIT = 0 at ss_hot,
       0.1 mA (from cycle 35) on transistors, no slip in the last 64 of 400, recorded; the keeper's
       holding at ff_cold and light load under noise (a slip in about 300 cycles), open
       (``noise_estimate``)
   * - R23
     - VOUT's peak was never measured: a 2 to 0.1 mA release leaves the register shedding one
       unit a cycle while the excess charges the bank
     - medium
     - ``startup`` prints ``peak_mv``; a ``release`` bench prints ``peak_mv`` and ``recover_us``;
       three stretch rows (100 mV, 100 mV, 1 us); the mend, a coarse step, is beyond the
       specification
     - ``startup_peak``, ``release_peak`` and ``release_recover`` at every corner, in place; the
       release misses both goals (VOUT stops just below VIN, design notes), open
   * - R24
     - the register and the keeper's word load their reset values only on a clock edge, so with
       VIN up before CLK up to 64 units can start on
     - high
     - RST_N clears the register and the word asynchronously; INIT and FINE_INIT load on the two
       rising edges after the release
     - ``logic_reset`` holds the clock still (low, unknown, stopped high) through two resets and
       fails on an unknown output or a unit or keeper cell on in reset (0 of 44 samples on; the
       controller before the change read 71 unknown outputs), in place; ``ctrl_smoke`` reads 0
       units at 40 ns in reset, recorded
   * - R25
     - the bridges switched 100 ps after the clock at every corner
     - medium
     - the bridges carry each corner's ``dfrbp_1`` clock-to-output delay at 23 fF (170, 250,
       390 ps) and the routed clock latency to the latest flop (370, 590, 920 ps at the fast,
       typical and slow Liberty, ``flow`` on d857145), keyed on the run's VIN; the whole
       quiescent current is stated beside ``ignd_ua``
     - ``ctrl_smoke`` reads 590, 890 and 1360 ps from CLK to a unit's enable at ff_cold, tt and
       ss_hot, recorded; ``reg`` and ``step`` at every corner, in place
   * - R26
     - RST_N left the feed-forward branch on: a latch that powers up with UP = 1 holds two units
       on with no clock
     - high
     - each branch's driver is a NAND of UP and RST_N, with UP's gate load unchanged
     - ``reset_branch`` (project row ``branch_in_reset``, at most 1 uA) at every corner with no
       load and 0.1 mA, in place; ``startup`` prints VOUT at the release, in place
   * - R27
     - the integrator stops where a latch flips: a Newton attempt whose step spans a
       regeneration diverges, since PSP through OSDI limits no voltage between iterations
     - high
     - a bench element (``benches/latch_step.va``) bounds the step to 50 ps while a latch of the
       comparator decides or an edge that triggers one is in flight; a regulator bench whose
       transient ends early says so and gives no figure
     - the stopping ``reg`` run (ss_hot, 2 mA, both cells extracted) and all twelve ``reg`` runs
       at ngspice's truncation tolerance with the bound ran through, recorded; CI prints its
       count of stopped regulator runs (``tools/ci_cost.tcl``), in place
   * - R28
     - shorter settles cannot bring CI to 200 core-minutes
     - medium
     - a cheaper simulated cycle: with the step bound of R27, XSPICE's truncation tolerance back
       at ngspice's 7 (about half the time points, the same figures within their noise)
     - ``.ci/run`` prints its cores, wall time and the core-minutes of each bench
       (``tools/ci_cost.tcl``), in place; the CI run of 4fcfde2 took 208.2 core-minutes against
       343.4 before, so the budget of 200 is still missed, open (``ci_time``)
   * - R29
     - the model's cells carried Iu + g (VREF - VOUT) at any VOUT, so its release climbed past VIN
     - medium
     - each cell's current against VOUT from the unit deck's sweep of the drain up to VIN at the
       run's corner, read by the model beside its other parameters
     - the model's 2 to 0.1 mA release at ff_cold against transistors (+406.3 against +407.4 mV,
       back within 20 mV after 1.943 against 1.952 us), recorded; ``model_agree`` and
       ``model_lco`` with the table at every corner, in place
   * - R30
     - the controller cannot meet its 50 uW: 44 flops clocked every cycle
     - medium
     - the keeper's slow state (word, hold-off, slip and escape counters, carry) and the reset
       synchroniser behind their own clock gates; UP kept to the register group at the edge and
       to the keeper's acting cycles; the slip test on repeat flags captured on CLK falling; a
       clock tree of the smallest buffers
     - ``flow`` prints the flops clocked a cycle (19, from 44) and the power (138 uW in the CI
       run of 6cc2da5, from 405) from a mode-1 activity run, in place; over the plan, open
       (``ctrl_power``)
   * - C1
     - keeper locked high after a drop from 2 mA to 0.1 mA
     - high
     - the word is directional (warnings and slips step it both ways)
     - logic bench case ``load_drop`` (word 20 to 5 in 34 cycles), in place; the model's drop,
       recorded; ``reg`` at ff_cold from 2 to 0.1 mA (mode 1 back after 101 cycles, no slip in
       the last 64; VOUT peaks 407 mV high for 2 us), recorded
   * - C2
     - the quarter keeper cannot reach strict mode 1
     - high
     - the position-warning keeper, chosen on the model first
     - ``model/keeper_study.tcl``, recorded; ``lco_mode`` rows, in place
   * - C3
     - ``lco_mode`` ignored slips at the window's ends
     - high
     - the larger of the two terms
     - counter cases ``hold_last_24`` and ``end_0101100``, in place
   * - C4
     - the agreement row passed a model that understates ripple
     - medium
     - ``ripple_diff_mv`` is an absolute value
     - ``tests/agree.test`` cases with the model above and below the transistors by 3 mV, in
       place
   * - C5
     - the start-up row passed when VOUT left the band for good
     - high
     - ``startup`` refuses a run outside the band in its last 2 us, 10 us after release
     - ``startup``, in place
   * - C6
     - below each unit step the register stays one unit high, the word at 0
     - high
     - a borrow: a word asked below 0 takes a unit from the register
     - ``unit_edge`` at tt, in place; ``model_acq``'s edge cases, open (``unit_edge_model``)
