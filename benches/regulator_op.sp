* =============================================================================
* regulator_op.sp     Regulator cascode margins, divider alone and ring load
* =============================================================================
.option num_threads=1
.include netlist/sense_core.spice
.include netlist/regulator.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vref   vref_s 0 {vref}
Rref   vref_s vref 1k

Xbias_l  vdd 0 mid_l vcs_l ib_l bias
Xstack_l vcs_l mid_l 0 vbe_stack
Xbias_h  vdd 0 mid_h vcs_h ib_h bias
Xstack_h vcs_h mid_h 0 vbe_stack

* -----------------------------------------------------------------------------
* Regulators
* -----------------------------------------------------------------------------
* The sink copies the mean current of a running sense core, measured by the
* transient below, so the operating point never holds the ring at its
* metastable point.

Xreg_l  vdd 0 vref ib_l vreg_l regulator

Xreg_h  vdd 0 vref ib_h vreg_h regulator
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

.control
save ring_out_r i(Vring) vreg_l vreg_h i(Vsink)

* mean ring current over whole cycles
tran 1n 30u
let ring_start = -1
let ring_end = -1
meas tran ring_start when v(ring_out_r)=0.9 rise=10
meas tran ring_end   when v(ring_out_r)=0.9 rise=40
if ring_end <= ring_start
  echo "error: ring did not run"
  quit 1
end
meas tran ring_mean avg i(Vring) from=ring_start to=ring_end
let ring_ua = ring_mean * 1e6
echo "ring_load_ua = $&ring_ua"
set ring_load = $&ring_mean
alter Iring dc = $ring_load

* operating point
op
let sink_ua = i(Vsink) * 1e6
let vreg_light_v = v(vreg_l)
let vreg_heavy_v = v(vreg_h)
echo "sink_ua = $&sink_ua"
echo "vreg_light_v = $&vreg_light_v"
echo "vreg_heavy_v = $&vreg_heavy_v"

* An operating point that failed runs on as a transient one, so a rail away
* from 1.8 V voids every margin below.
if abs(vreg_light_v - 1.8) > 0.05 or abs(vreg_heavy_v - 1.8) > 0.05
  echo "error: a regulator is out of regulation"
  quit 1
end
let ring_load = $ring_load
if abs(i(Vsink) - ring_load) > 0.05 * abs(ring_load)
  echo "error: the sink does not carry the ring current"
  quit 1
end

* margins above vdsat, worse of the two loads
foreach device m3 m4 m5 m6
  let light = abs(@m.xreg_l.xamp.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  + - abs(@m.xreg_l.xamp.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let heavy = abs(@m.xreg_h.xamp.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  + - abs(@m.xreg_h.xamp.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let {$device}_margin_v = light
  if heavy < light
    let {$device}_margin_v = heavy
  end
end
foreach device m7 m8 m9 m10
  let light = abs(@m.xreg_l.xamp.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  + - abs(@m.xreg_l.xamp.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let heavy = abs(@m.xreg_h.xamp.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  + - abs(@m.xreg_h.xamp.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let {$device}_margin_v = light
  if heavy < light
    let {$device}_margin_v = heavy
  end
end

* worst cascode, then worst of every cascoded branch
let cascode_margin_v = m10_margin_v
if m9_margin_v < cascode_margin_v
  let cascode_margin_v = m9_margin_v
end
if m6_margin_v < cascode_margin_v
  let cascode_margin_v = m6_margin_v
end
if m5_margin_v < cascode_margin_v
  let cascode_margin_v = m5_margin_v
end
let branch_margin_v = cascode_margin_v
if m8_margin_v < branch_margin_v
  let branch_margin_v = m8_margin_v
end
if m7_margin_v < branch_margin_v
  let branch_margin_v = m7_margin_v
end
if m4_margin_v < branch_margin_v
  let branch_margin_v = m4_margin_v
end
if m3_margin_v < branch_margin_v
  let branch_margin_v = m3_margin_v
end

foreach device m3 m4 m5 m6 m7 m8 m9 m10
  let margin = {$device}_margin_v
  echo "{$device}_margin_v = $&margin"
end
echo "cascode_margin_v = $&cascode_margin_v"
echo "branch_margin_v = $&branch_margin_v"
.endc
.end
