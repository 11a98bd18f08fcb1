* =============================================================================
* rail_startup.sp     Rail through a supply ramp, a hold and a swap
* =============================================================================
.option num_threads=1
.include netlist/sense_core.spice
.include netlist/regulator.spice
.include netlist/riotherm.spice

Vdd    vdd    0 pwl(0 0 10u {vdd})
Vccd   vccd   0 {vccd}
Vref   vref_s 0 {vref}
Rref   vref_s vref 1k
* one run falls and the other rises on the same edge
Vlocal run_local  0 pwl(0 {vccd} 70u {vccd} 70.0002u 0)
Vfar   run_remote 0 pwl(0 0 70u 0 70.0002u {vccd})
Xdut   vdd 0 vccd vref run_local run_remote ring_logic ring_remote riotherm
Cclock ring_logic 0 2f
Cfar   ring_remote 0 2f

.control
save xdut.vreg xdut.vreg_far ring_logic ring_remote
tran 2n 100u 0 2n uic
meas tran vreg_peak max v(xdut.vreg) from=0 to=70u
meas tran hold_max  max v(xdut.vreg) from=40u to=70u
meas tran hold_min  min v(xdut.vreg) from=40u to=70u
meas tran ring_edges when v(ring_logic)=0.8 rise=20 from=40u
if ring_edges < 40u
  echo "error: ring not running in the hold window"
  quit 1
end
let deviation = hold_max - 1.8
if 1.8 - hold_min > deviation
  let deviation = 1.8 - hold_min
end
let rail_error_pct = deviation / 1.8 * 100
echo "peak_vreg_v = $&vreg_peak"
echo "rail_error_pct = $&rail_error_pct"

* through the swap, at both cores
meas tran far_edges when v(ring_remote)=0.8 rise=20 from=70u
if far_edges < 70u
  echo "error: remote ring not running after the swap"
  quit 1
end
meas tran swap_max  max v(xdut.vreg)     from=70u to=100u
meas tran swap_min  min v(xdut.vreg)     from=70u to=100u
meas tran far_max   max v(xdut.vreg_far) from=70u to=100u
meas tran far_min   min v(xdut.vreg_far) from=70u to=100u
let swap_deviation = swap_max - 1.8
if 1.8 - swap_min > swap_deviation
  let swap_deviation = 1.8 - swap_min
end
if far_max - 1.8 > swap_deviation
  let swap_deviation = far_max - 1.8
end
if 1.8 - far_min > swap_deviation
  let swap_deviation = 1.8 - far_min
end
let swap_rail_error_pct = swap_deviation / 1.8 * 100
echo "swap_rail_error_pct = $&swap_rail_error_pct"
.endc
.end
