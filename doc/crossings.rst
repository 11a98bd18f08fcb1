===========================
Riotherm corner crossings
===========================

1. Crossings
============

The sign-off corners pair slow process with cold and 2.7 V, and fast process
with hot and 3.6 V. The specification's ranges also allow the crossings below,
where each block's shortest bench was run once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 12

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - slow_cold at 2.7 V and 3.6 V
     - ss
     - -40 C
     - 2.7 V, 3.6 V
     - high
   * - fast_hot at 2.7 V
     - ff
     - 125 C
     - 2.7 V
     - low
   * - slow_passive_low
     - ss
     - -40 C
     - 2.7 V
     - low
   * - fast_passive_high
     - ff
     - 125 C
     - 3.6 V
     - high

The passive crossings are corners of ``benches/records.toml``, which includes
the sign-off configuration and adds them, so that signoff writes the kit's
corner files for each. ``make crossings`` runs every crossing and writes its
tables under ``build/crossings/``. The commands are listed in Section 4.

2. Results
==========

Every row below is met at every crossing. The figures come from ``make
crossings`` on main at 8db7ab3, with the sense core drawn and extracted
(capacitance only) and the regulator on its schematic. The converter headroom
is the exception, because its Vdsat is a device parameter that only the
schematic names, so ring_margin runs on the schematic. The limit column gives
the row of the specification or of the project that holds the figure in CI,
or the budget of the design where no row holds it.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 12 12 12 12

   * - Figure
     - Limit
     - slow_cold 2.7 V
     - slow_cold 3.6 V
     - fast_hot 2.7 V
     - slow_passive_low
     - fast_passive_high
   * - bias settle time (us)
     - 20 max
     - 10.00
     - 10.00
     - 7.19
     - 7.92
     - 6.19
   * - stack current (uA)
     - 1.0 to 3.5
     - 1.405
     - 1.406
     - 2.943
     - 1.974
     - 2.078
   * - stack current ripple (uA)
     - 0.05 max
     - 8.1e-5
     - 3.4e-5
     - 1.7e-5
     - 0.9e-5
     - 1.3e-5
   * - phase margin (deg)
     - 50 min
     - 56.0
     - 53.7
     - 58.6
     - 58.5
     - 56.8
   * - DC loop gain (dB)
     - 60 min (budget)
     - 101.8
     - 105.5
     - 81.5
     - 102.4
     - 96.5
   * - peak vreg, 1 us ramp and step (V)
     - 1.95 max
     - 1.844
     - 1.844
     - 1.838
     - 1.846
     - 1.834
   * - rail within 0.3%, 10 us ramp (us)
     - 35 (budget)
     - 29.1
     - 25.1
     - 14.2
     - 20.2
     - 17.2
   * - vdd current, ring running (uA)
     - 80 max at typical
     - 37.3
     - 37.6
     - 47.0
     - 47.3
     - 36.0
   * - converter above Vdsat, vreg 1.764 V (V)
     - 0.15 min (budget)
     - 0.203
     - 0.203
     - 1.046
     - 0.195
     - 1.057

The converter headroom does not depend on vdd, so its slow_cold figure serves
both supply ends, and its fast_hot figure was taken at 3.6 V. The bias rows
with 30 fixed-seed mismatch samples ran at every crossing too. Their currents
stay between 1.28 uA and 1.55 uA at slow_cold and between 2.78 uA and 3.13 uA
at fast_hot, and between 1.81 uA and 2.21 uA at the passive crossings, with
the ripple at most 0.0019 uA in any sample.

The supply split of the ring frequency was also run at the typical corner at
0 C and 125 C, against the 0.1% share of the error budget. It is given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - Limit
     - 0 C
     - 125 C
   * - shift from 3.3 V to 2.7 V (%)
     - 0.1 max
     - 0.0040
     - 0.0017
   * - shift from 3.3 V to 3.6 V (%)
     - 0.1 max
     - 0.0035
     - 0.0017
   * - spread over 2.7 V to 3.6 V (%)
     - 0.5 max
     - 0.0043
     - 0.0057

3. Failures at the crossings
============================

Two cases failed at the crossings before this record. Both were mended, and
the figures above are after the repair.

The bias start-up never released at slow_cold and 3.6 V on the schematic of
the first build. The stack current swung by 0.58 uA peak to peak and the
settle time read 60 us. The start-up was mended (design failures, note 1.3),
and the bias rows of the project's own now run at both supply ends in CI, with
a ripple row.

At fast_passive_high the extracted ring runs at 1.9 MHz, and regulator_loop
measured the ring's load current over 50 cycles, which did not fit its 30 us
run. The failed measure left the heavy-load sink at its deck value, and
signoff voided the run. The bench now takes the current over 30 cycles.

4. Commands
===========

Every figure above comes from the commands below, run from the project's root
with ``make crossings``. A missed row is printed by signoff and make goes on.

.. code-block:: sh

   signoff sim benches/records.toml bias_startup regulator_loop line_step supply_current --corner slow_cold --at vdd=2.7,3.6
   signoff sim benches/records.toml bias_startup regulator_loop line_step supply_current --corner fast_hot --at vdd=2.7
   signoff sim benches/records.toml bias_startup regulator_loop line_step supply_current --corner slow_passive_low,fast_passive_high
   signoff sim benches/records.toml ring_margin --schematic --corner slow_cold,fast_hot,slow_passive_low,fast_passive_high
   signoff sim benches/records.toml supply_step --corner typical --at temp=0,125

5. Trimmed error under mismatch
===============================

The trim removes each part's frequency spread, but not a change of its
curvature. ``make trim-mismatch`` ran temperature_sweep over 10 fixed-seed
mismatch samples at the typical corner, with each sample trimmed at 30 C and
100 C on its own counts and read at 2.7 V and 3.6 V. The core was drawn and
extracted (main at 8db7ab3). The largest error after trim is 1.125 C, against
the 3 C limit, at sample 7 at both supply ends. The nominal part reads
0.625 C.

The table below gives each sample's ring frequency at the 30 C trim point and
its error at 0 C and 125 C, at 2.7 V. The 3.6 V readings differ by at most
one output LSB (0.125 C).

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 14

   * - Sample
     - Frequency at 30 C
     - Error at 0 C
     - Error at 125 C
   * - nominal
     - 3.661 MHz
     - +0.625 C
     - +0.250 C
   * - 1
     - 3.561 MHz
     - +1.000 C
     - +0.125 C
   * - 2
     - 3.647 MHz
     - +0.625 C
     - +0.125 C
   * - 3
     - 3.441 MHz
     - +1.000 C
     - +0.375 C
   * - 4
     - 3.707 MHz
     - +0.625 C
     - +0.250 C
   * - 5
     - 3.598 MHz
     - +1.000 C
     - +0.250 C
   * - 6
     - 3.884 MHz
     - +0.125 C
     - -0.250 C
   * - 7
     - 3.480 MHz
     - +1.125 C
     - +0.375 C
   * - 8
     - 3.581 MHz
     - +0.750 C
     - +0.125 C
   * - 9
     - 3.557 MHz
     - +0.875 C
     - +0.250 C
   * - 10
     - 3.663 MHz
     - +0.625 C
     - +0.125 C

The error at 0 C grows as a sample's frequency falls, so the mismatch of the
converter and its mirrors moves the curvature as well as the gain. The spread
of the frequency (3.44 MHz to 3.88 MHz) is removed by the trim.
