=========================
Riotherm design failures
=========================

1. Bias
=======

1.1 Start-up pull-up with no model
----------------------------------

The start-up pull-up was first drawn as one pfet_g5v0d10v5 of W = 0.5 um and
L = 50 um. ngspice stopped with "could not find a valid modelname", because
the kit's 5 V devices are binned only up to L = 20 um. The pull-up is now
three L = 20 um devices in series.

1.2 Core current four times too high
------------------------------------

With RB at 20 um of res_high_po_0p35 the stack currents came out at 8 uA
instead of 2 uA (bias_startup, typical). The MN2 to MN1 ratio of 4 puts the
core in moderate inversion, where the current falls roughly as 1/RB. RB is
now 57 um long, for 2.01 uA at typical, 1.33 uA at slow_cold and 2.80 uA at
fast_hot.

1.3 Start-up kept re-engaging at slow and cold
----------------------------------------------

At ss, -40 C and 3.6 V the start-up never released. MS2 was a 4/2 copy of MN1,
so it sank only the core branch current (0.84 uA), while the three-part
pull-up sourced 0.84 uA at that supply. ns therefore sat near the threshold of
MS3 and MS4, and the start-up switched in and out at about 8.8 MHz. The stack
current swung up to 0.58 uA peak to peak and settle_us read 59.975, but the
band rows passed on the mean. MS2 is now 8/1, four times the W/L of MN1, and
the pull-up is five 0.42/20 units, which pass at most 0.43 uA. After start ns
stays below 10 mV at every corner and supply end, and the ripple reads below
1e-4 uA.

The long run of bias_startup steps 10 us at a time, and those steps held the
slow-ramp and zero-state copies on the unstable point between the swings,
so they showed no ripple. A pulse on an unused node now forces 5 ns steps over
the last 10 us of that run, where the old design reads 0.58 uA.

1.4 Core current spread under mismatch
--------------------------------------

Over 30 samples at slow_cold the stack currents ran from 0.91 uA to 1.89 uA
(sigma 16%). A gate offset of 1 mV on each device in turn put most of the
spread in the PMOS mirror, not in the 1:4 pair. The 4/2 PMOS units ran at a
gm/ID of 14 /V, and MP2 alone gave 11% sigma, MP1 5.5% and each output 4.1%,
against 5.4% from MN1. The mirror units are now 4/8 (gm/ID 7.4 /V, four times
the area), each output is two repeated units, and the pair and MN3 use 8/4
units. The estimate falls to 4.6% at slow_cold and 2.6% at fast_hot. Over 30
samples at both supply ends the currents run from 1.24 uA to 1.59 uA at
slow_cold and from 2.73 uA to 3.17 uA at fast_hot. MPB is now 2/20 so that
the longer mirror keeps 0.19 V above Vdsat at slow_cold and 2.7 V.

2. Ring
=======

2.1 Converter in triode at slow and cold
----------------------------------------

With a 2/2 pfet_01v8_lvt diode and a 2/2 converter, the converter kept 0.09 V
of VDS against a Vdsat of 0.16 V at ss, -40 C with vreg at 1.764 V. A 16/1 lvt
diode and a 0.7/4 converter leave 0.19 V above saturation there.

2.2 Poly-only source resistor bent the curve
--------------------------------------------

With all of Rs in res_high_po and weak switches, the error after trim was
+4.0 C at 0 C and +2.8 C at 125 C. The switch delay falls with temperature, so
frequency per unit current rises about 0.15 %/K. Most of Rs is now
res_generic_nd, whose positive temperature coefficient cancels that term,
and 45 squares of res_high_po set the fine balance.

2.3 Strong switches cannot be corrected
---------------------------------------

With strong switches the swing term grows as the thresholds fall, so frequency
per unit current falls with temperature. Every kit resistor has a positive
temperature coefficient, so no mix of them cancels that. The switches are kept
weak (pfet 2/0.5, nfet 0.42/0.5).

2.4 Weak-inversion converter left an S-shaped error
---------------------------------------------------

