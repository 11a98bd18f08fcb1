# Riotherm sensor model

## 1. Design

The model computes the ring frequency, the count and the reading of the sensor
from laws of its blocks. Their parameters come from short simulations of those
blocks at the corner being judged. The converter current solves

    I = (vcs - VGS(I, T)) / Rs(I, T)

where vcs is the stack voltage, VGS is the gate-source voltage of the converter
(XMconvert, whose source is lifted on `degen`, so body effect is included) and
Rs is XRpoly in series with XRdiffusion. Each starved stage carries 2 I,
because its sources are two fingers of the diode's size. The ring frequency is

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
stage capacitance C(T) that remains is a cubic in temperature fitted to six
ring transients. At the typical corner it lies between 250 fF and 261 fF,
which is the 230 fF MIM capacitor with the wiring and the next stage's gates.

## 2. Block runs

The command bench `model` (`benches/model.py`) simulates the blocks at the
corner, supply and corner parameters that signoff passes, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The four sense-core leaves are
simulated as extracted and the regulator as schematic. No result is shared
with another bench or kept from an earlier run.

The runs are listed in the table below.

| Run | Circuit | Analysis | Gives |
|---|---|---|---|
| supply | analog top `riotherm` | DC from -40 C to 125 C in 5 C steps, at the run's supply and at 3.3 V | vcs(T), vreg(T) |
| converter | ring cell with `osc` held at 0.3 V | DC, vcs from 0.85 V to 1.9 V at each temperature | VGS(I, T), Rs(I, T) |
| switches | the ring's two switch devices, diode-connected in series | DC, 0.5 uA to 30 uA at each temperature | VGSn(I, T), VSGp(I, T) |
| ring | ring cell, buffer and logic input cell, fed at the supply run's vcs and vreg | 8 us transients at -40, -15, 15, 55, 80 and 125 C | C(T) |
| noise | ring cell with `osc` held 0.3 V from either rail | `.noise` of the stage current at -40, 30 and 125 C | jitter estimate |
| reference | analog top `riotherm`, ring kicked | 12 us transients at -40, 0, 30, 100 and 125 C, with 30 C and 100 C also at 3.3 V | transistor frequencies |

The converter and the switches are found in the ring's netlist at run time.
The converter is the nfet_01v8 with its gate on `vcs` and its source on
`degen`, and the switches are the two devices that `osc` drives into `ring1`.
The parameter set of the run is written to `model_parameters.json` in its
folder, for the records.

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
| jitter_estimate_3sigma_256_c, jitter_estimate_3sigma_32_c | model, estimate | three sigma of the reading from stage current noise |
| model_fit_residual_pct | model | largest residual of the capacitance fit at the ring transients |

Trim counts are the mean counts at 30 C and 100 C at 3.3 V, so they carry
fractions. The model and the transistors each read through their own trim.

## 4. Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter figure is an estimate from `.noise`. With `osc` held
near one rail, the last stage pulls against the held node through its starving
source. The current in the holding source is then the stage current, with the
noise of the converter, its resistors, the mirrors and that stage's own
devices. Its density S(f) is taken as fractional frequency noise and averaged
by the window of length Tw:

    sigma_N = N sqrt( integral of S(f) / I^2 sinc^2(f Tw) df, 1 Hz to 1 GHz )

Rising and falling edges take about half a period each, so the ring's noise is
the mean of the pull-up and pull-down sides. Their sigmas are added, which
bounds that mean from above, because the two sides share the converter's
noise. Flicker noise dominates, so the figure depends on the 1 Hz lower bound,
which stands for readings spread over about a second. The reading's sigma in C
is sigma_N over the counts per degree at the same temperature.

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

The ring transients that fit C(T) are taken away from the reference points at
0 C, 30 C and 100 C, so the comparison there tests the interpolated law and
not a fitted point. The figures of the model and of the records are given in
the Riotherm datasheet, Section 4 and Section 8, each with the run that made
it.
