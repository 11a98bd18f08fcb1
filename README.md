# Riotherm

Riotherm is a thermal-shutdown sensor IP for a PMIC on SKY130. Two pnp_05v5
base-emitter drops, fed from a cascoded beta multiplier, set the starving
current of a three-stage current-starved ring oscillator. The ring runs from
its own 1.8 V rail, made by a folded-cascode regulator from the 2.7 V to 3.6 V
supply. Conversion logic on the 1.8 V logic rail counts ring edges over 32 or
256 cycles of the 1 MHz clock, maps the count to temperature through a
two-point trim line (30 C and 100 C), and drives a shutdown flag with
hysteresis. The sense core is one drawn macro with a run input, and a second
copy sits at the power stage on the same rail. With `remote_on` high the logic
alternates conversions between the two, each on its own trim, and the
shutdown flag follows the hotter point.

```
 vdd 2.7-3.6 V                                                         vccd 1.8 V
  |                                                                     |
 +-------------------- sense_core, local --------------------+        +--------------+
 | bias --istack--> vbe_stack --vcs--> ring --osc--> buffer  |--ring->| conversion   |--> count, temp, channel
 |  |                                    ^ run               |        | logic        |--> eoc, shdn, fault
 +--+------------------------------------+-------------------+        |              |
    | iota               ^ vreg          +------- run_local ----------|              |
    v                    |                                            |              |
 +-----+ gate +----------+-+ vreg 1.8 V                               |              |
 | ota |----->| ldo_pass   |---+--- MIM load                          |              |
 +-----+      +------------+   |                                      |              |
  ^ vref 1.2 V                 | 1 mm route                           |              |
                               v                                      |              |
 +-------------------- sense_core, remote -------------------+        |              |
 | at the power stage, iota into a dummy OTA input diode     |--ring->|              |
 |                                     ^ run                 |  1 mm  |              |
 +-------------------------------------+---------------------+        +--------------+
                                       +------- run_remote -------------+  ^ clk 1 MHz, rst_n, remote_on, window_long,
                                                                           | trims of both channels, trip, release
```

## 1. Results

The table below lists every row of the specification with its latest figure.
The sense core (bias, stack, ring and buffer) is one macro drawn in Magic, and
every row simulates its extracted netlist with wiring capacitance, both
copies of it where the analog top holds two. The regulator (ota and ldo_pass)
and the logic's input cells are simulated from their netlists, which is why
signoff prints these rows as met on the schematic. The datasheet
(`doc/datasheet.rst`) gives the same figures with their conditions, and the
model's records and curves.

The figures come from one whole `signoff run signoff/riotherm.toml`, made by
`.ci/run` in a clean clone of main at de5332a. Where a row runs at several
corners, the figures are given as typical / slow_cold / fast_hot.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| supply_sensitivity | at most 0.5 % | 0.0068 / 0.0057 / 0.0021 % | all, 27 C | extracted macro |
| trimmed_error | at most 3 C | 0.625 / 0.75 / 0.5 C | all, 2.7 V and 3.6 V | extracted macro |
| function_typical | at most 3 C | 0.375 C at 0 C, 0.375 C at 125 C | typical | extracted macro |
| function_corners | at most 2 counts | 0.65 / 0.15 / 0.22 | all | extracted macro |
| first_conversion | at most 100 us | 79.5 / 79.5 / 79.5 us | all | extracted macro |
| supply_current | at most 80 uA | 58.1 uA | typical | extracted macros |
| bias_startup | at most 20 us | 6.7 / 8.0 / 10.0 us | all | extracted macro |
| phase_margin | at least 50 deg | 55.9 / 58.2 / 53.2 deg | all | extracted macro |
| rail_mismatch | at most 2 % | 1.19 % worst of 60 samples | slow_cold, -40 C and 125 C | extracted macros |
| model_agreement | at most 2 % | 0.033 / 0.034 / 0.033 % | all | model against extracted macros |
| trimmed_error_wide (stretch) | at most 3 C | 1.375 / 1.25 / 1.625 C | all, 2.7 V and 3.6 V | model |
| logic_failures, logic_reset | 0 | 0, 0 (432 cases, 4684 checks) | once | RTL in Icarus |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | 14.59 ns, 0.123 ns, 0 | ss and ff at -40 C, 5% derate | routed logic |