A converter in weak inversion follows ln I in its VGS and flattens the current
when hot, which left about 1.3 C of S-shaped error. The 0.7/4 converter runs in
strong inversion.

2.5 Correction current rejected
-------------------------------

A subthreshold PMOS from vreg into the Rs node cancelled the 125 C error at
the typical corner, but its current moved about tenfold at fast_hot. It was
removed.

2.6 Mirror width sets the curvature
-----------------------------------

Drawing the starving PMOS as four 4/1 devices in place of one 16/1 moved the
fast_hot error at 125 C from -0.95 C to -2.0 C, through the narrow-width model
bin. The layout must keep 16 um wide devices or fingers, or the curvature must
be measured again.

2.7 Degeneration leaked to the substrate when hot
-------------------------------------------------

Above 125 C the 1000 um2 res_generic_nd took a growing share of the
converter's current into the substrate through its junctions (1.4% at 125 C,
11% at 150 C and 30% at 165 C at typical), so the ring ran fast and the
trimmed reading fell 4 C low at 150 C and 12.4 C low at 165 C. The diffusion
is replaced by res_generic_po (W = 0.5 um, L = 770 um, 84 kohm), which lies
on field oxide and has no junction. ring_margin now prints the leakage share,
0.012% at fast_hot and 165 C on the schematic.

2.8 Field poly alone bowed the curve
------------------------------------

The generic poly has a temperature coefficient of about 0.95e-3/K against
1.55e-3/K for the diffusion, so with the old 45 squares of res_high_po the
trimmed error bowed upward at both ends: +4.6 C at -40 C and +3.3 C at 165 C
at typical, and +6.4 C at -40 C at sf. These figures and those of notes 2.9
and 2.10 come from a scope run outside the project, in which the schematic
ring cell with its bias and stack ran on a 1.8 V source through 1 ohm, read
by mean counts at -40, 0, 30, 60, 100, 125, 150 and 165 C at all five process
corners. The bow is taken out by the longer mirror and switches of notes 2.9
and 2.10 and by 108 squares of res_high_po, whose lower coefficient sets the
balance.

2.9 Mirror copies ran high in weak inversion
--------------------------------------------

At fs the lvt mirror diode fell into weak inversion when hot (0.141 V of VSG
at 125 C), where drain-induced barrier lowering let the copies, at a far
larger VSD than the diode, carry up to 13% more current than the converter
at 165 C. The reading fell 3.5 C low at 125 C and 25 C low at 165 C. The
mirror was tried in these forms:

- 16/2: -9.3 C at 165 C at fs.
- 16/4: -4.4 C at 165 C at fs, and the converter keeps 0.10 V above Vdsat at
  slow_cold against 0.20 V at 16/1.
- 16/6 and 16/8: the kit's lvt model stops at 165 C with a negative vsat.
- Two 16/4 in series: +5.0 C at -40 C at typical and +9.1 C at sf.
- 4/4: -2.3 C at 165 C at fs, but +10.7 C at -40 C at sf, where the
  converter is pushed into triode.
- Decoupling of pbias and nbias by 1 pF: no change.

The mirror is now 16/4. A smaller diode VSG when cold and a larger one when
hot pull against each other, so the converter's headroom at slow_cold falls
short of the 0.15 V budget of the design (note 2.11).

2.10 PMOS switch length
-----------------------

With the 16/4 mirror, 2/0.5 switches and all of Rs in generic poly, the fs
reading still fell 4.4 C low at 165 C and the sf reading rose 2.7 C at
-40 C. With 2/1 switches and 120 squares of res_high_po the scope run of
note 2.8 gives -2.8 C at 165 C at fs, and +1.3 C at -40 C and +2.6 C at
165 C at sf.

2.12 Ring slowed by the longer devices
-------------------------------------

The 16/4 mirror and the 2/1 switches add capacitance at the stage sources,
and the extracted ring fell to 3.35 MHz at 27 C (power_up at typical). Both
source resistors are now 10% shorter, which raises the converter current by
the same share and brings the ring to 3.5 MHz at 30 C, with the balance of
the two resistors unchanged.

