# Riotherm sensor model

## 1. Design

The model computes the ring frequency, the count and the reading of the sensor
from laws of its blocks. Their parameters come from short simulations of those
blocks at the corner being judged. The converter current solves

    I = (vcs - VGS(I, T)) / Rs(I, T)

where vcs is the stack voltage, VGS is the gate-source voltage of the converter
device, whose source is lifted on `degen` (so body effect is included), and Rs
is the degeneration from `degen` to ground. Rs is taken as v(degen) over the
converter current, so any junction leakage of its resistors is included. Each
starved stage carries 2 I, because its sources are two fingers of the diode's
size (checked in the noise run, Section 4). The ring frequency is

    f = 2 I / (3 C(T) Veff),    Veff = VGSn + VSGp

with VGSn and VSGp the gate-source voltages of the stage switches at the stage
current. A window of n clock cycles holds a mean count of f n / 1 MHz and reads
it rounded down or up, depending on its phase. A 32-cycle count is scaled by 8.
Trim and reading go through `model/arithmetic.py`, the bit-exact reference of
the logic's arithmetic, with the 256-cycle window unless stated otherwise.

Riotherm architecture, Section 2.1 puts Veff near 2 vreg - VGSn - VSGp. In the
extracted ring the product C Veff given by the transients falls by 26% from
-40 C to 125 C at the typical corner, as VGSn + VSGp does, while
2 vreg - VGSn - VSGp rises. The model therefore uses VGSn + VSGp. The effective
stage capacitance C(T) that remains is a quartic in temperature fitted to six
ring transients of the analog top. At the typical corner it lies between
263 fF and 273 fF (clean-clone run at e264e8f), which is the 230 fF MIM capacitor with
the wiring and the next stage's gates.

## 2. Block runs

The command bench `model` (`benches/model.py`) simulates the blocks at the
corner, supply and corner parameters that signoff passes, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The sense core macro is simulated
as extracted and the regulator as schematic. No result is shared
with another bench or kept from an earlier run.

The ring transients run in the analog top, so the ring is fed by its own
regulator with the MIM load and carries the ripple of its own charge pulses
on `vreg`. A ring cell on an ideal 1.8 V source runs 0.09% to 0.14% faster
than the same ring in the top, and a capacitance fitted there made every
model frequency read that much high (Riotherm design review, finding D4).

The runs are listed in the table below.

| Run | Circuit | Analysis | Gives |
|---|---|---|---|
| supply | analog top `riotherm` | DC from -40 C to 125 C in 5 C steps, at the run's supply and at 3.3 V | vcs(T), vreg(T) |
| converter | the converter's branch of the ring on the supply run's `vreg` at 30 C | DC, vcs from 0.85 V to 1.9 V at each temperature | VGS(I, T), Rs(I, T) |
| switches | the ring's two switch devices, diode-connected in series | DC, 0.5 uA to 30 uA at each temperature | VGSn(I, T), VSGp(I, T) |
| ring | analog top `riotherm`, ring kicked | 12 us transients at -40, -15, 0, 15, 30, 55, 80, 100 and 125 C, with 30 C and 100 C also at 3.3 V | C(T) from -40, -15, 15, 55, 80 and 125 C, transistor frequencies at -40, 0, 30, 100 and 125 C |
| noise | analog top with `osc` held 0.3 V from either rail | `.noise` of the stage current at -40, 30 and 125 C | jitter estimate |

The converter and the switches are found in the sense core's netlist at run
time. The extracted macro is flat, and its devices are renumbered, so the
schematic's leaves are expanded and a net inside a leaf is named as Magic
names it (`xring_degen` for `degen` of the ring). One set of names then finds
the devices in either netlist. The converter is the nfet_01v8 with its gate on
`vcs` and its source on `xring_degen`, and the switches are the two devices
that `osc` drives into `xring_ring1`. The ring's resistors are the kit
resistors on a net of the ring's own (`xring_*`), which leaves out the bias
resistor. These names and the core's place in the top are set once, at the
head of the bench.

The converter run copies the converter's branch out of the macro: the
converter, the diode on its drain and the resistors from its source to
ground, which carry all of its DC current. The whole macro is not swept
because its bias cell needs gmin stepping at every DC point under the
`ngbehavior=hsa` start-up file that signoff gives ngspice. The 3,604 points
of the sweep then take 223 s on the schematic macro alone, 336 s on the
extracted one and about 0.7 s each in the top, against 0.35 s for the branch.
The branch's current lies within 0.0005% of the extracted macro's, and
`degen` within 0.3 uV, over the whole sweep at typical.
The parameter set of the run is written to `model_parameters.json` in its
folder, for the records.

Reading up to 165 C (Riotherm architecture, Section 6.1) needs the tables
(`GRID_C`) and the ring points (`RING_TEMPS`) to reach it. The wide-range
figures keep to -40 C to 125 C (`WIDE_C`) either way. Each ring point costs
one 12 us transient of the top, about 8 s at typical.

## 3. Figures

The bench prints the figures below, each as `name = number`.

