=============================
Riotherm design review record
=============================

1. Findings
===========

The plan was read by reviewers with no part in it, who worked concrete cases by
hand against the requirements. Each finding below was accepted, and the plan was
changed before design work. No limit was eased. Where the covering test belongs
to a part not yet built, the part and its case stand in the pending list of the
sign-off configuration.

The table gives each finding with its failing case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical part trimmed at 30 C and 100 C reads 1.3 C to 5 C off at 0 C
       and 125 C, because the swing term Veff bends frequency against
       temperature.
     - high
     - The converter sets I = (vcs - VGS) / Rs and the series resistor mix
       cancels the net second-order term. The model uses I / Veff.
     - temperature_sweep at every corner, printing the signed error at 0 C
       and 125 C.
   * - R2
     - The ring stops between windows and every later EOC repeats the last
       good count with no fault.
     - high
     - The acknowledge must rise in WINDOW and fall in STOP of one
       conversion. The counter is cleared from the clk domain.
     - logic_bench, the ring stopped in SETTLE, CLEAR, mid-WINDOW, STOP,
       COMPUTE and after EOC in both windows (12 cases), each with fault
       and shdn at the next EOC that the stop touched.
   * - R3
     - A far too fast ring wraps the temperature to a plausible value and
       clears shdn.
     - high
     - Range faults on the scaled count, the 32-cycle count and the wide
       result. Temperature saturates.
     - logic_bench directed case (trim_slope -15906, trim_offset 8768):
       count 70 saturates at +255.875 C, and count 100 reads +249.75 C, not
       the +255.875 C first written, both with fault and shdn. The ring
       swept from 0.1 MHz to 300 MHz in both windows (28 cases).
   * - R4
     - At slow_cold, one count of phase error at each trim point and at the
       reading costs 0.83 C, and the total reaches 3.0 C.
     - high
     - Trim counts are window means with fractions. Readings are judged at
       floor and ceiling, and the budget is written for the slow corner.
     - temperature_sweep at slow_cold at 2.7 V and 3.6 V, floor and
       ceiling readings.
   * - R5
     - A whole run on two cores took 120 minutes.
     - high
     - Faults aim at short rows. The model's ring sweep is six short
       transients.
     - The timed CI run recorded in the README, with a two-core projection.
   * - R6
     - A fast supply step lifts vreg to about 2.5 V through a Miller
       capacitor, over the limit of the ring's devices.
     - medium
     - Compensation referenced to vdd, and the pass gate held at vdd until
       the OTA has headroom.
     - Rows of the project's own hold peak vreg at or below 1.95 V in
       rail_startup, power_up and line_step.
   * - R7
     - clk stops after an EOC with shdn low, and the flag is never updated.
     - medium
     - A ring-clocked watchdog asserts shdn and fault after 8192 ring cycles
       without a window start.
     - logic_bench holds clk for 5 ms after a cold EOC. shdn and fault
       rise after 7662 ring cycles at 2.03 MHz and stay high.
   * - R8
     - With a 5 pF load the ring's charge pulses dip the rail 4%.
     - medium
     - MIM load of at least 20 pF, unity-gain frequency at most 0.7 MHz.
     - rail_startup, whose figure is the largest deviation over every
       sample of the hold window.
   * - R9
     - At ss, -40 C, with vreg 2% low, the converter keeps only 90 mV above
       saturation.
     - medium
     - At least 150 mV above saturation there, or a folded converter.
     - ring_margin among the crossings, vreg at 1.764 V with the bias and
       stack on the schematic: 0.20 V above Vdsat at ss, -40 C and 0.195 V
       with res and cap low (crossing record, Section 2).
   * - R10
     - AC analysis with the ring as load linearises it at its metastable
       point.
     - medium
     - The heavy case uses a transistor sink at the ring's mean current
       from a transient at the same corner.
     - regulator_loop at both loads.
   * - R11
     - A 1% difference between the trim's source and the whole circuit
       costs 2.4 C.
     - medium
     - The conversion bench takes its trim from the same netlist.
     - conversion, which also prints its reading at the trim temperatures.
   * - R12
     - The 32-cycle path mixes units, and a threshold before scaling faults
       a healthy slow part.
     - medium
     - Every count is in 256-cycle units and thresholds apply after
       scaling.
     - power_up compares count/8 with the settled frequency times 32 us.
       logic_bench raw counts 7, 8 and 47 in both windows (only 7
       faults).
   * - R13
     - A 0.45% supply shift passes the supply row and costs 1.2 C.
     - medium
     - A 0.1% budget, DC loop gain of at least 60 dB.
     - supply_step prints both halves, each held to 0.1% by a row of the
       project's own.
   * - R14
     - A curved model error of 2% passes model agreement and leaves 8 C
       after trim.
     - low
     - The model bench also compares trimmed errors.
     - model bench, with the row model_trimmed_agreement of the project's
       own (at most 0.5 C) at every corner.
   * - R15
     - No configuration judges the drawn core.
     - low
     - A configuration of kind analog for the drawn core.
     - The sense_core configuration in CI: DRC, LVS and extraction of the
       four leaves, and the core_supply row on the extracted core.

