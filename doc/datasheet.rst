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
current. Its source resistor is res_high_po in series with res_generic_po on
field oxide, so no junction leaks its current when hot, and the mix of the two
sets the curvature of the ring against temperature. The reading holds within
3 C after trim from -40 C to 165 C at the sign-off corners, which covers the
trip range of a PMIC. With slow transistors and low resistors the reading at
-40 C fails this 3 C.

The bias, stack, ring and buffer form one drawn macro, ``sense_core``, with a
``run`` input that stops the ring. A second copy of the macro can sit at the
power stage on the same rail, and the logic then alternates conversions
between the two channels, each on its own trim (Section 7).

The conversion logic runs on the 1.8 V logic rail. It counts ring edges over
32 or 256 cycles of the 1 MHz clock, maps the count to temperature through a
line set by two trim codes, asserts EOC once per conversion, and drives a
shutdown flag with hysteresis. A dead ring, a stopped clock and an
implausible count all raise the fault and shutdown outputs.

The block diagram below shows the signal path.

::

    vdd 2.7-3.6 V                                                     vccd 1.8 V
     |                                                                 |
    +----------------- sense_core, local -----------------+        +------------+
    | bias -> vbe_stack -> ring (starved, run) -> buffer  |--ring->| conversion |--> count, temp, channel
    +--+--------------------------------------^-----------+        | logic      |--> eoc, shdn, fault
       | iota                                 +------ run_local ---|            |
       v                                                           |            |
    +-----+ gate +----------+ vreg 1.8 V                           |            |
    | ota |----->| ldo_pass |---+--- MIM load                      |            |
    +-----+      +----------+   |                                  |            |
     ^ vref 1.2 V               | 1 mm                             |            |
                                v                                  |            |
    +----------------- sense_core, remote ----------------+        |            |
    | at the power stage                                  |--ring->|            |
    +-----------------------------------------^-----------+        +------------+
                                              +----- run_remote ------+   ^ clk, rst_n, remote_on,
                                                                          | window_long, trims, trip, release

2. Pins
=======

The IP has the pins listed in the table below, and the second sense point
adds those of Section 7. The analog top and the conversion logic are
delivered as two cells, joined by ``ring_logic``, the ring after the logic's
input cell.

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
   * - Junction temperature, reading within 3 C after trim, at the sign-off corners
     - -40 C
     -
     - 165 C
   * - Supply ramp at power-up, rst_n released at its start
     - 1 us
     - 10 us
     - 10 us
   * - Supply ramp at power-up, rst_n released once vdd is above 2.7 V
     - 1 us
     -
     -

4. Electrical characteristics
=============================

