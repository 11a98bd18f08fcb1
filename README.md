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
The sense core (bias, stack, ring and buffer) is drawn in Magic, and every row
simulates its extracted netlist with wiring capacitance. The regulator (ota and
ldo_pass) and the logic's input cell are simulated from their netlists, which
is why signoff prints these rows as met on the schematic. The datasheet
(`doc/datasheet.rst`) gives the same figures with their conditions, and the
model's records and curves.

The figures come from one whole `signoff run signoff/riotherm.toml`, made by
`.ci/run` in a clean clone of main at 2305329. Where a row runs at several
corners, the figures are given as typical / slow_cold / fast_hot.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| supply_sensitivity | at most 0.5 % | 0.0019 / 0.0060 / 0.0047 % | all, 27 C | extracted core |
| trimmed_error | at most 3 C | 0.75 / 0.75 / 0.5 C | all, 2.7 V and 3.6 V | extracted core |
| function_typical | at most 3 C | 0.125 C at 0 C, 0.75 C at 125 C | typical | extracted core |
| function_corners | at most 2 counts | 0.002 / 0.11 / 0.47 | all | extracted core |
| first_conversion | at most 100 us | 79.5 / 79.5 / 79.5 us | all | extracted core |
| supply_current | at most 80 uA | 41.7 uA | typical | extracted core |
| bias_startup | at most 20 us | 10.0 / 10.0 / 5.8 us | all | extracted core |
| phase_margin | at least 50 deg | 56.6 / 56.3 / 57.7 deg | all | extracted core |
| rail_mismatch | at most 2 % | 0.90 % worst of 60 samples | slow_cold, -40 C and 125 C | extracted core |
| model_agreement | at most 2 % | 0.024 / 0.033 / 0.034 % | all | model against extracted core |
| trimmed_error_wide (stretch) | at most 3 C | 1.375 / 1.125 / 1.5 C | all, 2.7 V and 3.6 V | model |
| logic_failures, logic_reset | 0 | 0, 0 (393 cases, 2494 checks) | once | RTL in Icarus |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | 14.70 ns, 0.114 ns, 0 | ss and ff at -40 C, 5% derate | routed logic |

The drawn core is also judged alone, in the configuration `sense_core` of kind
analog. Its leaves pass DRC (the kit's KLayout deck and Magic's full rules) and
match their schematics in LVS, and its locked row is given in the table below.
These figures come from `signoff run signoff/sense_core.toml` in the same
clone, which ended with `SIGNOFF PASS`.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| core_supply_sensitivity | at most 0.5 % | 0.0044 / 0.0051 / 0.0121 % | all, 27 C | extracted core |

The drawn leaves are listed in the table below with the area and wiring
capacitance that the same run extracted. `doc/sense_core_layout.png` shows
them.

| Leaf | Area | Wiring capacitance |
|---|---|---|
| bias | 5790 um2 | 595 fF |
| ring | 4960 um2 | 311 fF |
| ring_buffer | 120 um2 | 21 fF |
| vbe_stack | 101 um2 | 4 fF |

The project adds rows of its own, listed in the table below. The bias rows run
at both supply ends, and the mismatch rows with 30 fixed-seed samples at
slow_cold and fast_hot at both supply ends.

| Row | Limit | Figure | Source |
|---|---|---|---|
| hot_error (150 C and 165 C, 2.7 V and 3.6 V) | at most 3 C | 1.5 / 2.125 / 0.875 C | extracted core |
| cold_error (-40 C, 2.7 V and 3.6 V) | at most 3 C | 1.25 / 1.125 / 1.5 C | extracted core |
| supply_low_half (2.7 V against 3.3 V) | at most 0.1 % | 0.0003 / 0.0060 / 0.0008 % | extracted core |
| supply_high_half (3.6 V against 3.3 V) | at most 0.1 % | 0.0007 / 0.0016 / 0.0039 % | extracted core |
| rail_peak (10 us ramp) | at most 1.95 V | 1.804 / 1.803 / 1.805 V | extracted core |
| power_up_peak | at most 1.95 V | 1.803 / 1.803 / 1.804 V | extracted core |
| line_step_peak (1 us ramp, 0.9 V step) | at most 1.95 V | 1.837 / 1.844 / 1.838 V | extracted core |
| first_conversion_valid (fault at first EOC) | 0 | 0 / 0 / 0 | extracted core |
| first_window_settled (first window against the settled ring) | at most 0.1 % | 0.0016 / 0.0025 / 0.0012 % | extracted core |
| first_reading (32-cycle reading at the first EOC) | at most 5 C | 0.0 / 0.875 / 1.0 C | extracted core |
| first_shdn (shdn against its rule) | 0 | 0 / 0 / 0 | extracted core |
| slow_ramp rows (100 us ramp, rst_n released at 2.7 V) | as above, EOC at most 100 us after release | window 0.0005 / 0.0003 / 0.00001 %, reading 0.0 / 0.875 / 0.375 C, shdn 0, fault 0, EOC 79.7 / 79.5 / 79.5 us, peak 1.804 / 1.803 / 1.806 V | extracted core |
| bias_current, bias_slow_ramp, bias_zero_state | 1.0 uA to 3.5 uA | 2.00 / 1.41 / 2.94 uA each | extracted core |
| bias_ripple (stack current peak to peak) | at most 0.05 uA | 4.6e-5 / 8.1e-5 / 1.7e-5 uA | extracted core |
| bias mismatch rows (three currents, 120 runs each) | 1.0 uA to 3.5 uA | 1.28 uA to 3.13 uA | extracted core |
| bias_ripple_mismatch | at most 0.05 uA | 1.2e-4 uA worst | extracted core |
| model_trimmed_agreement (model against transistors after trim) | at most 0.5 C | 0.125 / 0.625 / 0.125 C, not met | model against extracted core |