2. Second review
================

A second reading of the plan gave four more cases, each of which held for the
plan as written. The fix of each is covered by the run named in the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - trip 120 C, release 100 C. After a reset, a fault or a watchdog
       shutdown, a reading of 110 C clears shdn inside the hysteresis band.
     - high
     - One stored shutdown state, set by reset, any fault and the watchdog,
       cleared only by a valid reading below release. The watchdog request
       is held until the clk domain has taken it.
     - logic_bench, 110 C inside a 100 C to 120 C band keeps shdn high
       after a reset, a fault and a watchdog shutdown, and low after a
       cold reading.
   * - S2
     - No bench applies the 1 us ramp or the line step, and no row holds
       vreg to 1.95 V.
     - high
     - line_step bench at every corner, and rows of the project's own on
       peak vreg.
     - line_step, rail_startup and power_up rows.
   * - S3
     - A first conversion taken while the rail is still low passes, because
       its reference frequency is taken in the same window.
     - medium
     - The reference frequency is taken from the settled ring after the
       first EOC, and the timed EOC must carry no fault.
     - power_up, with the row first_conversion_valid.
   * - S4
     - A fast ramp can start the bias through coupling alone, and a bias
       stuck at leakage meets its own 5% settling.
     - medium
     - bias_startup also runs a 10 ms ramp and a forced zero-current start,
       and each final current must lie in a band around 2 uA.
     - bias_startup rows bias_current, bias_slow_ramp, bias_zero_state.

3. Review of the first build
============================

The first build was run at crossings that CI does not reach and read as
netlists. Each finding below was shown in simulation, and its fix is in the
build that draws the sense core. The table gives each with its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss, -40 C and 3.6 V the bias start-up never released. ``ns``
       swung at 8.8 MHz and the stack current by 0.58 uA peak to peak,
       while the band rows passed on the mean.
     - high
     - MS2 sinks four times the core branch current (8/1), and the
       pull-up is five 0.42/20 units. ``ns`` stays below 10 mV after
       start at every corner and supply end.
     - bias_startup at both supply ends in CI, with the ripple row
       bias_ripple (at most 0.05 uA) and its mismatch row.
   * - B2
     - 30 samples at slow_cold gave stack currents from 0.91 uA to
       1.89 uA, four of 90 below the 1.0 uA band.
     - medium
     - The PMOS mirror, found to be the main source, is made of 4/8
       units with each output two repeated units, and the pair of 8/4
       units. The drawn pair is common-centroid and the mirror
       interdigitated.
     - Mismatch rows of bias_startup, 30 samples at slow_cold and
       fast_hot at both supply ends, on the extracted bias.
   * - B3
     - The regulator's schematics were typed out by a script, so an edit
       in xschem was lost at the next run.
     - low
     - ota.sch and ldo_pass.sch are drawn schematics and are the sources.
       The script is retired.
     - Reading.
   * - B4
     - The phase margin was 53.1 degrees at fast_hot.
     - low
     - The gate probe with the divider alone set it, where the main loop
       crossed too close below the inner loop. CC has three MIM units
       and CG five.
     - regulator_loop at every corner in CI and at the crossings.

4. Crossings
============

The crossings of the specification's ranges were run once outside CI (record
of crossings, Section 3). One case failed, and it is kept in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 125 C, 3.6 V with res and cap high, the extracted ring ran at
       1.9 MHz, and regulator_loop's 50-cycle measure of the ring current
       did not fit its 30 us run. The heavy-load sink kept its deck value.
     - medium
     - The ring current is taken over 30 cycles, which fit down to
       1.4 MHz.
     - regulator_loop at the fast passive crossing (56.8 degrees).