2.11 Converter headroom below its budget
----------------------------------------

The 16/4 mirror diode needs about 0.1 V more VSG than the 16/1 diode when
cold. With the rail 2% low the converter keeps 0.096 V above Vdsat at
slow_cold and 0.080 V at slow_passive_low (ring_margin on the schematic),
against the 0.15 V of the design's budget and 0.20 V before. The degeneration
sets the current, so the trimmed error holds at -40 C at every corner
(cold_error). The headroom stays recorded at the crossings, and a converter
folded through a cascoded mirror is the repair if a later build needs the
margin.

3. Regulator
============

3.1 Feedback sign
-----------------

With the PMOS pass device, the divider tap on the OTA's inverting input gave
positive feedback. The tap now returns to the non-inverting input.

3.2 Dominant pole at the gate
----------------------------

With the divider alone, the output pole sits near 35 kHz, and a dominant pole
at the pass gate below it would need nanofarads. The loop uses cascode
compensation from vreg to the OTA's fold node (port comp).

3.3 Inner loop unstable
-----------------------

With cascode compensation alone, the inner loop had -6 degrees of margin near
10 MHz, because the fold node's gm over the compensation capacitor sat below
that crossover. A capacitor from the pass gate to vdd and 2.5 times the
cascode current fixed it.

3.4 Headroom at the extremes
----------------------------

The first sizes left the top mirror in triode at ss and the output cascode in
triode at ff with the divider load, where the DC gain fell to 58 dB. Wider
mirror devices and retuned bias diodes keep every device at least 0.17 V above
Vdsat at ss, -40 C and 2.7 V.

3.5 Slow start-up
-----------------

The rail took about 30 us to settle at slow_cold, set by the tail current
over the capacitors. A degenerated input pair with a 2 uA tail halved it.

3.6 Rail offset under mismatch
------------------------------

The first sign-off run missed the rail_mismatch row: over 30 samples at
slow_cold, at -40 C and 125 C, vreg spread from 1.757 V to 1.863 V (3.5% at
worst), almost all of it DC offset. Switching mismatch off one group at a time
showed the PMOS mirror (14.9 mV sigma at vreg) and the fold sinks (11.8 mV)
dominant, because the degenerated input pair refers their current errors to
the input with little gm. The mirror is now 18/12, the sinks and bias mirrors
L = 20 um, the input pair eight 20/2 units and the divider units 1.41/104. The
spread is 1.786 V to 1.815 V (0.82% at worst). Removing the degeneration
instead doubled the unity-gain frequency and cut the phase margin to 35
degrees, so it stays.

3.7 Phase margin with every loop open
-------------------------------------

The probe at the pass gate opens the main loop and the inner cascode loop at
once, so it sees the sum of their return ratios. With the divider alone at
fast_hot, the inner loop by itself crossed at 0.36 MHz with 97 degrees, but
the main loop's unity-gain frequency of 0.26 MHz sat too close below it. The
sum crossed at 0.51 MHz with 53.1 degrees. The divider load is the worst
case because the pass device's gm, and with it the inner crossing, is
lowest there. With the heavy load the fold node (gm of M6 over CC) is the
next limit.

CC is now three units and CG five. The larger CC lowers the main unity-gain
frequency to 0.11 to 0.19 MHz, and the larger CG holds the inner crossing
near where it was. The worst margin is 56.3 degrees (slow_cold, heavy load,
gate probe), and the heavy-load crossing at the gate fell from 0.81 MHz to
0.67 MHz. A fold current of 4 uA in M3 and M4 gained 3 to 4 degrees, but it
cost 2 uA of supply and 2 dB of gain, so it was not kept. The larger
capacitors slow the start-up at slow_cold, where vreg now comes within 0.3%
of 1.8 V at 29 us after a 10 us ramp instead of 22 us.

3.8 Output cascode at fast and hot
----------------------------------

