# Riotherm

Riotherm is a thermal-shutdown sensor IP for a PMIC on SKY130. Two pnp_05v5
base-emitter drops, fed from a cascoded beta multiplier, set the starving
current of a three-stage current-starved ring oscillator. The ring runs from
its own 1.8 V rail, made by a folded-cascode regulator from the 2.7 V to 3.6 V
supply. Conversion logic on the 1.8 V logic rail counts ring edges over 32 or
256 cycles of the 1 MHz clock, maps the count to temperature through a
two-point trim line (30 C and 100 C), and drives a shutdown flag with
hysteresis.

```
 vdd 2.7-3.6 V                                                    vccd 1.8 V
  |                                                                |
 +------+ istack1,2 +-----------+ vcs +------------+ ring_out +---------------+
 | bias |---------->| vbe_stack |---->| ring       |--------->| conversion    |--> count, temp
 |      |           +-----------+     | (starved,  |          | logic         |--> eoc, shdn, fault
 |      | iota                        |  dummies,  |          +---------------+
 +------+----+                        |  buffer)   |            ^ clk 1 MHz, rst_n, window_long,
             v                        +------------+            | trim_slope, trim_offset, trip, release
          +-----+ gate +----------+ vreg 1.8 V ^
 vref --->| ota |----->| ldo_pass |------------+--- MIM load
 1.2 V    +-----+      +----------+ fb (res_high_po divider)
               ^-------------------'
```

## 1. Results

The table below lists every row of the specification with its latest figure.
All analog blocks are simulated as transistors from their schematics, with
junction areas and estimated wire loads. The sense core is not drawn yet, so
no figure comes from an extracted layout, and the model is not built yet.

The figures come from one whole `signoff run signoff/riotherm.toml` on commit
690b872. Where a row runs at several corners, the figures are given as
typical / slow_cold / fast_hot.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| supply_sensitivity | at most 0.5 % | 0.0069 / 0.0082 / 0.0087 % | all, 27 C | schematic |
| trimmed_error | at most 3 C | 0.50 / 0.75 / 1.00 C | all, 2.7 V and 3.6 V | schematic |
| function_typical | at most 3 C | 0.50 C at 0 C, 0.125 C at 125 C | typical | schematic |
| function_corners | at most 2 counts | 0.49 / 0.34 / 0.26 | all | schematic |
| first_conversion | at most 100 us | 79.5 / 79.5 / 79.5 us | all | schematic |
| supply_current | at most 80 uA | 41.2 uA | typical | schematic |
| bias_startup | at most 20 us | 4.6 / 10.0 / 3.9 us | all | schematic |
| phase_margin | at least 50 deg | 54.9 / 55.3 / 53.1 deg | all | schematic |
| rail_mismatch | at most 2 % | 0.82 % worst of 60 samples | slow_cold, -40 C and 125 C | schematic |
| model_agreement | at most 2 % | not built | | model |
| trimmed_error_wide (stretch) | at most 3 C | not built | | model |
| logic_failures, logic_reset | 0 | not built | | |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | not built | | |

The project adds rows of its own, listed in the table below.

| Row | Limit | Figure | Source |
|---|---|---|---|
| supply_low_half (2.7 V against 3.3 V) | at most 0.1 % | 0.0049 / 0.0013 / 0.0079 % | schematic |
| supply_high_half (3.6 V against 3.3 V) | at most 0.1 % | 0.0015 / 0.0023 / 0.0008 % | schematic |
| rail_peak (10 us ramp) | at most 1.95 V | 1.803 / 1.803 / 1.804 V | schematic |
| power_up_peak | at most 1.95 V | 1.803 / 1.803 / 1.804 V | schematic |
| line_step_peak (1 us ramp, 0.9 V step) | at most 1.95 V | 1.833 / 1.840 / 1.833 V | schematic |
| first_conversion_valid (fault at first EOC) | 0 | 0 / 0 / 0 | schematic |
| bias_current, bias_slow_ramp, bias_zero_state | 1.0 uA to 3.5 uA | 2.01 / 1.41 / 2.98 uA each | schematic |