| Figure | Source | Meaning |
|---|---|---|
| frequency_error_pct | model against extracted transistors | largest frequency difference over the reference points |
| model_error_0c, model_error_125c | model | signed error after trim at the run's supply, worst of floor and ceiling |
| transistor_error_0c, transistor_error_125c | extracted transistors | the same, from the reference frequencies |
| trimmed_difference_c | model and extracted transistors | largest difference of the two errors |
| trimmed_error_wide_c | model | largest error after trim from -40 C to 125 C in 5 C steps |
| model_fastest_mhz | model | highest ring frequency from -40 C to 125 C at the run's supply |
| quantisation_256_c, quantisation_32_c | model | one count of each window, at the fewest counts per degree |
| jitter_estimate_3sigma_256_c, jitter_estimate_3sigma_32_c | model, estimate from `.noise` | three sigma of the reading from stage current noise |
| noise_ring_resistors_pct | `.noise` of the extracted top | smallest share of the output noise power, 1 Hz to 1 GHz, that the ring's resistors give over the noise points |
| noise_mirror_low, noise_mirror_high | operating points of the noise run | stage current over converter current at the held points |
| model_fit_residual_pct | model | largest residual of the capacitance fit at the ring transients |

Trim counts are the mean counts at 30 C and 100 C at 3.3 V, so they carry
fractions. The model and the transistors each read through their own trim.

## 4. Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter figure is an estimate from `.noise` at an operating
point. The ring is held in the analog top with `osc` at 0.3 V from one rail, so
the last stage pulls against the holding source through its starving source.
The current in that source is the stage current. Its noise holds every device
of the top at that operating point: the converter with its resistors, the
mirrors, the stage's own switch and source, the bias and VBE stack that set
`vcs`, the regulator with its divider that sets `vreg`, and the buffer on
`osc`. Its density S(f) is taken as fractional frequency noise and averaged by
the window of length Tw:

    sigma_N = N sqrt( integral of S(f) / I^2 sinc^2(f Tw) df, 1 Hz to 1 GHz )

Rising and falling edges take about half a period each, so the ring's noise is
taken as the mean of the pull-up and pull-down sides. Their sigmas are added,
which bounds that mean from above, because the two sides share the converter's
noise. Flicker noise dominates, so the figure depends on the 1 Hz lower bound,
which stands for readings spread over about a second. The reading's sigma in C
is sigma_N over the counts per degree at the same temperature.

The figure does not hold noise that exists only while the ring runs: the noise
of the switching devices sampled at each edge, noise on `vreg` and `vcs` mixed
by the ring's own ripple, and the logic's noise. It is therefore an estimate,
not a bound of the jitter.

The kit's resistors in the models that signoff includes are plain resistor
elements, which make thermal noise in `.noise`. Every noise point is run with
the per-device summary, and the bench fails if a resistor of the ring
gives no thermal noise, or if any device gives negative or unknown noise, as
the kit's fully-on nfet_g5v0d10v5 can.

At each held point the bench also divides the stage current by the
converter's drain current. Because the stage sources see another VDS than the
diode there, the ratio runs from 1.84 to 2.57 over the corners (model bench at
324efe7, a commit of the hot-end repair that was lost before it landed,
extracted core), and the bench
fails if it lies more than 40% from the model's mirror of 2. A ring redrawn
with another mirror ratio then stops the bench, where C(T) would otherwise
absorb the factor.

## 5. Records

`make model-records` runs the bench at the typical, slow_cold and fast_hot
corners, each at 2.7 V, 3.6 V and its own supply, and then
`python3 -m model.records` writes the files below into `build/records/model/`.
A figure over its limit is written like any other, and a run or figure that
could not be formed is listed as a failure, which makes the target fail.

| File | Contents |
|---|---|
| `model_errors.csv` | frequency, mean count and error from -40 C to 125 C in 5 C steps, before trim (every corner read through the typical part's trim line) and after trim (each corner through its own) |
| `model_quantisation_jitter.csv` | counts per degree, quantisation and jitter estimate at both windows and every noise temperature |
| `summary.txt` | the worst figures of each corner and supply, and every failure |

The unit tests of the model run in about a second without ngspice:
`python3 -m pytest -q tests/test_model.py`.

## 6. Results

The ring transients and the reference come from one sweep of the top. At
-40 C and 125 C the reference is a fitted point, and the difference there is
the fit's residual. At 0 C, 30 C and 100 C, and at the 3.3 V trim points of a
run at another supply, the comparison tests the interpolated law.

The largest frequency difference between the model and the extracted top
(frequency_error_pct) is given in the table below, each corner at its own
supply. The first column is the model bench at 161f348, with C(T) fitted to a
ring cell on an ideal 1.8 V source. The others fit it to the ring in the top,
as a cubic (5443397) and as a quartic (bb2238d), two commits of the hot-end
repair that were lost before they landed.

| Corner | Ideal rail, cubic | Top, cubic | Top, quartic |
|---|---|---|---|
| typical | 0.147% | 0.031% | 0.011% |
| slow_cold | 0.147% | 0.090% | 0.032% |
| fast_hot | 0.233% | 0.097% | 0.046% |

The ring of the hot-end repair (a poly degeneration, a 16/4 mirror and 2/1
PMOS switches) gives 0.024%, 0.033% and 0.034% in the clean-clone run at
e264e8f, and with the second macro and the stacked rail capacitor 0.033%,
0.034% and 0.033% in the clean-clone runs at 43558ec and de5332a.

With the real bias, stack and regulator the jitter estimate is 0.397, 0.328
and 0.481 counts (sigma, 256 cycles) at typical, slow_cold and fast_hot, each
less than 0.2% above the bench at 161f348 on ideal sources. The ring's
resistors gave 0.08% to 0.09% of the output noise power from 1 Hz to 1 GHz
there, and give 0.021% to 0.022% on the extracted macro in the clean-clone run
at de5332a.

The figures of the model and of the records are given in
the Riotherm datasheet, Section 4 and Section 8, each with the run that made
it.