With the divider alone at fast_hot, the pass gate sits 0.92 V below vdd, and
that drop must hold both M8 and M10. The cascode bias vcp came from MB5, a
narrow, long and strongly inverted diode whose VSG grows much faster from
slow_cold to fast_hot than that of M10. M8 then took 0.81 V and M10 was left
30 mV inside triode (regulator_op, schematic, m10_margin_v = -0.030 V), and
the DC gain there fell to 80 dB. Resizing MB5 only moved the headroom between
corners, because every size that gave M10 margin at fast_hot took M7 and M8
below the 150 mV that slow_cold needs.

vcp now comes from a stack that tracks M10. MB8 is a diode-connected copy of
M10 at its current density, so vcp sits one M10 VSG below vcx, and t1 and t2
follow vcx. MB9 sets the drop from vdd to vcx. It shares the gate of MB5, now
a strongly inverted 0.5/12 diode on its own half-unit sink, and is 1.14 times
as wide at the same current, so it runs in triode and its drop is a fixed
share of MB5's overdrive, which follows the Vdsat of M7 and M8. With the worse
of the two loads (regulator_op, schematic), M10 keeps 0.071 V above Vdsat at
fast_hot, 0.075 V at fast_hot and 2.7 V and 0.180 V at fast_passive_high, and
M7 and M8 keep 0.167 V at slow_cold, 0.173 V at slow_cold and 3.6 V and
0.199 V at slow_passive_low. The DC loop gain at fast_hot rose to 94.7 dB
(regulator_loop, extracted core).

The width ratio of MB9 to MB5 is the one setting, and its window is narrow.
At 1.10 M10 keeps 16 mV at fast_hot, and at 1.20 M8 keeps 131 mV at
slow_cold. It must be swept again whenever M7, M8, M10 or the pass device
change.

3.9 Cascode bias drops that followed the bias current
-----------------------------------------------------

Two first forms of the tracking stack missed. In both, MB8 was the M10 copy
that the design keeps. With the top device gated from vcp (a Sooch stack) or
with a res_high_po resistor in its place, the drop to vcx grew 2.14 to 2.3
times from slow_cold to fast_hot, close to the bias current's own ratio of
2.33. M8 allows a drop from 0.33 V (150 mV over its Vdsat of 0.18 V at
slow_cold) to 0.73 V (50 mV on M10 at fast_hot), a ratio of 2.2, so no size
met both ends. A 0.5/12 Sooch device gave 0.393 V and 0.852 V, with M10 97 mV
inside triode, and 1200 um of 0.35 um res_high_po gave 0.362 V and 0.766 V,
with 18 mV on M10. These came from a sizing sweep of operating points on the
schematic OTA and pass device, divider alone and a 25 uA sink. Gating the top
device from a diode of its own brought the ratio to 2.08, inside the window.

4. Benches
==========

4.1 Logic left unknown by a reset held from time zero
-----------------------------------------------------

In the first power_up run, rst_n was low from time zero and rose at 0.2 us.
The co-simulated logic never saw the low level as an event, so no register
was reset, the watchdog alarm stayed unknown and the first EOC carried a false
fault. The benches now hold rst_n high for 50 ns and then pull it low, so the
reset reaches the logic as an edge.

4.2 A dead bias voided its own bench
------------------------------------

bias_startup first stopped with an error when the core did not start, so a
bias with no start-up gave no figure at all instead of a failing one. The
bench now reports a core that never starts as settling no sooner than the end
of its 60 us run, with its current, which fails the band rows.

4.3 A schematic fault on a drawn cell
-------------------------------------

The dead_startup fault first tied the gates of MS3 and MS4 to vss in the
schematic alone. Once the bias was drawn, the benches simulated its extracted
layout, which still had its start-up, and the layout no longer matched the
changed schematic. signoff then lost the inner net names, the .ic line of
bias_startup failed, and the fault was not caught. The fault now ties the two
gates in the schematic and in the layout script alike.

4.4 Stale trim codes in power_up
--------------------------------