The ring runs at 3.98 MHz at 27 C (typical), falling to 2.24 MHz at 125 C,
with the regulator's DC loop gain between 80 dB and 103 dB and its main-loop
unity-gain frequency at most 0.29 MHz.

Rows that are not met, or not built yet, stand in `signoff/pending` with their
reasons. `signoff run` prints every row at every corner.

## 2. Use

Two commands do all set-up on a fresh machine with the tools of Section 3.

| Command | What it does |
|---|---|
| `make main` | Builds the netlists and the logic, then runs the whole circuit at the typical corner: trim counts at 30 C and 100 C, then a co-simulated 256-cycle conversion at 0 C and 125 C. |
| `make test` | Installs the Python packages, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/`. |

`.ci/run` installs missing Debian packages and then calls `make test`.

The records below are kept outside CI, because they take longer than CI allows
or cover cases beyond the sign-off corners. Their results are in
`doc/crossings.rst`.

| Command | What it does |
|---|---|
| `make crossings` | Runs each block's shortest bench at the corner crossings (slow and cold at both supply ends, fast and hot at 2.7 V, passives against transistors), and the converter's headroom. |
| `make trim-mismatch` | Runs `temperature_sweep` over 10 fixed-seed mismatch samples at the typical corner, each sample with its own trim. |

## 3. Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner and judges each figure against the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list. |
| ngspice 45 with XSPICE `d_cosim` | Every bench. The logic is co-simulated through Icarus (`ivlng.so`). |
| xschem | Netlists of the leaf cells, made by the Makefile. |
| Magic, Netgen, KLayout | The drawn sense core (`make layout`), its DRC, LVS and extraction inside `signoff`, and the layout picture. |
| Icarus Verilog, Yosys | The conversion logic, its smoke bench and its arithmetic harness. |
| Python 3 with pytest and numpy | Command benches, measurement code and tests. |

The SKY130 kit is read from `PDK_ROOT` (default `/opt/pdk`).

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells. `bias.sch`, `vbe_stack.sch`, `ota.sch` and `ldo_pass.sch` are drawn by hand. `ring.sch` and `ring_buffer.sch` are typed out by `draw_ring.py` (edit the script, not the schematics). |
| `layout/` | `sense_core.tcl`, the Magic script that draws the four sense core leaves into `build/layout/`, and `render.py`, which makes the layout picture. |
| `netlist/` | Hand-written SPICE levels: `sense_core`, `regulator`, `riotherm`. |
| `rtl/` | Conversion logic in SystemVerilog, its d_cosim wrapper and the arithmetic harness. |
| `benches/` | ngspice decks, the Python command benches, and `records.toml` for the runs kept outside CI. |
| `signoff/` | Sign-off configurations (`riotherm` of kind models, `sense_core` of kind analog), the locked limits and the pending list. |
| `doc/` | Design review record, design failures, the crossing record and the layout picture. |
| `tests/` | Unit tests of the measurement code and the logic's smoke benches. |

## 5. Run time

The table below gives the CPU time of each bench at the typical corner, from
`signoff sim signoff/riotherm.toml BENCH --corner typical` on this machine,
summed over the runs that the bench makes there. rail_startup runs only at
slow_cold, 60 times (30 samples at two temperatures).

| Bench | Runs at typical | CPU time |
|---|---|---|
| bias_startup | 1 | 4 s |
| supply_current | 1 | 31 s |
| supply_step | 1 | 99 s |
| regulator_loop | 1 | 74 s |
| line_step | 1 | 15 s |
| power_up | 1 | 171 s |
| temperature_sweep | 2 | 319 s |
| conversion | 2 | 734 s |
| rail_startup | 60 at slow_cold | about 37 s each |

The whole `signoff run` took 9.9 minutes of wall time on 8 cores, with
77 CPU minutes. On 2 cores it is expected to take about 40 minutes.
A whole `.ci/run` in a fresh clone, with an empty `HOME`, took 9.9 minutes of
wall time on the same machine and ended with `SIGNOFF OPEN`.
