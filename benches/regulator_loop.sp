* =============================================================================
* regulator_loop.sp  Regulator loop gain, divider alone and heavy load
* =============================================================================
.option num_threads=1

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

Vdd    vdd  0 {vdd}
Vref   vref 0 {vref}

* one bias cell and stack for each copy, as in the sense core
Xbias_l  vdd 0 mid_l vcs_l ib_l bias
Xstack_l vcs_l mid_l 0 vbe_stack
Xbias_h  vdd 0 mid_h vcs_h ib_h bias
Xstack_h vcs_h mid_h 0 vbe_stack

* -----------------------------------------------------------------------------
* Divider alone
* -----------------------------------------------------------------------------
* Two probes per copy: at the feedback tap (main loop, inner cascode loop
* closed) and at the pass gate (every loop open at once).

Xota_l  vdd 0 inp_l vref out_l ib_l comp_l ota
Vg_l    out_l  gate_l dc 0 ac 0
Ig_l    0      gate_l dc 0 ac 0
Xpass_l vdd 0 gate_l vreg_l fb_l comp_l ldo_pass
Vf_l    fb_l   inp_l  dc 0 ac 0
If_l    0      inp_l  dc 0 ac 0

* -----------------------------------------------------------------------------
* Heavy load
* -----------------------------------------------------------------------------
* The sink copies the mean current of a running sense core, measured by the
* transient below, so AC never linearises the ring at its metastable point.

Xota_h  vdd 0 inp_h vref out_h ib_h comp_h ota
Vg_h    out_h  gate_h dc 0 ac 0
Ig_h    0      gate_h dc 0 ac 0
Xpass_h vdd 0 gate_h vreg_h fb_h comp_h ldo_pass
Vf_h    fb_h   inp_h  dc 0 ac 0
If_h    0      inp_h  dc 0 ac 0

Iring   vdd    nref 25u
Xsd     nref   nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsink   vreg_h sink 0
Xsink   sink   nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Running sense core for the load current
* -----------------------------------------------------------------------------

Vrun_r  run_r 0 pwl(0 0 0.2u 0 0.2002u {vccd})
Xcore_r vdd 0 vreg_r run_r ring_out_r iota_r sense_core
Xreg_r  vdd 0 vref iota_r vreg_s regulator
Vring   vreg_s vreg_r 0
Cnext   ring_out_r 0 2f

.include netlist/sense_core.spice
.include netlist/regulator.spice

.control
save vreg_l vreg_h fb_l inp_l out_l gate_l fb_h inp_h out_h gate_h ring_out_r i(Vring)
+ i(Vf_l) i(Vg_l) i(Vf_h) i(Vg_h) i(Vsink)

* mean ring current over whole cycles
* Thirty cycles fit the run down to 1.4 MHz. Fifty did not fit the extracted
* ring at ff, 125 C with res and cap high, and the failed measure left the sink
* at its deck value.
tran 1n 30u
meas tran ring_start when v(ring_out_r)=0.9 rise=10
meas tran ring_end   when v(ring_out_r)=0.9 rise=40
if ring_end <= ring_start
  echo "error: ring did not run"
  quit 1
end
meas tran ring_mean avg i(Vring) from=ring_start to=ring_end
let ring_ua = ring_mean * 1e6
echo "ring_load_ua = $&ring_ua"
alter Iring dc = $&ring_mean

* operating point
op
let sink_ua = i(Vsink) * 1e6
let vreg_light_v = v(vreg_l)
let vreg_heavy_v = v(vreg_h)
echo "sink_ua = $&sink_ua"
echo "vreg_light_v = $&vreg_light_v"
echo "vreg_heavy_v = $&vreg_heavy_v"

* main loop: voltage then current injection at the tap
alter Vf_l acmag=1
alter Vf_h acmag=1
ac dec 20 0.01 100meg
alter Vf_l acmag=0
alter Vf_h acmag=0
alter If_l acmag=1
alter If_h acmag=1
ac dec 20 0.01 100meg
alter If_l acmag=0
alter If_h acmag=0

* every loop: the same at the pass gate
alter Vg_l acmag=1
alter Vg_h acmag=1
ac dec 20 0.01 100meg
alter Vg_l acmag=0
alter Vg_h acmag=0
alter Ig_l acmag=1
alter Ig_h acmag=1
ac dec 20 0.01 100meg