The table below gives every row of the specification after trim, with its
conditions, its limit and the figure of the sign-off run. Where a row runs at
several corners, the figures are given as typical / slow_cold / fast_hot. The
figures marked CI come from the whole ``signoff run`` of ``.ci/run`` in a
clean clone of main at de5332a. Both sense core macros are simulated from
their extracted layout with wiring capacitance, the regulator and the logic's
input cells from their schematics, and the logic through d_cosim on Icarus.
Figures marked model come from the model with its parameters set by block
runs of the same netlists.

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
     - 0.625 / 0.75 / 0.5 C
     - CI, extracted macros (temperature_sweep)
   * - Error after trim, hot end (project's own)
     - 150 C and 165 C at 2.7 V and 3.6 V, every corner, own trim
     - at most 3 C
     - 1.5 / 2.0 / 0.75 C
     - CI, extracted macros (temperature_sweep)
   * - Error after trim, cold end (project's own)
     - -40 C at 2.7 V and 3.6 V, every corner, own trim
     - at most 3 C
     - 1.5 / 1.25 / 1.625 C
     - CI, extracted macros (temperature_sweep)
   * - Reading of the whole circuit
     - typical, 0 C and 125 C, 256-cycle window, logic co-simulated
     - at most 3 C
     - 0.375 C at 0 C, 0.375 C at 125 C
     - CI, extracted macros (conversion)
   * - Error after trim, wide range (stretch)
     - -40 C to 125 C at 2.7 V and 3.6 V, own trim
     - at most 3 C
     - 1.375 / 1.25 / 1.625 C
     - CI, model
   * - Error before trim
     - -40 C to 125 C at 2.7 V and 3.6 V, every corner read through the typical part's trim line
     -
     - -1.38 / +70.88 / -98.38 C
     - records, model (Section 9)
   * - Ring frequency change with supply
     - 2.7 V to 3.6 V against 3.3 V, 27 C
     - at most 0.5 %
     - 0.0068 / 0.0057 / 0.0021 %
     - CI, extracted macros (supply_step)
   * - Ring frequency
     - 27 C, 3.3 V, typical
     -
     - 3.55 MHz
     - CI, extracted macros (power_up)
   * - First count
     - 32-cycle window, count/8 against the ring frequency times 32 us
     - at most 2 counts
     - 0.65 / 0.15 / 0.22 counts
     - CI, extracted macros (power_up)
   * - First window against the settled ring (project's own)
     - 32-cycle window, after a 10 us ramp and after a 100 us ramp released at 2.7 V
     - at most 0.1 %
     - 0.0002 / 0.0011 / 0.0006 % and 0.0006 / 0.00005 / 0.0019 %
     - CI, extracted macros (power_up)
   * - First reading (project's own)
     - 32-cycle window through the part's own trim, both ramps
     - at most 5 C
     - 1.25 / 1.5 / 0.625 C for both ramps
     - CI, extracted macros (power_up)
   * - First valid EOC
     - after a 10 us supply ramp, 32-cycle window
     - at most 100 us
     - 79.5 / 79.5 / 79.5 us
     - CI, extracted macros (power_up)
   * - Supply current
     - 3.3 V, 27 C, typical, ring running, remote_on low and high
     - at most 80 uA
     - 58.1 uA and 58.6 uA
     - CI, extracted macros (supply_current)
   * - Bias start-up
     - 10 us supply ramp, current within 5%
     - at most 20 us
     - 6.7 / 8.0 / 10.0 us
     - CI, extracted macro (bias_startup)
   * - Regulator phase margin
     - lightest and heaviest load
     - at least 50 deg
     - 55.9 / 58.2 / 53.2 deg
     - CI, schematic regulator with the extracted macro's current
   * - Rail deviation under mismatch
     - 30 samples, slow_cold, 2.7 V, -40 C and 125 C
     - at most 2 %
     - 1.19 % worst of 60
     - CI, extracted macros (rail_startup)
   * - Model frequency agreement
     - -40 C to 125 C, corner supply
     - at most 2 %
     - 0.033 / 0.034 / 0.033 %
     - CI, model against extracted macros
   * - Model trimmed agreement (project's own)
     - 0 C and 125 C, each on its own trim
     - at most 0.5 C
     - 0.125 / 0 / 0.125 C
     - CI, model against extracted macros
   * - Quantisation
     - one count at the fewest counts per degree, 256 and 32 cycles
     -
     - 0.24 / 0.32 / 0.18 C and 1.92 / 2.56 / 1.44 C
     - records, model
   * - Jitter, 3 sigma (estimate)
     - 256 and 32 cycles, from .noise
     -
     - 0.24 / 0.26 / 0.23 C and 0.31 / 0.33 / 0.29 C
     - records, model estimate
   * - Conversion time
     - 32-cycle and 256-cycle window
     -
     - 39 us and 263 us
     - CI, extracted macros (power_up) and the sequence
   * - Logic bench
     - 432 cases, 4684 checks, against the model's arithmetic
     - 0 failures
     - 0 failures, 0 unknown outputs
     - CI, RTL in Icarus (logic_bench)
   * - Logic timing
     - routed, ss -40 C 1.60 V and ff -40 C 1.95 V, 5% derate, clk and both ring clocks
     - at least 0 ns
     - setup 14.59 ns, hold 0.123 ns
     - CI, OpenROAD (logic_flow)
   * - Routing violations
     - after detailed routing
     - 0
     - 0
     - CI, OpenROAD (logic_flow)

The second sense point is judged by the rows in the table below, from the
same run.

.. list-table::
   :header-rows: 1
   :widths: 20 26 12 24 18

   * - Parameter
     - Conditions
     - Limit
     - Figure
     - Source
   * - Rail through a channel swap
     - deviation of either core's rail over 10 us after each swap from its mean before it, one swap phase
     - at most 2 %
     - 1.55 / 1.54 / 1.06 %
     - CI, extracted macros (swap)
   * - Frequency at the window's opening
     - 8 ring cycles from 4 clk cycles after a swap, against the settled ring, one swap phase
     - at most 0.1 %
     - 0.027 / 0.0043 / 0.0047 %
     - CI, extracted macros (swap)
   * - Rail through a hot swap
     - as above, the remote macro stepping as at 150 C and the local as at 60 C
     - at most 2 %
     - 1.49 / 1.40 / 1.77 %
     - CI, extracted macros (swap_hot)
   * - Frequency at the window's opening, hot swap
     - as above
     - at most 0.1 %
     - 0.025 / 0.0056 / 0.0054 %
     - CI, extracted macros (swap_hot)
   * - Rail through a swap under mismatch
     - deviation from 1.8 V over 10 us after the swap, one swap phase, 30 samples, slow_cold, 2.7 V, -40 C and 125 C
     - at most 2 %
     - 0.80 % to 2.42 % with 4 of 60 over, and at other phases over 2 % at 125 C with no mismatch, not met (pending)
     - CI, extracted macros (rail_startup)
   * - First ring edge after run rises
     - macro alone, at the logic input
     - at most 1 us
     - 0.107 / 0.101 / 0.150 us
     - CI, extracted macro (ring_run)
   * - Frequency at the window's opening after run rises
     - 8 ring cycles from 4 clk cycles after run rises
     - at most 0.1 %
     - 0.00001 / 0.0019 / 0.0116 %
     - CI, extracted macro (ring_run)
   * - Run switch leakage
     - share of the starving current, fast_hot
     - at most 0.01 %
     - 0.00084 %
     - CI, extracted macro (ring_run)
   * - Ring with run undriven
     - ring edges from 10 us on
     - 0
     - 0 / 0 / 0
     - CI, extracted macro (ring_run)
   * - Remote channel, error after trim
     - 0 C to 125 C and 150 C to 165 C, 2.7 V and 3.6 V, typical, local stopped
     - at most 3 C
     - 0.75 C and 1.625 C
     - CI, extracted macros (remote_sweep)
   * - Remote reading of the whole circuit
     - typical, 0 C and 125 C, remote 256-cycle window, local 32-cycle
     - at most 3 C
     - 0.125 C at 0 C, 0.5 C at 125 C
     - CI, extracted macros (conversion_remote)
   * - Remote first count
     - remote_on high, 10 us ramp, count/8 against the ring's second window
     - at most 2 counts
     - 0.31 / 0.12 / 0.25 counts
     - CI, extracted macros (power_up_remote)
   * - Remote first window against its second
     - remote_on high, 10 us ramp
     - at most 0.1 %
     - 0.00004 / 0.00014 / 0.0001 %
     - CI, extracted macros (power_up_remote)
   * - Remote first reading
     - remote_on high, 10 us ramp, remote trim
     - at most 5 C
     - 0.625 / 1.5 / 0.75 C
     - CI, extracted macros (power_up_remote)
   * - shdn and fault with remote_on high
     - shdn against its rule through the remote's first EOC, fault at that EOC
     - 0
     - 0 and 0 at every corner
     - CI, extracted macros (power_up_remote)
   * - Peak rail with remote_on high
     - either core through the power-up
     - at most 1.95 V
     - 1.808 / 1.808 / 1.810 V
     - CI, extracted macros (power_up_remote)
   * - Ring clock timing
     - each ring clock's own paths, routed, slow and fast with a 5% derate
     - at least 0 ns
     - local 14.61 ns and 0.207 ns, remote 14.59 ns and 0.208 ns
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
the 256-cycle window (power_up run of Section 9, EOC at 79.5 us, 118.5 us and
157.5 us). The first EOC after a 10 us supply ramp, with ``rst_n`` released at
the start of the ramp, arrives at 79.5 us.

The first window opens 42 to 43 clk cycles after ``rst_n`` is released,
whatever the supply is doing, so the bias, the rail and the ring must have
settled by then. ``rst_n`` may therefore be released at the start of a supply
ramp of at most 10 us, and otherwise only after vdd has reached 2.7 V.
Released at the start of a 33 us ramp, the first window at slow_cold runs 8.1%
slow and the part reads -15.4 C at -40 C with no fault (record
power_up_ramp_33us of ``make crossings`` on main at 234842d, a commit of the
hot-end repair that was lost before it landed, extracted core).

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

7. Second sense point
=====================

A second copy of the sense core, ``remote``, is placed at the power stage,
about 1 mm from the ``local`` copy beside the logic and the regulator. Both
run from ``vdd`` and from the one ``vreg``, and the remote's bias output sinks
into a dummy diode of the OTA's input size, so both carry the same currents.
Each copy is one drawn macro with a ``run`` input on the logic rail. With
``run`` low the ring stops with every node high while its bias and stack stay
on, and a weak pull-down inside the macro stops the ring when ``run`` is
undriven.

The logic gains the pins in the table below. ``remote_on`` is sampled at
reset only. With it low the remote ring never runs and the IP behaves exactly
as in Sections 5 and 6.

.. list-table::
   :header-rows: 1
   :widths: 24 12 8 56

   * - Pin
     - Direction
     - Width
     - Description
   * - ring_remote
     - internal
     - 1
     - remote ring from the analog top's input cell to the logic
   * - remote_on
     - input
     - 1
     - 1 alternates local and remote conversions, sampled at reset
   * - trim_slope_remote, trim_offset_remote
     - input
     - 18, 16
     - the remote channel's trim, in the formats of the local trim
   * - run_local, run_remote
     - internal
     - 1 each
     - run inputs of the two macros, from the logic
   * - channel
     - output
     - 1
     - channel of the outputs updated at the last EOC (0 local, 1 remote)

With ``remote_on`` high the conversions alternate local and remote. Exactly
one ring runs at a time, because two rings of one design on one rail near the
same frequency would pull each other through the rail's ripple. Once STOP has
taken a count, ``run`` passes to the other ring on one clk edge, so one
``run`` is always high, and COMPUTE, EOC and CLEAR give the new ring four clk
cycles before its window opens. ``window_long`` is sampled as each window
opens, so the two channels may use different windows. With the 32-cycle
window on both, each channel is updated every 78 us, and with the 256-cycle
window every 526 us, well inside a power stage's thermal time constant. After
a 10 us supply ramp the first EOC is the local's at 79.5 us and the remote's
first follows at 118.5 us.

Each channel has its own ring counter, enable synchroniser, acknowledge,
watchdog and stored shutdown state, and is read through its own trim codes.
Each is trimmed at 30 C and 100 C with ``remote_on`` high, in the mode in
which it will run. ``shdn`` and ``fault`` are the OR of both channels and both
watchdogs, so the flag follows the hotter point. With ``remote_on`` high,
``shdn`` stays high after power-up until the remote's first valid reading
below ``release``, at 118.5 us after a 10 us ramp with the 32-cycle window. A
dead remote ring or an open ``run_remote`` route fails the remote's
acknowledge and raises ``fault`` and ``shdn``. Since one ``run`` is always
high, a stopped clk leaves one ring running, and that ring's watchdog raises
``shdn``.

A swap is a load step on ``vreg``. The stopping ring charges its nodes high
and the starting one holds two of its nodes against their sinks for about
0.1 us, which the loop cannot follow, so the 12.6 pF stacked over the load
capacitor takes the charge (design failure note 8.2). The swap comes on a clk
edge, which meets the stopping ring at any point of its cycle, and the dip
depends on that phase. Where ``run`` falls while the stopping ring's first
stage is mid-swing, that stage rests mid-rail and draws current until the
delayed hold pulls it high, while the other ring starts. At some phases the
dip exceeds 2% at fast_hot, and at the slow corner at 125 C with no
mismatch. The swap benches swap at fixed instants, so each meets one phase of
each ring, and the figures of Section 4 hold for that phase alone. Under
mismatch at slow_cold and -40 C, 4 of 60 samples exceed 2% from 1.8 V at that
phase. Where the remote runs hot, its macro draws less than the local one in
both states, and each swap steps the load by the difference.

The second macro adds 10,281 um2 and a dummy diode. The supply current is
58.1 uA with ``remote_on`` low and 58.6 uA with it high at 3.3 V, 27 C and
typical, since one ring runs in either mode and the stopped macro still draws
its converter and copy currents (supply_current, CI run of Section 4). Each channel's
accuracy is shown on transistors with both macros at one temperature, since
ngspice applies one temperature to a whole run. The gradient cases run in the
logic bench with ring frequencies from the model. With the remote at 150 C
and the local at 60 C, ``shdn`` is set by the remote's reading alone with
``fault`` low, and it clears only after both channels have read below
``release``, whichever channel heats or cools first (case remote_gradient,
no failure in the CI run of Section 4).

8. Trim
=======

Each part is trimmed at 30 C and 100 C with vdd at 3.3 V and the 256-cycle
window, and with the second sense point each channel is trimmed on its own,
with ``remote_on`` high. The trim count at each point is the mean of 16 windows, so it carries
a fraction. The trim codes follow from the two mean counts N30 and N100 as

::

    slope  = (100 - 30) / (N100 - N30)          in C per count
    trim_slope  = round(slope / 2^-16)
    trim_offset = round((30 - slope x N30) / 2^-5)

At the typical corner the extracted macro gives N30 = 896.77 and
N100 = 605.73 (temperature_sweep of the CI run of Section 4), so that
trim_slope = -15763 and trim_offset = 7862.

9. Typical characteristics
==========================

The curves and the model records of this section come from ``make plots``
on main at 2305329, a commit of the hot-end repair that was lost before it
landed, with one sense core and the regulator's load before the stacked
capacitor. They were not redrawn for the second sense point. The clean-clone
run at e264e8f, which landed in its place, gave every CI figure of that
commit. ``make model-records`` ran the
model bench at every corner at 2.7 V, 3.6 V and the corner's own supply, each
run taking its parameters from block simulations of the extracted sense core
and the regulator's schematic at that corner. ``signoff sim`` ran
``power_up`` at the typical corner, and ``doc/plots.py`` drew the curves.
``make plots`` repeats all three steps.

The ring frequency against temperature is shown below. The lines are the model
and the points are the extracted core, which the model bench runs as its
reference. The model agreed with the extracted core within 0.034% at every
point then, and agrees within 0.034% in the CI run of Section 4.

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
     - 4.674 MHz
     - 3.503 MHz
     - 6.257 MHz
   * - Error before trim, -40 C to 125 C
     - -1.38 C
     - +70.88 C
     - -98.38 C
   * - Error after trim, 0 C to 125 C
     - 0.750 C
     - 0.750 C
     - 0.500 C
   * - Error after trim, -40 C to 125 C
     - -1.375 C
     - -1.125 C
     - -1.500 C
   * - Quantisation, 256 cycles
     - 0.241 C
     - 0.320 C
     - 0.180 C
   * - Quantisation, 32 cycles
     - 1.92 C
     - 2.56 C
     - 1.44 C
   * - Jitter estimate, 3 sigma, 256 cycles
     - 0.242 C
     - 0.260 C
     - 0.227 C
   * - Jitter estimate, 3 sigma, 32 cycles
     - 0.305 C
     - 0.327 C
     - 0.285 C

The jitter figure is an estimate from ``.noise`` of the stage current at an
operating point of the analog top, with the real bias, stack, regulator and
buffer, because ngspice has no periodic noise analysis and its devices are
silent in transient. Flicker noise dominates it, so it depends on the 1 Hz
lower bound of the noise integral. It leaves out the noise of the switching
devices at each edge and the noise on vreg and vcs mixed by the ring's own
ripple, so it is an estimate and not a bound of the jitter.

The power-up of the whole circuit at the typical corner is shown below, with
``vreg`` and ``eoc`` against time from the start of the 10 us supply ramp. The
core is extracted and the logic co-simulated.

.. image:: power_up.png
   :alt: vreg and eoc through power-up

10. Layout
==========

The sense core is one macro, drawn by ``layout/sense_core.tcl`` with the
kit's device generators and shown below. The ring keeps its own origin on the
right. Left to right it holds the source resistors (a 17-finger
res_generic_po snake and a 3-finger res_high_po snake), the converter and its
NMOS diode, and one row of five equal columns at a 13 um pitch: the dummy
load on ring1, stages 1 to 3, and the dummy load on ring2, each over its MIM
load. The ring's eight 16/4 PMOS mirror devices stand in one row above the
stages, with the diode and its copy in the middle and each stage's pair placed
symmetrically about them, and the run control sits above the mirror. The bias
stands left of the ring across a routing gap. Its mirror units form a
three-by-six array in which MP1 and MP2 make a cross-coupled quad about the
MP3 pair. The stack sits above the converter and the buffer under the right
end of the row. A p-tap ring on vss closes the macro, and the pins ``vdd``,
``vss``, ``vreg``, ``run``, ``ring_out`` and ``iota`` cross it to the edge.

.. image:: sense_core_layout.png
   :alt: drawn sense core macro

The macro is 177.5 um by 57.6 um, 10,281 um2 as the CI run of Section 4
extracted it, and the bias within it 3,480 um2. The second sense point adds one more macro and the dummy diode
of its bias output.

11. Verification
================

Sign-off runs two configurations. ``riotherm`` holds every row of the
specification and the rows of the project's own, with both sense core macros
extracted. ``sense_core`` judges the drawn macro alone, with DRC, LVS,
extraction and one supply row. The logic is judged by ``logic_bench`` (a
self-checking cocotb bench against the model's arithmetic, with the reset
test in Icarus) and ``logic_flow`` (the kit's stock OpenROAD flow, routed, at
slow and fast corners with a 5% derate).

Five planted faults, each a slip a designer could make, are applied to a copy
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
     - LVS of the sense_core macro
   * - release_at_or_below
     - The release compare taken at or below release.
     - logic_failures
   * - remote_state_left_out
     - The remote's stored shutdown state left out of shdn.
     - logic_failures

With the short bias resistor the core current rose from 2.0 uA to 4.7 uA at
the typical corner (bias_startup). The model bench at the typical corner, run
at 2305329 (Section 9) with the patch applied and without it, gave a stack
voltage of
1.432 V at 30 C against 1.386 V and a ring frequency of 3.731 MHz at 30 C
against 3.513 MHz, so the fault moves the model's figures as well as failing
the bias row.

The CI run of Section 4 ended with ``SIGNOFF PASS`` for sense_core. For
riotherm every row of the specification is built and met, and one row of the
project's own, swap_rail_mismatch, is not met at either temperature (Sections 4
and 7). It stands in the pending list of sign-off, so that configuration ends
with ``SIGNOFF OPEN``.