5. Review of the conversion logic
=================================

The first RTL was read against the design and run in Icarus. Three low
findings were shown, and each is settled in the RTL and covered by a case of
logic_bench, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With 3,200 edges, trim_slope 4096 and trim_offset 1 the wide result
       is 200.03 C, but the range was judged on the rounded reading
       (200.000 C), so fault stayed low. The same held at -64 C.
     - low
     - The range fault compares the wide result, in 2^-16 C, with -64 C
       and +200 C, as the design states.
     - logic_bench, 200.03 C, one wide LSB above 200 C, -64.002 C and one
       wide LSB below -64 C fault, and exactly +200 C and -64 C do not.
   * - L2
     - A ring burst 3.0 us after the gate faulted, while the design allows
       four cycles. The RTL counted the four cycles after the clk-side
       synchroniser.
     - low
     - The four cycles are counted on the ring side. The acknowledge must
       be high when the first synchroniser flop samples it at the fourth
       clk edge after the gate rises, so it must rise less than 4.0 us
       after the gate.
     - logic_bench, bursts at 50 MHz delayed 2.5, 3.0, 3.5 and 3.95 us pass
       and 4.05 and 4.5 us fault, in both windows.
   * - L3
     - With rst_n low from time zero and a silent ring, the ring-domain
       flops stayed unknown in Icarus, and shdn and fault read X.
     - low
     - Benches apply reset as an edge after time zero. Silicon clears the
       flops on the level.
     - The reset test of logic_bench, every input driven, reset as an edge
       at 1.3 us, once with the ring running and once silent. No output
       is unknown after the edge.

6. Review of the signed-off build
=================================

The build that first passed sign-off was read again against the design, with
short runs at cases that CI does not reach. Eight findings were shown, and
the table below gives each with its fix and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At typical the trimmed part read 146.0 C at 150 C and 152.6 C at
       165 C, because the 1000 um2 res_generic_nd of the converter leaked
       up to 30% of its current into the substrate.
     - high
     - The diffusion is replaced by res_generic_po on field oxide, with the
       mirror and switch lengths of design failure notes 2.8 to 2.10.
     - The rows hot_error and cold_error of temperature_sweep at every
       corner and both supply ends (150 C, 165 C and -40 C), and the
       record row converter_leakage of ring_margin at fast_hot and 165 C.
   * - D2
     - At slow_cold a 33 us ramp with rst_n released at its start left vreg
       at 1.02 V when the first window opened, and the first EOC read 7.4%
       low with fault low.
     - medium
     - The datasheet states the reset condition. power_up judges the first
       window against the settled ring from the ring waveform.
     - power_up at every corner with a 10 us ramp and with a 100 us ramp
       released at 2.7 V (rows first_window_settled and
       slow_ramp_first_window_settled, at most 0.1%), and the record
       power_up_ramp_33us, which shows the failure the reset condition
       excludes.
   * - D3
     - power_up read through stale trim codes and saved neither temp nor
       shdn.
     - medium
     - power_up takes the part's own codes at run time and checks temp and
       shdn at the first EOC.
     - power_up rows first_reading and first_shdn, with their slow-ramp
       twins.
   * - D4
     - The model fitted its stage capacitance to a ring cell on an ideal
       1.8 V source through 1 ohm, so it missed the rail's ripple and read
       0.1% to 0.25% fast.
     - low
     - The fit runs the whole analog top through temperature_sweep's
       circuit, with the ring on its own regulator, MIM load, bias and
       stack, and C(T) is a quartic on the six fit temperatures.
     - model_agreement at every corner.
   * - D5
     - At ff, 125 C, 3.6 V with the divider alone, M10 sat 32 mV inside
       triode, and vreg, gate and fb had no wire load and the route to the
       core no resistance.
     - low
     - vcp comes from a stack that tracks M10 (a copy of M10 as a diode
       under a triode device that follows the Vdsat of M7 and M8). vreg,
       gate and fb carry 18 fF, 5 fF and 8 fF, and the route to the core
       2.35 ohm with 13 fF at each end.
     - regulator_op at the crossings of make crossings, which prints every
       cascode's margin above Vdsat, and regulator_loop, line_step and
       rail_startup in CI.
   * - D6
     - The noise deck drove vcs and vreg from ideal sources, and the
       model's notes claimed a bound that was not run.
     - low
     - The noise run holds osc inside the whole top, fed by the real bias,
       stack, regulator and buffer. With the model files that signoff
       loads, res_high_po is built of plain resistors and makes its thermal
       noise, and the bench fails if a ring resistor gives none or a device
       gives a negative or undefined noise. The model's notes call the
       figure an estimate from .noise at an operating point.
     - The model bench's jitter figure and its noise checks.
   * - D7
     - MP1 and MP2 of the bias are not in common centroid, the ring's nbias
       bus couples unequally into the ring nodes, and the bias box is
       5,790 um2.
     - low
     - The sense core is drawn as one macro. As the layout script places
       them, MP1 and MP2 form a cross-coupled quad about the MP3 pair in a
       three-by-six array of equal units, the bias box is 3,480 um2 (67.8
       by 51.3 um, as make layout prints it), and the nbias bus runs clear
       of the ring tracks.
     - DRC and LVS of the sense_core macro in both configurations, the
       layout picture in the datasheet, and every row of the whole circuit
       on the extracted macro.
   * - D8
     - At fs with passives nominal the trimmed part read 3.5 C low at
       125 C, because the lvt mirror diode fell into weak inversion and
       its copies ran high.
     - medium
     - The mirror is 16/4 and the PMOS switches 2/1 (design failure notes
       2.9 and 2.10).
     - The record rows trimmed_error_skewed, hot_error_skewed and
       cold_error_skewed of temperature_sweep at sf and fs at both supply
       ends, in make crossings.

