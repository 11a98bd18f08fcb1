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

RESULTS_INTRO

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
RESULTS_ROWS

3. Failures at the crossings
============================

FAILURES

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

MISMATCH