power_up carried trim codes typed in from an earlier build (-14354 and 8014)
and saved neither ``temp`` nor ``shdn``. The part's own codes at typical are
-15448 and 8030. Through the stale line the first counts of the typical part
at 27 C (944 or 952, from the settled ring of the typical power_up run) read
43.625 C or 41.875 C, and the range faults behind ``eoc_fault`` were judged on
that line. The bench now trims the part at run time from the temperature
sweep on the same netlist, as conversion does, and checks ``temp`` and
``shdn`` at the first EOC.

4.5 First conversion during a slow ramp
---------------------------------------

The first window opens 42 clk cycles after ``rst_n`` is released, with no
regard to the supply. With ``rst_n`` released at the start of a 33 us ramp at
slow_cold (record power_up_ramp_33us, extracted core, on the ring before the
hot-end repair), the first window's mean ring frequency is 7.36% below the
settled ring, the first count is 10.1 counts low, and the part reads -15.1 C
at -40 C with ``fault`` low. The repaired ring gave 8.1% and -15.4 C in
``make crossings`` at 234842d, a commit of the hot-end repair that was lost
with its machine before it landed. The
datasheet now states the reset condition, and power_up runs a second case, a
100 us ramp with ``rst_n`` released as vdd passes 2.7 V, where the first
window is within 0.001% of the settled ring at every corner.

In that record the ring first had no edge at 0.8 V before the window opened,
and the first-window measurement stopped with an error instead of giving a
figure. A ring with no edge before the window now keeps the phase of its
first edge, so it can only read low. The slow case's first run also stopped,
because ngspice ends a run a fraction of a nanosecond before its stop time and
the bench required the waveform to reach the end of the settled span exactly.
The check now allows 10 ns.

4.6 Hot swap modelled in one state only
---------------------------------------

The swap bench runs at one temperature, so a sink stands in for a remote at
150 C beside a local at 60 C. Its first form added the difference of the
running macro's current between the two temperatures, 4.72 uA at typical,
while the cooler core ran, and nothing while it was stopped. A stopped macro
also draws less when hot (2.33 uA at 150 C against 4.95 uA at 60 C, since the
converter and its copy still run), so the real step at a swap is the
difference of the two states, 2.10 uA. The sink now follows the remote's
state with both differences, and hot_swap_rail at typical went from 2.50% to
1.54% (swap_hot, schematic).

4.7 Converter deck behind the ring's ports
------------------------------------------

When the ring gained its run input, the model bench's converter deck still
instantiated the ring cell with four nodes on its five ports, so the model
bench could not run. The converter's sweep now runs on the converter's branch
copied out of the sense core's netlist (converter, PMOS diode and source
resistors), found there whether the macro is flat or holds its leaves. Its
current matches the extracted macro's within 0.0005%, and a sweep of the
whole macro took 336 s where the branch takes 0.35 s.

4.8 Stack current read at its copy
---------------------------------

With the sense core one macro, no ammeter fits between the bias and the
stack, so bias_startup reads the stack current at iota, its copy from the same
mirror, sunk into a copy of the OTA's input diode. The old deck on the leaf
schematics gave a settling time of 10.0 us at typical, because the stack leg
carried about 0.09 uA more during the ramp, which fell away at its end. The
copy stays within 0.3% of the stack leg through the ramp and settles in
6.7 us (extracted macro).

4.9 Hot swap's current run too short at the slow corner
-------------------------------------------------------

The hot swap bench first timed the macro's running current over 20 ring
cycles from 5 us and stopped the ring at 20 us. At slow_cold and 150 C the
ring runs near 1 MHz, so the 23rd edge fell after the stop, the measure
failed, and the clean-clone run at 43558ec gave no hot swap figure there. The
bench now times 10 cycles and stops the ring at 24 us, and the run at de5332a
gave 1.40% at slow_cold.

5. Layout
=========

5.1 Shared rings on 5 V devices
-------------------------------

The bias devices were first placed with their guard rings shared, as the
1.8 V devices of the ring are. Magic's full rules then reported HVNTM spacing
(hvntm.2), because a shared p-tap ring leaves the tip implants of two
nfet_g5v0d10v5 about 0.04 um apart against 0.7 um. Every 5 V device now keeps
0.6 um between its ring and the next one, and one n-well covers all the 5 V
PMOS, which also clears the well spacing rules.

