# cicldoripple

cicldoripple is a digital LDO hard macro in IHP SG13G2 (`sg13_lv` devices) for the always-on
domain of a wearable sensor hub: VIN 1.08-1.32 V to VOUT = VREF = 0.9 V, 0.1-2 mA of load, clocked
at 50 MHz. A StrongARM comparator decides once a clock whether VOUT is below VREF; a 64-bit
thermometer shift register (SystemVerilog) integrates the decisions and turns on up to 64
replica-biased PMOS units of about 55 uA. Its main figure is the limit cycle: a feed-forward
auxiliary branch of twice the unit strength (beta = 2), driven straight by the comparator, with a
lead zero in the 400 pF output bank, holds the cycle to mode 1 (one comparator toggle each clock)
where a plain shift-register LDO drifts into mode 3 to 5 at light load. A mode-1 keeper (three
quarter units, `frac`) nudges the cycle's mean onto the load between LSB steps.

```
 VREF ─50Ω─┬─[C_ref 40p]                     CLK ─50Ω─[ldo_clkbuf]─ck
           │                                               │
           ├────────────▶[ldo_bias]─VBP (gate-on rail of every unit driver, 27 pF decap)
           ▼                                               ▼
       [ldo_cmp] ◀── VOUT sense         RST_N, INIT[6:0], KEEP ─▶[ldo_ctrl] (SV, d_cosim)
          │ UP ─────────────────▶ [ldo_ffwd] 2 units (β = 2) ──────────┐
          └──▶ ldo_ctrl: therm[63:0] ─▶ 64 × [ldo_unit] ───────────────┤
                         frac[2:0] ──▶  3 × [ldo_frac] (¼ unit) ────────┤
                                                                       ▼
                                  VOUT ─┬─ C_hf 40 pF ─ VSS
                                        └─ R_z 85 Ω ─ C_main 360 pF ─ VSS      [ldo_cap]
```

## Results

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine (the EDA tools named below come with it):

    make typ     # the whole regulator at the typical corner: VIN 1.2 V, VREF 0.9 V through
                 # 50 ohm, 50 MHz clock through 50 ohm with 100 ps edges, load step 1.0 -> 1.2 mA
    make test    # what CI (.ci/run) calls: builds the controller, runs the project's own tests
                 # and the whole sign-off

`make corners` and `make mismatch` repeat the `make typ` run at the slow and fast corners and
with fixed-seed mismatch. Each run leaves its deck, log and figures under `build/signoff/`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). The locked
limits of the specification are `signoff/cicldoripple.limits.toml` (a copy of the lock, never
edited); `signoff/cicldoripple.toml` adds the cells and benches. `make test` ends with
`signoff run signoff/cicldoripple.toml`, and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that all that failed is in `signoff/pending`, the one list of what is not met
or not built yet, which CI prints. While designing, one bench at one corner:

    signoff sim signoff/cicldoripple.toml reg --corner tt --at iload=1m --samples 0

## Layout of the tree

| path | what |
|---|---|
| `spice/` | one leaf block a file (`ldo_cmp`, `ldo_clkbuf`, `ldo_unit`, `ldo_frac`, `ldo_ffwd`, `ldo_bias`, `ldo_cap`), the top level `cicldoripple.spice` and the controller's d_cosim wrapper `ldo_ctrl.spice` |
| `rtl/` | the controller `ldo_ctrl.sv`, its d_cosim packing `ldo_ctrl_cosim.sv`, its reference model |
| `benches/` | plain ngspice decks, one a bench (names fixed by the specification) |
| `tools/lco.py` | the limit-cycle mode counter (product code), the `reg` bench's post script |
| `tests/` | tests of the counter and the controller; `tests/cases/` the project's own inputs |
| `docs/` | `design-notes.md` (each design failure: what, cause, fix), `review.md` (the design review's findings and their tests) |

Tools used: ngspice with `d_cosim` and Verilator (`vlnggen`), Icarus Verilog, Yosys, Python 3,
`signoff`. Still to come (listed in `signoff/pending`): the drawn comparator and feed-forward
branch (Magic, netgen), the real-number model and its LCO map, the controller's OpenROAD flow.