The ring runs at 3.56 MHz at 27 C (typical), falling to 1.96 MHz at 125 C and
1.29 MHz at 165 C (power_up and temperature_sweep of the run at 2305329,
extracted core). The reading holds within 3 C after trim from -40 C to
165 C at every sign-off corner, which covers the trip range of a PMIC. The
converter's source resistor is res_high_po in series with res_generic_po on
field oxide, so no junction leaks its current when hot. The regulator's DC
loop gain lies between 94.7 dB and 103 dB and its main-loop unity-gain
frequency is at most 0.19 MHz (regulator_loop of the same run, schematic
regulator with the extracted core's current).

`rst_n` may be released at the start of a supply ramp of at most 10 us, and
otherwise only after vdd has reached 2.7 V, because the first window opens a
fixed number of clk cycles after the release. The power_up bench runs both
cases at every corner.

One row of the project's own is not met. model_trimmed_agreement compares the
worst of the floor and ceiling readings of model and transistors, and at
slow_cold their mean counts at 0 C (768.05 and 767.96) straddle an integer, so
the two worst readings stand two counts apart while the frequencies agree
within 0.033%. The row stands in `signoff/pending`, and `doc/failures.rst`
(note 7.5) gives the analysis. The pending list also holds the layout findings
of the last review, which the redraw of the sense core as one macro takes, and
the second sense point, which is not built yet. The riotherm configuration
therefore ends with `SIGNOFF OPEN`.

The four planted faults (a dead start-up and a half-length bias resistor in
the bias, an open via in the drawn ring, and a release compare taken at or
below in the logic) are each caught by the check that they aim at.

The blocks were also run at the crossings of the specification's ranges (slow
and cold at both supply ends, fast and hot at 2.7 V, passives against
transistors), at the skewed process corners sf and fs up to 165 C, and with
a 33 us ramp released at its start. `doc/crossings.rst` records those figures
with their commands, together with the trimmed error of 10 mismatch samples
(0.875 C at worst from 0 C to 125 C, 1.875 C at 150 C and 165 C, 2.0 C at
-40 C). Every row held there. The converter's headroom at slow_cold (0.096 V
above Vdsat) is below the 0.15 V budget of the design, and the record says so.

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
signoff/riotherm.toml` of the clean-clone run at 2305329. Each run is one
thread, so the time from its deck to its last output is close to its CPU time
on the loaded 8-core machine. The total sums every run of the bench over its
corners, supply and temperature points and samples.

| Bench | Runs | One run at typical | Total |
|---|---|---|---|
| bias_startup | 129 | 7 s | 15 min |
| supply_current | 1 | 21 s | 0.4 min |
| supply_step | 3 | 85 s | 4.3 min |
| regulator_loop | 3 | 48 s | 2.5 min |
| line_step | 3 | 10 s | 0.5 min |
| power_up (two cases each) | 3 | 292 s | 13.7 min |
| temperature_sweep (11 points) | 6 | 178 s to 186 s | 18.4 min |
| conversion | 2 | 303 s and 194 s | 8.3 min |
| rail_startup | 63, at slow_cold | 25 s on average | 26 min |
| model | 9 | 94 s to 114 s | 17 min |
| logic_bench | 1 | 50 s | 0.8 min |
| logic_flow | 1 | 190 s (OpenROAD on 2 threads) | 3.2 min |

A whole `.ci/run` in a clean clone of main at 833d3f7, with an empty `HOME`,
took 16.0 minutes of wall time on 8 cores and 111 CPU minutes, so a 2-core
machine is expected to need about 60 minutes. 169 unit tests passed, riotherm
ended with `SIGNOFF OPEN` (only model_trimmed_agreement fails, and it stands in
the pending list) and sense_core with `SIGNOFF PASS`. Every figure of that run
equals the figure of the run at 2305329 that the tables above quote.