5.2 Split output units did not merge
------------------------------------

Each bias output (MPO and MPOC, two units each) was first drawn as two
separate mirror-cascode pairs, placed symmetrically about MP1 to MP3. LVS
found 22 PMOS in the layout against 16 in the schematic, because each pair
had its own po node and the units could not be merged as parallel devices.
The po nodes of the two units of each output are now joined by a metal3
line between the mirror and cascode rows.

5.3 MIM loads too close at the stage pitch
------------------------------------------

At the 13 um stage pitch the bottom plate of one MIM load came 0.84 um from
the next MIM, against 1.34 um to unrelated metal3 (capm.11). The three bottom
plates are vss, so they are now joined by metal3 between the caps.

5.4 Single-device output tracks under the metal3 area
-----------------------------------------------------

With each bias output cascode drawn as one 8/1 device, the istack1, istack2
and iota channel tracks each reach a single drain, so the track shrank to the
via2 pad of 0.16 um2 against 0.24 um2 (m3.6). The ns via stack at the left
edge had the same fault. The output pins are now 0.5 um squares of metal3 and
the ns stack carries a metal3 pad of the same size.

6. Logic
========

6.1 Range fault judged on the rounded reading
---------------------------------------------

The range fault first compared the reading, rounded to 0.125 C, with -64 C and
+200 C. A wide result of 200.03 C (3,200 edges, trim_slope 4096, trim_offset
1) then rounded to 200.000 C and passed with fault low, and -64.002 C passed
at the other end. The compare now takes the wide result in 2^-16 C, as the
design states, and logic_bench holds both edges.

6.2 Acknowledge deadline one cycle short
----------------------------------------

The acknowledge was tested on the clk side after its two-flop synchroniser by
step 4 of WINDOW, so a ring burst 3.0 us after the gate faulted, about one
cycle short of the four cycles of the design. The four cycles are now counted
on the ring side. The first synchroniser flop must see the acknowledge high at
the fourth clk edge after the gate rises, so the clk side waits until step 5.

7. Model
========

7.1 Swing term of the planned frequency law
-------------------------------------------

The plan wrote the ring frequency as I / (3 C Veff) with Veff near
2 vreg - VGSn - VSGp, which rises with temperature. The six ring transients of
the extracted ring at the typical corner gave a product C Veff that falls by
26% from -40 C to 125 C, as VGSn + VSGp of the switches does. The model now
takes Veff = VGSn + VSGp at the stage current, and the capacitance left over,
250 fF to 261 fF, is fitted as a cubic in temperature.

7.2 Ring capacitance fitted on an ideal rail
--------------------------------------------

The six ring transients that fit C(T) ran the ring cell on an ideal 1.8 V
source through 1 ohm. There the rail carries none of the ripple of the ring's
own charge pulses, so the ring ran faster than in the top, and every model
frequency read high. The model bench gave a largest frequency error of
0.147% at typical, 0.147% at slow_cold and 0.233% at fast_hot (extracted core,
each corner at its own supply). The transients now run in the analog top on
its own regulator and MIM load, and with the same cubic the error fell to
0.031%, 0.090% and 0.097%.

7.3 Cubic capacitance between the ring points
---------------------------------------------

With the ripple in the fit, the largest error was left at 100 C, between the
ring points at 80 C and 125 C, where C(T) turns up after its minimum
(-0.089% at slow_cold, +0.097% at fast_hot). A quartic fitted to the same six
points brings the largest error to 0.011% at typical, 0.032% at slow_cold
and 0.046% at fast_hot.

7.4 Noise estimate on ideal sources
-----------------------------------

The noise run held the ring cell alone, with vcs and vreg from ideal
sources, so the bias, the VBE stack and the regulator gave no noise. It now
holds the ring in the analog top. The per-device summary showed that the kit's
res_high_po and res_generic_nd make thermal noise with the models that signoff
includes, so an added equivalent source would have counted the poly resistor
twice. The bench checks that noise at every noise point instead. The estimate
at typical moved from 0.3960 to 0.3965 counts (sigma, 256 cycles).

