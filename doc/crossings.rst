===========================
Riotherm corner crossings
===========================

1. Crossings
============

The sign-off corners pair slow process with cold and 2.7 V, and fast process
with hot and 3.6 V. The specification's ranges also allow the crossings below,
where each block's shortest bench was run once outside CI. The skewed process
corners (sf and fs with the passives nominal) and a fast corner at 165 C are
added, because the ring's mirror and its converter's leakage are worst there.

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
   * - skewed_sf, skewed_fs
     - sf, fs
     - 27 C and the sweep
     - 2.7 V, 3.6 V
     - nominal
   * - fast_hot_165
     - ff
     - 165 C
     - 3.6 V
     - low

The crossings are corners of ``benches/records.toml``, which includes the
sign-off configuration and adds them, so that signoff writes the kit's corner
files for each. ``make crossings`` runs every crossing and writes its tables
under ``build/crossings/``. The commands are listed in Section 6.

2. Results
==========

Every row below is met at every crossing, and the budgets of the design are
met except the converter's headroom (Section 5). The figures come from ``make
crossings`` on main at 234842d, with the sense core drawn and extracted
(capacitance only) and the regulator on its schematic. That commit and 3647f5c
(Section 7) belong to the hot-end repair and were lost with their machine
before they landed. The clean-clone run at e264e8f, which landed in their
place, gave every CI figure that the same runs gave there, and these records
were not run again on it or on the later builds with the second sense point. The converter headroom
and the regulator margins are the exception, because Vdsat is a device
parameter that only the schematic names, so ring_margin and regulator_op run
on the schematic. The limit column gives the row of the specification or of
the project that holds the figure in CI, or the budget of the design where no
row holds it.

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
     - 7.4e-5
     - 1.4e-5
   * - phase margin (deg)
     - 50 min
     - 56.3
     - 54.0
     - 58.6
     - 58.6
     - 56.9
   * - DC loop gain (dB)
     - 60 min (budget)
     - 101.7
     - 105.4
     - 92.7
     - 102.2
     - 97.9
   * - peak vreg, 1 us ramp and step (V)
     - 1.95 max
     - 1.844
     - 1.844
     - 1.838
     - 1.847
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
     - 36.6
     - 36.9
     - 47.5
     - 47.4
     - 36.0
   * - converter above Vdsat, vreg 1.764 V (V)
     - 0.15 min (budget)
     - 0.096
     - 0.096
     - 0.911
     - 0.080
     - 0.929
   * - M10 above Vdsat (V)
     - 0.05 min
     - 0.863
     - 0.857
     - 0.075
     - 0.811
     - 0.180
   * - worst regulator branch above Vdsat (V)
     - 0.15 min at slow_cold
     - 0.167
     - 0.173
     - 0.075
     - 0.194
     - 0.180

The converter headroom does not depend on vdd, so its slow_cold figure serves
both supply ends, and its fast_hot figure was taken at 3.6 V. The regulator
margins are the worse of the divider load alone and the ring's load. At
fast_hot and 3.6 V M10 keeps 0.071 V, and at typical 0.544 V. The bias rows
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
     - 0.0045
     - 0.0001
   * - shift from 3.3 V to 3.6 V (%)
     - 0.1 max
     - 0.0049
     - 0.0051
   * - spread over 2.7 V to 3.6 V (%)
     - 0.5 max
     - 0.0050
     - 0.0052

3. Skewed process corners
=========================

temperature_sweep ran at sf and fs with the passives nominal, vccd at 1.8 V,
and the part trimmed at 30 C and 100 C at 3.3 V and read at 2.7 V and 3.6 V.
The rows trimmed_error_skewed, hot_error_skewed and cold_error_skewed of
``benches/records.toml`` hold the figures to 3 C, and every one is met. The
readings at 2.7 V and 3.6 V fall on the same output codes, so the table below
gives them once.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14

   * - Figure
     - Limit
     - sf
     - fs
   * - ring frequency at 30 C
     - 
     - 3.682 MHz
     - 3.337 MHz
   * - error at -40 C
     - 3 max
     - +0.750 C
     - -2.250 C
   * - error at 0 C
     - 3 max
     - +0.375 C
     - -0.375 C
   * - error at 125 C
     - 3 max
     - +0.750 C
     - -0.125 C
   * - error at 150 C
     - 3 max
     - +2.000 C
     - -0.875 C
   * - error at 165 C
     - 3 max
     - +2.500 C
     - -2.625 C
   * - largest error, 0 C to 125 C
     - 3 max
     - 0.750 C
     - 0.375 C
   * - converter above Vdsat, 27 C (V)
     - 0.15 min (budget)
     - 0.252
     - 0.576

The build signed off before the hot-end repair read 3.5 C low at 125 C at fs
(design review finding D8), and the repair is described in design failure
notes 2.9 and 2.10.

4. Leakage and power-up records
===============================

ring_margin prints the share of the converter's current that leaves the
degeneration before its low end. At fast_hot_165 it is 0.012% against the 1%
of the row converter_leakage, and at fast_passive_high (125 C) 0.0007%. The
res_generic_nd of the signed-off build lost 30% at 165 C at typical.