The drawn macro is also judged alone, in the configuration `sense_core` of
kind analog. It passes DRC (the kit's KLayout deck and Magic's full rules) and
matches its schematic, the four leaf netlists under the `sense_core` level, in
LVS, and its locked row is given in the table below. These figures come from
`signoff run signoff/sense_core.toml` in the same clone, which ended with
`SIGNOFF PASS`.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| core_supply_sensitivity | at most 0.5 % | 0.0047 / 0.0016 / 0.0059 % | all, 27 C | extracted macro |

The macro is 177.5 um by 57.6 um (10,281 um2, the area that the same run
extracted), with its bias in 3,480 um2. `doc/sense_core_layout.png` shows it.

The project adds rows of its own, listed in the table below. The bias rows run
at both supply ends, and the mismatch rows with 30 fixed-seed samples at
slow_cold and fast_hot at both supply ends.

| Row | Limit | Figure | Source |
|---|---|---|---|
| hot_error (150 C and 165 C, 2.7 V and 3.6 V) | at most 3 C | 1.5 / 2.0 / 0.75 C | extracted macros |
| cold_error (-40 C, 2.7 V and 3.6 V) | at most 3 C | 1.5 / 1.25 / 1.625 C | extracted macros |
| supply_low_half (2.7 V against 3.3 V) | at most 0.1 % | 0.0054 / 0.0057 / 0.0001 % | extracted macro |
| supply_high_half (3.6 V against 3.3 V) | at most 0.1 % | 0.0038 / 0.0004 / 0.0001 % | extracted macro |
| rail_peak (10 us ramp) | at most 1.95 V | 1.802 / 1.802 / 1.803 V | extracted macros |
| power_up_peak | at most 1.95 V | 1.802 / 1.802 / 1.803 V | extracted macros |
| line_step_peak (1 us ramp, 0.9 V step) | at most 1.95 V | 1.828 / 1.833 / 1.829 V | extracted macro |
| first_conversion_valid (fault at first EOC) | 0 | 0 / 0 / 0 | extracted macros |
| first_window_settled (first window against the settled ring) | at most 0.1 % | 0.0002 / 0.0011 / 0.0006 % | extracted macros |
| first_reading (32-cycle reading at the first EOC) | at most 5 C | 1.25 / 1.5 / 0.625 C | extracted macros |
| first_shdn (shdn against its rule) | 0 | 0 / 0 / 0 | extracted macros |
| slow_ramp rows (100 us ramp, rst_n released at 2.7 V) | as above, EOC at most 100 us after release | window 0.0006 / 0.00005 / 0.0019 %, reading 1.25 / 1.5 / 0.625 C, shdn 0, fault 0, EOC 79.7 / 79.5 / 79.5 us, peak 1.803 / 1.802 / 1.805 V | extracted macros |
| bias_current, bias_slow_ramp, bias_zero_state | 1.0 uA to 3.5 uA | 2.00 / 1.41 / 2.94 uA each | extracted macro |
| bias_ripple (stack current copy peak to peak) | at most 0.05 uA | 0 / 1e-6 / 5.9e-5 uA | extracted macro |
| bias mismatch rows (three currents, 120 runs each) | 1.0 uA to 3.5 uA | 1.24 uA to 3.13 uA | extracted macro |
| bias_ripple_mismatch | at most 0.05 uA | 0.0033 uA worst | extracted macro |
| model_trimmed_agreement (model against transistors after trim) | at most 0.5 C | 0.125 / 0 / 0.125 C | model against extracted macros |