7.5 Trimmed agreement decided by one count
------------------------------------------

model_trimmed_agreement compares the worst of the floor and ceiling readings
of the model with that of the transistors, each on its own trim. On the
repaired ring the clean-clone run at e264e8f gave 0.625 C at slow_cold against the
0.5 C of the row (0.125 C at typical and fast_hot), while the model's
frequency agreed within 0.033%. At 0 C the model's mean count was 768.05 and
the transistors' 767.96. An integer lies between them, so the model reads 768
or 769 and the transistors 767 or 768, and the two worst readings stand two
counts apart (0.64 C at 3.1 counts per C) whatever the size of the model's
error. Any model error, however small, lands a mean count across an integer
at some corner, so the row as measured cannot be held by a better model.
These attempts are recorded:

- 86d1ab3, model fitted on an ideal rail, 0.15% to 0.23% agreement: 0.25 /
  0.375 / 0.125 C (met, on the ring of that build).
- The fit in the analog top with a cubic C(T) (note 7.2) and then a quartic
  (note 7.3), 0.011% to 0.046% agreement on the ring before the hot-end
  repair: 0 C at every corner.
- The quartic fit on the repaired ring, 0.024% to 0.034% agreement: 0.125 /
  0.625 / 0.125 C.

The row stood in the pending list with its figure. In the clean-clone run at
43558ec, with the second macro and the stacked rail capacitor, it read 0.125,
0 and 0.125 C and was met, so it left the list. The analysis still holds, and
a later change can land a mean count across an integer again.

8. Second sense point
=====================

8.1 Long run devices outside the slow bin
-----------------------------------------

The slow inverters and the weak pull-down of the ring's run control were
first drawn as 0.42/20 devices. At ss the kit's nfet_01v8 bin for that size
fails its own parameter check, and ngspice stops. They are now 0.5/20.

8.2 Rail dip through a channel swap
-----------------------------------

At a swap the stopping ring's holds charge its low nodes to ptop, and the
starting ring holds ring1 and ring2 against their sinks until run_late rises,
while its run_buf charges the gates of the slow inverters. About 0.9 pC leaves
the rail within 0.1 us, far inside the loop's 0.15 MHz to 0.19 MHz unity-gain
frequency, so the 29 pF on vreg gives it up alone. The rail fell 35 mV
(1.94% from its mean before the swap, rail_startup at slow_cold, -40 C, 2.7 V,
nominal devices, schematic), and mismatch sample 1 of swap_rail_mismatch read
2.16% against the 2% row. These attempts are recorded, each on the same
nominal run:

- The hold of ring2 on run_buf, so that only ring1 is held against its sink
  at a start: 2.79%. osc and ring2 fell together, osc turned back up, and the
  first edge came 0.18 us later.
- A series device on run_late in the hold of osc, so that a stopped ring
  charges its nodes only once run_late falls: the dip split in two, 0.99% at
  the start and 1.91% when the holds engaged 0.3 us later, before the rail had
  recovered.
- 12.6 pF more on vreg as seven 30 by 30 um units of cap_mim_m3_2, stacked
  over the load capacitor so that the drawn regulator needs no more area:
  1.36%. With it, mismatch sample 1 reads 1.38%, swap_rail at slow_cold 1.43%,
  and the phase margin is 55.9, 58.3 and 53.2 degrees at typical, slow_cold
  and fast_hot (regulator_loop, schematic).

The stacked capacitor is kept, and the holds stay as they were. In the
clean-clone run at 43558ec, with both macros extracted, swap_rail_mismatch
read 0.80% to 2.42% over its 60 samples, and 4 of them exceeded 2% at -40 C,
where the rail's own offset under mismatch (up to 1.19% in rail_mismatch)
adds to the dip. The row stands in the pending list with that figure. A
dummy load switched by run would hold the load through the swap, but not the
charge of the stop and the start, which sets the dip.