The record power_up_ramp_33us releases rst_n at the start of a 33 us supply
ramp at slow_cold, outside the reset condition of the datasheet. Its first
window runs 8.1% slow (3.220 MHz against 3.503 MHz settled), its count reads
10.1 counts off, and the part reads -15.4 C at -40 C with fault low. Every
check of the power_up bench catches it, and the case is the reason for the
reset condition.

5. Failures at the crossings
============================

The converter keeps 0.096 V above Vdsat at slow_cold and 0.080 V at
slow_passive_low, with the rail 2% low, against the 0.15 V budget of the
design. The 16/4 mirror that keeps the fs reading within 3 C at 165 C needs
about 0.1 V more VSG when cold (design failure notes 2.9 and 2.11). The
degeneration still sets the current, and every error row holds at -40 C, so
the case stands as a record and no row gates it.

Two cases failed at the crossings of earlier builds. Both were mended. The
bias start-up never released at slow_cold and 3.6 V on the schematic of the
first build, where the stack current swung by 0.58 uA peak to peak and the
settle time read 60 us (design failures, note 1.3). At fast_passive_high the
extracted ring runs near 1.9 MHz, and regulator_loop measured the ring's load
current over 50 cycles, which did not fit its 30 us run, so signoff voided the
run. The bench now takes the current over 30 cycles.

6. Commands
===========

Every figure above comes from the commands below, run from the project's root
with ``make crossings``. A missed row is printed by signoff and make goes on.

.. code-block:: sh

   signoff sim benches/records.toml bias_startup regulator_loop line_step supply_current --corner slow_cold --at vdd=2.7,3.6
   signoff sim benches/records.toml bias_startup regulator_loop line_step supply_current --corner fast_hot --at vdd=2.7
   signoff sim benches/records.toml bias_startup regulator_loop line_step supply_current --corner slow_passive_low,fast_passive_high
   signoff sim benches/records.toml ring_margin --schematic --corner slow_cold,fast_hot,slow_passive_low,fast_passive_high,skewed_sf,skewed_fs
   signoff sim benches/records.toml ring_margin --schematic --corner fast_hot_165
   signoff sim benches/records.toml regulator_op --schematic --corner slow_cold,fast_hot --at vdd=2.7,3.6 --samples 0
   signoff sim benches/records.toml regulator_op --schematic --corner typical,slow_passive_low,fast_passive_high --samples 0
   signoff sim benches/records.toml supply_step --corner typical --at temp=0,125
   signoff sim benches/records.toml temperature_sweep --corner skewed_sf,skewed_fs --at vdd=2.7,3.6 --samples 0
   signoff sim benches/records.toml power_up_ramp_33us --corner slow_cold --samples 0

7. Trimmed error under mismatch
===============================

The trim removes each part's frequency spread, but not a change of its
curvature. ``make trim-mismatch`` ran temperature_sweep over 10 fixed-seed
mismatch samples at the typical corner, with each sample trimmed at 30 C and
100 C on its own counts and read at 2.7 V and 3.6 V. The core was drawn and
extracted (main at 3647f5c). The largest error after trim from 0 C to 125 C
is 0.875 C, against the 3 C limit. At 150 C and 165 C it is 1.875 C at worst
(sample 6), and at -40 C 2.0 C (sample 5).

The table below gives each sample's ring frequency at the 30 C trim point and
its errors at 2.7 V. The 3.6 V readings differ by at most one output LSB
(0.125 C).

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 12 12 12 12

   * - Sample
     - Frequency at 30 C
     - Error at -40 C
     - Error at 0 C
     - Error at 125 C
     - Error at 150 C
     - Error at 165 C
   * - nominal
     - 3.514 MHz
     - -1.250 C
     - -0.375 C
     - +0.750 C
     - +1.375 C
     - +1.500 C
   * - 1
     - 3.393 MHz
     - -0.750 C
     - +0.125 C
     - +0.875 C
     - +1.500 C
     - +1.500 C
   * - 2
     - 3.576 MHz
     - -1.500 C
     - -0.250 C
     - +0.750 C
     - +1.375 C
     - +1.750 C
   * - 3
     - 3.506 MHz
     - -1.125 C
     - -0.250 C
     - +0.750 C
     - +1.250 C
     - +1.375 C
   * - 4
     - 3.483 MHz
     - -1.000 C
     - -0.250 C
     - +0.750 C
     - +1.375 C
     - +1.250 C
   * - 5
     - 3.578 MHz
     - -2.000 C
     - -0.500 C
     - +0.750 C
     - +1.625 C
     - +1.750 C
   * - 6
     - 3.539 MHz
     - -1.625 C
     - -0.250 C
     - +0.750 C
     - +1.750 C
     - +1.875 C
   * - 7
     - 3.379 MHz
     - -0.750 C
     - +0.125 C
     - +0.750 C
     - +1.125 C
     - +1.125 C
   * - 8
     - 3.436 MHz
     - -1.125 C
     - -0.250 C
     - +0.750 C
     - +1.250 C
     - +1.375 C
   * - 9
     - 3.537 MHz
     - -1.125 C
     - +0.125 C
     - +0.750 C
     - +1.500 C
     - +1.500 C
   * - 10
     - 3.608 MHz
     - -1.625 C
     - -0.375 C
     - +0.875 C
     - +1.500 C
     - +1.625 C

The spread of the frequency (3.38 MHz to 3.61 MHz) is removed by the trim. The
cold end moves most from sample to sample, because the converter's mismatch
changes its share of the curvature there.