* return ratios from both injections
setplot ac4
let tm_l = (-ac1.v(fb_l)/ac1.v(inp_l) * -ac2.i(Vf_l)/(1+ac2.i(Vf_l)) - 1)
+ / (-ac1.v(fb_l)/ac1.v(inp_l) - ac2.i(Vf_l)/(1+ac2.i(Vf_l)) + 2)
let tm_h = (-ac1.v(fb_h)/ac1.v(inp_h) * -ac2.i(Vf_h)/(1+ac2.i(Vf_h)) - 1)
+ / (-ac1.v(fb_h)/ac1.v(inp_h) - ac2.i(Vf_h)/(1+ac2.i(Vf_h)) + 2)
let tg_l = (-ac3.v(out_l)/ac3.v(gate_l) * -i(Vg_l)/(1+i(Vg_l)) - 1)
+ / (-ac3.v(out_l)/ac3.v(gate_l) - i(Vg_l)/(1+i(Vg_l)) + 2)
let tg_h = (-ac3.v(out_h)/ac3.v(gate_h) * -i(Vg_h)/(1+i(Vg_h)) - 1)
+ / (-ac3.v(out_h)/ac3.v(gate_h) - i(Vg_h)/(1+i(Vg_h)) + 2)
let db_ml = db(tm_l)
let db_mh = db(tm_h)
let db_gl = db(tg_l)
let db_gh = db(tg_h)
let ph_ml = 180/pi*cph(tm_l)
let ph_mh = 180/pi*cph(tm_h)
let ph_gl = 180/pi*cph(tg_l)
let ph_gh = 180/pi*cph(tg_h)

* crossings; a sentinel shows a measure that found none
let ugf_ml = -1
let ugf_mh = -1
let ugf_gl = -1
let ugf_gh = -1
meas ac ugf_ml when db_ml=0 fall=1
meas ac ugf_mh when db_mh=0 fall=1
meas ac ugf_gl when db_gl=0 fall=last
meas ac ugf_gh when db_gh=0 fall=last
if ugf_ml < 0 or ugf_mh < 0 or ugf_gl < 0 or ugf_gh < 0
  echo "error: a loop gain never crosses 0 dB"
  quit 1
end
meas ac p_ml find ph_ml at=ugf_ml
meas ac p_mh find ph_mh at=ugf_mh
meas ac p_gl find ph_gl at=ugf_gl
meas ac p_gh find ph_gh at=ugf_gh

let pm_light = 180 + p_ml
let pm_heavy = 180 + p_mh
let pm_light_all = 180 + p_gl
let pm_heavy_all = 180 + p_gh
let pm_worst = pm_light
if pm_heavy < pm_worst
  let pm_worst = pm_heavy
end
if pm_light_all < pm_worst
  let pm_worst = pm_light_all
end
if pm_heavy_all < pm_worst
  let pm_worst = pm_heavy_all
end
let gain_light = db_ml[0]
let gain_heavy = db_mh[0]
let gain_worst = gain_light
if gain_heavy < gain_worst
  let gain_worst = gain_heavy
end
let ugf_worst = ugf_ml
if ugf_mh > ugf_worst
  let ugf_worst = ugf_mh
end
let ugf_mhz = ugf_worst / 1e6
let ugf_light_mhz = ugf_ml / 1e6
let ugf_heavy_mhz = ugf_mh / 1e6
let cross_light_all_mhz = ugf_gl / 1e6
let cross_heavy_all_mhz = ugf_gh / 1e6

echo "phase_margin_light_deg = $&pm_light"
echo "phase_margin_heavy_deg = $&pm_heavy"
echo "phase_margin_light_all_deg = $&pm_light_all"
echo "phase_margin_heavy_all_deg = $&pm_heavy_all"
echo "phase_margin_deg = $&pm_worst"
echo "dc_gain_light_db = $&gain_light"
echo "dc_gain_heavy_db = $&gain_heavy"
echo "dc_gain_db = $&gain_worst"
echo "ugf_light_mhz = $&ugf_light_mhz"
echo "ugf_heavy_mhz = $&ugf_heavy_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "cross_light_all_mhz = $&cross_light_all_mhz"
echo "cross_heavy_all_mhz = $&cross_heavy_all_mhz"
.endc
.end