The second sense point adds the rows in the table below. The remote channel's
trim and read rows run at typical, each at both supply ends or at 0 C and
125 C, and swap_rail_mismatch with 30 fixed-seed samples at slow_cold, -40 C
and 125 C.

| Row | Limit | Figure | Source |
|---|---|---|---|
| supply_current_remote (remote_on high) | at most 80 uA | 58.6 uA | extracted macros |
| swap_rail (rail through a channel swap, one swap phase) | at most 2 % | 1.55 / 1.54 / 1.06 % | extracted macros |
| swap_window (frequency at the window's opening, one swap phase) | at most 0.1 % | 0.027 / 0.0043 / 0.0047 % | extracted macros |
| hot_swap_rail (remote stepping as at 150 C, one swap phase) | at most 2 % | 1.49 / 1.40 / 1.77 % | extracted macros |
| hot_swap_window (one swap phase) | at most 0.1 % | 0.025 / 0.0056 / 0.0054 % | extracted macros |
| swap_rail_mismatch (one swap phase) | at most 2 % | 0.80 % to 2.42 % with 4 of 60 samples over, and at other phases over 2 % at 125 C with no mismatch, not met | extracted macros |
| run_first_edge | at most 1 us | 0.107 / 0.101 / 0.150 us | extracted macro |
| run_window_frequency | at most 0.1 % | 0.00001 / 0.0019 / 0.0116 % | extracted macro |
| run_switch_leakage (fast_hot) | at most 0.01 % | 0.00084 % | extracted macro |
| run_open_stops (ring edges with run undriven) | 0 | 0 / 0 / 0 | extracted macro |
| remote_trimmed_error, remote_hot_error | at most 3 C | 0.75 C, 1.625 C | extracted macros |
| function_remote (256-cycle remote reading) | at most 3 C | 0.125 C at 0 C, 0.5 C at 125 C | extracted macros |
| remote_function_corners | at most 2 counts | 0.31 / 0.12 / 0.25 | extracted macros |
| remote_first_conversion_valid, remote_first_shdn | 0 | 0, 0 at every corner | extracted macros |
| remote_first_window_settled | at most 0.1 % | 0.00004 / 0.00014 / 0.0001 % | extracted macros |
| remote_first_reading | at most 5 C | 0.625 / 1.5 / 0.75 C | extracted macros |
| remote_power_up_peak | at most 1.95 V | 1.808 / 1.808 / 1.810 V | extracted macros |
| ring_setup_slack, ring_hold_slack | 0 ns | 14.61 ns, 0.207 ns | routed logic |
| ring_remote_setup_slack, ring_remote_hold_slack | 0 ns | 14.59 ns, 0.208 ns | routed logic |

The ring runs at 3.55 MHz at 27 C (typical), falling to 1.95 MHz at 125 C and
1.29 MHz at 165 C (power_up and temperature_sweep of the run at de5332a,
extracted macros). The reading holds within 3 C after trim from -40 C to
165 C at every sign-off corner, which covers the trip range of a PMIC. The
converter's source resistor is res_high_po in series with res_generic_po on
field oxide, so no junction leaks its current when hot. The regulator's DC
loop gain lies between 94.6 dB and 103 dB and its main-loop unity-gain
frequency between 0.12 MHz and 0.19 MHz (regulator_loop of the same run,
schematic regulator with the extracted macro's current).

`rst_n` may be released at the start of a supply ramp of at most 10 us, and
otherwise only after vdd has reached 2.7 V, because the first window opens a
fixed number of clk cycles after the release. The power_up bench runs both
cases at every corner.

One row of the project's own is not met. swap_rail_mismatch reads the rail
at either core from 1.8 V through a channel swap over 30 mismatch samples at
slow_cold, and 4 of its 60 runs exceed 2% at -40 C (2.42% at worst), where
the rail's offset under mismatch adds to the swap's dip. The bench swaps at
one phase of each ring, and the dip depends on that phase. At other phases
the rail also leaves 2% at 125 C with no mismatch, so the row is missed at
both temperatures. The row stands in `signoff/pending`, and
`doc/failures.rst` (note 8.2) records the analysis and three attempts. The
riotherm configuration therefore ends with `SIGNOFF OPEN`.

The five planted faults (a dead start-up and a half-length bias resistor in
the bias, an open via in the drawn ring, a release compare taken at or below
in the logic, and the remote's stored shutdown state left out of `shdn`) are
each caught by the check that they aim at.

The blocks were also run at the crossings of the specification's ranges
(slow and cold at both supply ends, fast and hot at 2.7 V, passives against
transistors), at the skewed process corners sf and fs up to 165 C, and with
a 33 us ramp released at its start, on the build of the hot-end repair,
before the second sense point, and were not run again since.
`doc/crossings.rst` records those figures with their commands, together with
the trimmed error of 10 mismatch samples (0.875 C at worst from 0 C to
125 C, 1.875 C at 150 C and 165 C, 2.0 C at -40 C). Every row run there held,
but the reading after trim at -40 C with slow transistors and low passives,
which the record leaves out, fails 3 C. The converter's headroom at
slow_cold (0.096 V above Vdsat) is below the 0.15 V budget of the design,
and the record says so.

## 2. Use

Two commands do all set-up on a fresh machine with the tools of Section 3.

| Command | What it does |
|---|---|
| `make main` | Builds the netlists and the logic, then runs the whole circuit at the typical corner: trim counts at 30 C and 100 C, then a co-simulated 256-cycle conversion at 0 C and 125 C. |
| `make test` | Installs the Python packages, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/`. |

`.ci/run` installs missing Debian packages and then calls `make test`.

The records below are kept outside CI, because they take longer than CI allows
or cover cases beyond the sign-off corners. The results of the first two are
in `doc/crossings.rst`, and those of the model in the datasheet.

| Command | What it does |
|---|---|
| `make crossings` | Runs each block's shortest bench at the corner crossings (slow and cold at both supply ends, fast and hot at 2.7 V, passives against transistors), the converter's headroom and leakage, the regulator's operating point, temperature_sweep at sf and fs, and a 33 us power-up released at the ramp's start. |
| `make trim-mismatch` | Runs `temperature_sweep` over 10 fixed-seed mismatch samples at the typical corner, each sample with its own trim. |
| `make model-records` | Runs the model bench at every corner and both supply ends and writes the model's errors before and after trim from -40 C to 125 C in 5 C steps, with quantisation and the jitter estimate at both windows, into `build/records/model/`. |
| `make plots` | Runs `make model-records` and a typical power-up, then writes the datasheet's curves into `doc/` with `doc/plots.py`. |
| `make logic-bench`, `make logic-flow` | Run the logic's cocotb bench and its OpenROAD flow alone. |

## 3. Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner and judges each figure against the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list. |
| ngspice 45 with XSPICE `d_cosim` | Every bench. The logic is co-simulated through Icarus (`ivlng.so`). |
| xschem | Netlists of the leaf cells, made by the Makefile. |
| Magic, Netgen, KLayout | The drawn sense core (`make layout`), its DRC, LVS and extraction inside `signoff`, and the layout picture. |
| Icarus Verilog, Yosys | The conversion logic, its smoke bench and its arithmetic harness. |
| cocotb 2.1 on Icarus | The logic's self-checking bench and reset test (`logic_bench`). |
| OpenROAD flow scripts (`FLOW_HOME`, default `/opt/orfs/flow`) | The kit's stock flow for the logic on sky130hd (`logic_flow`). |
| Python 3 with pytest, numpy, scipy and matplotlib | Command benches, the model, measurement code, tests and the datasheet's curves. |

The SKY130 kit is read from `PDK_ROOT` (default `/opt/pdk`).

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells. `bias.sch`, `vbe_stack.sch`, `ota.sch` and `ldo_pass.sch` are drawn by hand. `ring.sch` and `ring_buffer.sch` are typed out by `draw_ring.py` (edit the script, not the schematics). |
| `layout/` | `sense_core.tcl`, the Magic script that draws the sense core macro and its four leaves into `build/layout/`, and `render.py`, which makes the layout picture. |
| `netlist/` | Hand-written SPICE levels: `sense_core`, `regulator`, `riotherm`. |
| `rtl/` | Conversion logic in SystemVerilog, its d_cosim wrapper and the arithmetic harness. |
| `model/` | The Python model of the sensor (`sensor.py`), the bit-exact arithmetic of the logic (`arithmetic.py`) and the model records (`records.py`). |
| `flow/` | ORFS configuration, constraints and the flow script of the logic. |
| `benches/` | ngspice decks, the Python command benches (with the model bench and the logic bench), and `records.toml` for the runs kept outside CI. |
| `signoff/` | Sign-off configurations (`riotherm` of kind models, `sense_core` of kind analog), the locked limits and the pending list. |
| `doc/` | The datasheet with its curves, the design review record, design failures, the crossing record and `plots.py`, which makes the curves. |
| `tests/` | Unit tests of the measurement code, the model and the flow's figure reader, the logic's smoke benches, and the planted faults. |

## 5. Run time

The table below gives the time of each bench in the whole `signoff run
signoff/riotherm.toml` of the clean-clone run at 43558ec, whose benches differ
from those of de5332a only in the hot swap's current deck. Each run is one
thread, so the time from its deck to its last output is close to its CPU time
on the loaded 8-core machine. The total sums every run of the bench over its
corners, supply and temperature points and samples.

| Bench | Runs | One run at typical | Total |
|---|---|---|---|
| bias_startup | 129 | 33 s | 60 min |
| supply_current (both modes) | 1 | 138 s | 2.3 min |
| supply_step | 3 | 247 s | 12.3 min |
| regulator_loop | 3 | 124 s | 6.1 min |
| line_step | 3 | 43 s | 2.1 min |
| rail_startup | 63, at slow_cold but 3 | 81 s | 63 min |
| power_up (two cases each) | 3 | 888 s | 42 min |
| power_up_remote | 3 | 637 s | 30 min |
| temperature_sweep (11 points) | 6 | 500 s and 490 s | 49 min |
| remote_sweep (11 points) | 2 | 480 s and 478 s | 16 min |
| conversion | 2 | 978 s and 601 s | 26 min |
| conversion_remote | 2 | 1144 s and 727 s | 31 min |
| model | 9 | 237 s to 298 s | 46 min |
| swap | 3 | 208 s | 10.2 min |
| swap_hot | 3 | 244 s | 8.6 min |
| ring_run | 3 | 78 s | 3.7 min |
| logic_bench | 1 | 110 s | 1.8 min |
| logic_flow | 1 | 245 s (OpenROAD on 2 threads) | 4.1 min |

The benches sum to about 415 CPU minutes, against 111 before the second
sense point. The whole `.ci/run` at 43558ec, in a clean clone with an empty
`HOME`, took 64.7 minutes of wall time on 8 cores, and the run at de5332a
took 67.7 minutes. Both exceed the 30 minutes that CI is meant to keep,
because every whole-circuit run now holds two extracted macros, and the second
sense point adds the swap, remote and run benches. A 2-core machine is
expected to need about 3.5 hours. In the run at de5332a, 189 unit tests
passed, riotherm ended with `SIGNOFF OPEN` (only swap_rail_mismatch fails, and
it stands in the pending list) and sense_core with `SIGNOFF PASS`. Every
figure that both runs gave is the same in each, and only the run at de5332a
gave the hot swap rows at slow_cold.
