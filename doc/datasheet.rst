==================================
Riotherm thermal-shutdown sensor
==================================

1. Description
==============

Riotherm is a junction temperature sensor with a shutdown flag for a PMIC on
SKY130. Two pnp_05v5 base-emitter drops in series set the starving current of
a three-stage current-starved ring oscillator. The stack is fed by a cascoded
beta multiplier with a start-up branch, and the ring runs from its own 1.8 V
rail, made by a folded-cascode regulator from the 2.7 V to 3.6 V supply. A
1.8 V NMOS with a degenerated source turns the stack voltage into the starving
current, and the mix of a res_high_po and a diffusion resistor in its source
cancels the curvature of the ring against temperature.

The conversion logic runs on the 1.8 V logic rail. It counts ring edges over
32 or 256 cycles of the 1 MHz clock, maps the count to temperature through a
line set by two trim codes, asserts EOC once per conversion, and drives a
shutdown flag with hysteresis. A dead ring, a stopped clock and an
implausible count all raise the fault and shutdown outputs.

The block diagram below shows the signal path.

::

    vdd 2.7-3.6 V                                                 vccd 1.8 V
     |                                                             |
    +------+ istack +-----------+ vcs +----------+ ring_out +--------------+
    | bias |------->| vbe_stack |---->| ring     |--------->| conversion   |--> count, temp
    |      |        +-----------+     | (starved,|          | logic        |--> eoc, shdn, fault
    |      | iota                     | dummies, |          +--------------+
    +------+--+                       | buffer)  |            ^ clk, rst_n, window_long,
              v                       +----------+            | trim_slope, trim_offset,
           +-----+ gate +----------+ vreg 1.8 V ^             | trip, release
    vref ->| ota |----->| ldo_pass |------------+--- MIM load
    1.2 V  +-----+      +----------+ fb (res_high_po divider)

2. Pins
=======

The IP has the pins listed in the table below. The analog top and the
conversion logic are delivered as two cells, joined by ``ring_logic``, the
ring after the logic's input cell.

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 22 40

   * - Pin
     - Direction
     - Width
     - Format
     - Description
   * - vdd, vss
     - supply
     -
     -
     - 2.7 V to 3.6 V supply and ground
   * - vccd
     - supply
     -
     -
     - 1.8 V logic rail
   * - vref
     - input
     -
     -
     - 1.2 V regulator reference
   * - clk
     - input
     - 1
     -
     - 1 MHz clock
   * - rst_n
     - input
     - 1
     -
     - reset, asserted asynchronously and released synchronously
   * - window_long
     - input
     - 1
     -
     - 1 selects the 256-cycle window, 0 the 32-cycle window
   * - trim_slope
     - input
     - 18
     - signed, 2^-16 C per count
     - slope of the trim line
   * - trim_offset
     - input
     - 16
     - signed, 2^-5 C
     - temperature at count 0
   * - trip, release
     - input
     - 9 each
     - signed, 1 C
     - shutdown and release thresholds
   * - count
     - output
     - 13
     - counts of a 256-cycle window
     - last count (a 32-cycle count times 8)
   * - temp
     - output
     - 12
     - signed, 0.125 C
     - last temperature, saturated
   * - eoc
     - output
     - 1
     -
     - high for one clk cycle when the outputs update
   * - shdn
     - output
     - 1
     -
     - shutdown flag
   * - fault
     - output
     - 1
     -
     - failed or implausible conversion, or stopped clock
   * - ring_logic
     - internal
     - 1
     -
     - ring clock from the analog top's input cell to the logic's ``ring``

3. Operating conditions
=======================