7. Review of the second sense point
===================================

Section 6 of the architecture (reading up to 165 C, power-up and reset, the
sense core as one macro with a run input, and a second sense point with
time-multiplexed rings) was read against the specification by reading and
hand calculation before this build. Five findings were shown, and the table
below gives each with its fix and the run or case that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With one run raised a clk cycle before the other falls, both rings
       run for 1 us and add about 11 uA to vreg, an estimated dip of 3.6% to
       3.9% at slow_cold.
     - high
     - One run falls and the other rises on the same clk edge, and the
       window opens 4 clk cycles later. The charge of the swap itself is
       taken by 12.6 pF stacked over the load capacitor (design failure
       note 8.2).
     - The swap bench at every corner (rows swap_rail and swap_window), its
       hot case with the remote stepping as at 150 C (hot_swap_rail and
       hot_swap_window), the swap case of rail_startup over 30 mismatch
       samples at slow_cold (swap_rail_mismatch, 4 of 60 samples over 2% at
       -40 C, so it stands in the pending list), and the logic bench's
       monitor, which checks that exactly one run is high at every change.
   * - N2
     - With remote_on high, reset sets the remote's stored state, which
       clears only at the remote's first valid EOC, so shdn stays high past
       the first EOC.
     - medium
     - The datasheet says so (Section 7), and the power-up bench with
       remote_on high judges shdn at the remote's first EOC.
     - power_up with remote_on high at every corner after a 10 us ramp
       (row remote_first_shdn), and the logic case remote_power_up.
   * - N3
     - The remote's 256-cycle conversion in a whole-circuit run nears 30
       minutes of wall time, and trim counts from windows of each channel
       would cost about 320 CPU minutes a trim point.
     - medium
     - The local converts with the 32-cycle window while the remote uses
       the 256-cycle window, and the trim counts come from each ring's
       frequency with the other macro present and stopped.
     - conversion of the remote channel (row function_remote), the remote
       channel's temperature_sweep (remote_trimmed_error, remote_hot_error),
       and the README's run time table.
   * - N4
     - The supply budget left out the stopped ring's converter and copy and
       the second bias, about 58 uA in place of 54 uA.
     - low
     - The budget is corrected.
     - supply_current in both modes (rows supply_current and
       supply_current_remote).
   * - N5
     - An open run_remote route leaves the remote ring running under the
       local window, while every check passes.
     - low
     - A weak pull-down inside the macro stops the ring when run is
       undriven, so an open route fails the remote's acknowledge.
     - ring_run with run undriven (row run_open_stops) and the logic cases
       of remote_ring_faults with run_remote stuck and undriven.
