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
that drop must hold both M8 and M10. The cascode bias vcp comes from MB5, a
narrow, long and strongly inverted diode whose VSG grows much faster from
slow_cold to fast_hot than that of M10. M8 then takes 0.81 V and M10 is left
37 mV inside triode (44 mV above Vdsat with the heavy load). The DC gain
there falls to 80 dB, which still clears 60 dB. Resizing MB5 only moves the
headroom between corners, because every size that gives M10 margin at
fast_hot takes M7 and M8 below the 150 mV that slow_cold needs. A vcp bias
that tracks M10 is needed, and until then the triode margin stands.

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