The IP is specified over the conditions in the table below. The corners of
sign-off are typical (tt, 27 C, 3.3 V), slow_cold (ss, -40 C, 2.7 V, resistors
and capacitors high, vccd 1.6 V) and fast_hot (ff, 125 C, 3.6 V, resistors
and capacitors low, vccd 1.95 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - Logic rail vccd
     - 1.6 V
     - 1.8 V
     - 1.95 V
   * - Reference vref
     -
     - 1.2 V
     -
   * - Clock clk
     -
     - 1 MHz
     -
   * - Junction temperature
     - -40 C
     -
     - 125 C
   * - Supply ramp at power-up
     - 1 us
     - 10 us
     -

4. Electrical characteristics
=============================

The table below gives every row of the specification after trim, with its
conditions, its limit and the figure of the sign-off run. Where a row runs at
several corners, the figures are given as typical / slow_cold / fast_hot. The
figures marked CI come from the whole ``signoff run`` of ``.ci/run`` in a
clean clone of main at 86d1ab3. The sense core (bias, stack, ring and buffer) is
simulated from its extracted layout with wiring capacitance, the regulator and
the logic's input cell from their schematics, and the logic through d_cosim
on Icarus. Figures marked model come from the model with its parameters set
by block runs of the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 20 26 12 24 18

   * - Parameter
     - Conditions
     - Limit
     - Figure
     - Source
   * - Error after trim
     - 0 C to 125 C at 2.7 V and 3.6 V, every corner, 256-cycle window, own trim
     - at most 3 C
     - 0.625 / 0.625 / 0.75 C
     - CI, extracted core (temperature_sweep)
   * - Reading of the whole circuit
     - typical, 0 C and 125 C, 256-cycle window, logic co-simulated
     - at most 3 C
     - 0.625 C at 0 C, 0.125 C at 125 C
     - CI, extracted core (conversion)
   * - Error after trim, wide range (stretch)
     - -40 C to 125 C at 2.7 V and 3.6 V, own trim
     - at most 3 C
     - 1.25 / 1.375 / 0.625 C
     - CI, model
   * - Error before trim
     - -40 C to 125 C at 2.7 V and 3.6 V, every corner read through the typical part's trim line
     -
     - 1.25 / +62.75 / -80.38 C
     - records, model (Section 8)
   * - Ring frequency change with supply
     - 2.7 V to 3.6 V against 3.3 V, 27 C
     - at most 0.5 %
     - 0.0031 / 0.0056 / 0.0067 %
     - CI, extracted core (supply_step)
   * - Ring frequency
     - 27 C, 3.3 V, typical
     -
     - 3.71 MHz
     - CI, extracted core (power_up)
   * - First count
     - 32-cycle window, count/8 against the ring frequency times 32 us
     - at most 2 counts
     - 0.28 / 0.14 / 0.10 counts
     - CI, extracted core (power_up)
   * - First valid EOC
     - after a 10 us supply ramp, 32-cycle window
     - at most 100 us
     - 79.5 / 79.5 / 79.5 us
     - CI, extracted core (power_up)
   * - Supply current
     - 3.3 V, 27 C, typical, ring running
     - at most 80 uA
     - 41.5 uA
     - CI, extracted core (supply_current)
   * - Bias start-up
     - 10 us supply ramp, current within 5%
     - at most 20 us
     - 10.0 / 10.0 / 5.8 us
     - CI, extracted core (bias_startup)
   * - Regulator phase margin
     - lightest and heaviest load
     - at least 50 deg
     - 56.5 / 56.0 / 57.7 deg
     - CI, schematic regulator with the extracted core's current
   * - Rail deviation under mismatch
     - 30 samples, slow_cold, 2.7 V, -40 C and 125 C
     - at most 2 %
     - 1.03 % worst of 60
     - CI, extracted core (rail_startup)
   * - Model frequency agreement
     - -40 C to 125 C, corner supply
     - at most 2 %
     - 0.147 / 0.147 / 0.233 %
     - CI, model against extracted core
   * - Model trimmed agreement (project's own)
     - 0 C and 125 C, each on its own trim
     - at most 0.5 C
     - 0.25 / 0.375 / 0.125 C
     - CI, model against extracted core
   * - Quantisation
     - one count at the fewest counts per degree, 256 and 32 cycles
     -
     - 0.24 / 0.31 / 0.20 C and 1.94 / 2.44 / 1.58 C
     - records, model
   * - Jitter, 3 sigma (estimate)
     - 256 and 32 cycles, from .noise
     -
     - 0.27 / 0.28 / 0.26 C and 0.34 / 0.36 / 0.33 C
     - records, model estimate
   * - Conversion time
     - 32-cycle and 256-cycle window
     -
     - 39 us and 263 us
     - CI, extracted core (power_up) and the sequence
   * - Logic bench
     - 393 cases, 2494 checks, against the model's arithmetic
     - 0 failures
     - 0 failures, 0 unknown outputs
     - CI, RTL in Icarus (logic_bench)
   * - Logic timing
     - routed, ss -40 C 1.60 V and ff -40 C 1.95 V, 5% derate
     - at least 0 ns
     - setup 14.70 ns, hold 0.114 ns
     - CI, OpenROAD (logic_flow)
   * - Routing violations
     - after detailed routing
     - 0
     - 0
     - CI, OpenROAD (logic_flow)

5. Conversion
=============

After reset the logic waits 40 clk cycles for the bias, the rail and the ring
to settle, and then converts without pause. Each conversion runs through the
states in the table below. ``window_long`` is sampled as the window opens.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - State
     - Length
     - Action
   * - SETTLE
     - 40 cycles, after reset only
     - Waits for the analog blocks to settle.
   * - CLEAR
     - 1 cycle
     - Clears the ring counter.
   * - WINDOW
     - 32 or 256 cycles
     - The counter counts ring edges.
   * - STOP
     - until the acknowledge falls, at most 8 cycles
     - The counter holds. A timeout gives count 0 and a fault.
   * - COMPUTE
     - 2 cycles
     - Scales a 32-cycle count by 8 and computes temperature and flags.
   * - EOC
     - 1 cycle
     - Outputs update and ``eoc`` pulses.

A conversion takes 39 clk cycles with the 32-cycle window and 263 cycles with
the 256-cycle window (power_up run of Section 8, EOC at 79.5 us, 118.5 us and
157.5 us). The first EOC after a 10 us supply ramp, with ``rst_n`` released at
the start of the ramp, arrives at 79.5 us.

The ring domain echoes its synchronised enable back to the clk domain as an
acknowledge. The acknowledge must rise within four clk cycles of the window's
start, counted on the ring side. The first flop of the clk-side synchroniser
must see it high at the fourth clk edge after the gate rises, so an
acknowledge that rises less than 4.0 us after the gate is in time. The ring's
own enable synchroniser raises it two ring edges after the ring starts, so a
steady ring above 0.5 MHz always meets the deadline. It must also fall in STOP
of the same conversion, so a ring that stops between windows can never hand
back an earlier count.

Temperature is offset + slope x count, with count in 256-cycle units, formed
in a 33-bit word of 2^-16 C. It is rounded half up to 0.125 C and saturated
to the 12-bit range of -256 C to +255.875 C, so it never wraps.

6. Shutdown flag and fault
==========================

``shdn`` is one stored state. It is set by reset, by any fault, by the
watchdog and by a reading at or above ``trip``, and only a fault-free reading
below ``release`` clears it. Setting is tested first, so it wins when
``release`` is not below ``trip``. Both compares take the rounded reading
before saturation. The hysteresis is ``trip`` - ``release``, set by the pins
in steps of 1 C. ``shdn`` is high from reset until the first valid reading
below ``release``.

``fault`` is raised, and ``shdn`` with it, for any of the conditions in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Cause
   * - Scaled count below 64 or above 4095
     - dead or far too fast ring
   * - 32-cycle count above 511
     - ring above about 16 MHz
   * - Acknowledge late or missing
     - ring stopped, or slower than about 0.5 MHz
   * - Wide result below -64 C or above +200 C
     - trim or ring out of range
   * - No window start for 8192 ring cycles
     - stopped clk (the ring-clocked watchdog)

The watchdog reaches ``shdn`` and ``fault`` without passing a clk flop, so a
stopped clock cannot hold the flag low. A dead ring, a stopped clock and a
ring far too fast all shut the power stage down.

7. Trim
=======

Each part is trimmed at 30 C and 100 C with vdd at 3.3 V and the 256-cycle
window. The trim count at each point is the mean of 16 windows, so it carries
a fraction. The trim codes follow from the two mean counts N30 and N100 as

::

    slope  = (100 - 30) / (N100 - N30)          in C per count
    trim_slope  = round(slope / 2^-16)
    trim_offset = round((30 - slope x N30) / 2^-5)

At the typical corner the extracted core gives N30 = 937.3 and
N100 = 640.3 (temperature_sweep of the CI run of Section 4), so that
trim_slope = -15448 and trim_offset = 8030.

8. Typical characteristics
==========================

The curves of this section come from runs of main at 174b581 (model records)
and 53146c7 (power-up), whose circuits, benches and model are those of the CI
run of Section 4. ``make model-records`` ran the
model bench at every corner at 2.7 V, 3.6 V and the corner's own supply, each
run taking its parameters from block simulations of the extracted sense core
and the regulator's schematic at that corner. ``signoff sim`` ran
``power_up`` at the typical corner, and ``doc/plots.py`` drew the curves.
``make plots`` repeats all three steps.

The ring frequency against temperature is shown below. The lines are the model
and the points are the extracted core, which the model bench runs as its
reference. The model reads 0.1% to 0.25% fast at every point.

.. image:: frequency_temperature.png
   :alt: ring frequency against temperature at the three corners

The reading error before and after trim, from the model records, is shown
below. Before trim every corner is read through the typical part's trim line,
which shows the process spread that the trim must take out. After trim each
corner is read through its own trim. Both are judged at floor and ceiling of
the reading through the logic's arithmetic. Below 0 C the fast part read
through the typical line lies outside the logic's -64 C range and faults, and
the curve gives its unsaturated error.

.. image:: trim_error.png
   :alt: reading error before and after trim against temperature

The model records give the figures in the table below, worst over both supply
ends.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model)
     - typical
     - slow_cold
     - fast_hot
   * - Highest ring frequency
     - 4.814 MHz
     - 3.787 MHz
     - 6.157 MHz
   * - Error before trim, -40 C to 125 C
     - 1.25 C
     - +62.75 C
     - -80.38 C
   * - Error after trim, 0 C to 125 C
     - 0.875 C
     - 1.000 C
     - -0.625 C
   * - Error after trim, -40 C to 125 C
     - 1.250 C
     - 1.375 C
     - -0.625 C
   * - Quantisation, 256 cycles
     - 0.242 C
     - 0.305 C
     - 0.198 C
   * - Quantisation, 32 cycles
     - 1.94 C
     - 2.44 C
     - 1.58 C
   * - Jitter estimate, 3 sigma, 256 cycles
     - 0.274 C
     - 0.285 C
     - 0.263 C
   * - Jitter estimate, 3 sigma, 32 cycles
     - 0.343 C
     - 0.356 C
     - 0.330 C

The jitter figure is an estimate from ``.noise`` of the ring cell's stage
current, because ngspice has no periodic noise analysis and its devices are
silent in transient. Flicker noise dominates it, so it depends on the 1 Hz
lower bound of the noise integral, and the pull-up and pull-down sides are
added, which bounds it from above.

The power-up of the whole circuit at the typical corner is shown below, with
``vreg`` and ``eoc`` against time from the start of the 10 us supply ramp. The
core is extracted and the logic co-simulated.

.. image:: power_up.png
   :alt: vreg and eoc through power-up

9. Layout
=========

The sense core is drawn by ``layout/sense_core.tcl`` with the kit's device
generators and is shown below. The ring lies across the top, with bias,
stack and buffer under it. The beta multiplier's pair is common-centroid and
its PMOS mirror interdigitated. The three ring stages stand between two dummy
loads at one 13 um pitch, each over its MIM load, and the ring's eight PMOS
mirror devices stand in one row with the diode and its copy in the middle and
each stage's pair placed symmetrically about them.

.. image:: sense_core_layout.png
   :alt: drawn sense core leaves

The leaves have the area and wiring capacitance in the table below, from the
extraction of the CI run at 86d1ab3.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Leaf
     - Area
     - Wiring capacitance
   * - bias
     - 5790 um2
     - 595 fF
   * - ring
     - 5470 um2
     - 235 fF
   * - ring_buffer
     - 120 um2
     - 21 fF
   * - vbe_stack
     - 101 um2
     - 4 fF

10. Verification
================

Sign-off runs two configurations. ``riotherm`` holds every row of the
specification and the rows of the project's own, with the sense core
extracted. ``sense_core`` judges the drawn core alone, with DRC, LVS,
extraction and one supply row. The logic is judged by ``logic_bench`` (a
self-checking cocotb bench against the model's arithmetic, with the reset
test in Icarus) and ``logic_flow`` (the kit's stock OpenROAD flow, routed, at
slow and fast corners with a 5% derate).

Four planted faults, each a slip a designer could make, are applied to a copy
of the project by sign-off and must each fail a row that passes without them.
They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - dead_startup
     - The start-up devices' gates tied to vss.
     - bias_startup
   * - short_bias_resistor
     - The beta multiplier's resistor at half its length.
     - bias_current
   * - open_degen_via
     - An open via in the converter's degeneration path of the drawn ring.
     - LVS of the ring
   * - release_at_or_below
     - The release compare taken at or below release.
     - logic_failures

With the short bias resistor the core current rises from 2.0 uA to 4.7 uA at
the typical corner (bias_startup). The model bench, run at 174b581 on a copy
with the patch applied and on main, gives a stack
voltage of 1.432 V at 30 C against 1.386 V and a ring frequency of 3.884 MHz
at 30 C against 3.665 MHz, so the fault moves the model's figures as well as
failing the bias row.

The CI run at 86d1ab3 ended with ``SIGNOFF PASS`` for both configurations.
Every row of the specification is built and met, and the pending list of
sign-off holds no row.
