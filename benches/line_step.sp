* =============================================================================
* line_step.sp       Rail through supply ramps and a 0.9 V line step
* =============================================================================
.option num_threads=1

* -----------------------------------------------------------------------------
* Supply profiles
* -----------------------------------------------------------------------------
* Ramp to the corner's supply, settle, then 2.7 V, a step to 3.6 V and back,
* all edges 100 ns. One copy ramps in 1 us, the other in 10 us.

Vdd1 vdd1 0 pwl(0 0 1u {vdd} 50u {vdd} 50.1u 2.7 70u 2.7 70.1u 3.6 90u 3.6 90.1u 2.7 110u 2.7)
Vdd2 vdd2 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 2.7 70u 2.7 70.1u 3.6 90u 3.6 90.1u 2.7 110u 2.7)
Vref vref 0 {vref}

* -----------------------------------------------------------------------------
* Regulators, divider load only
* -----------------------------------------------------------------------------
* Each regulator takes its bias from a sense core macro whose ring is held
* stopped by run low. That ring sits on a rail of its own, which follows the
* supply up to 1.8 V, so the regulator carries its divider alone.

Breg1   rail1 0 v = min(v(vdd1), 1.8)
Xcore1  vdd1 0 rail1 0 ring_out1 iota1 sense_core
Xreg1   vdd1 0 vref iota1 vreg1 regulator
Cout1   ring_out1 0 2f

Breg2   rail2 0 v = min(v(vdd2), 1.8)
Xcore2  vdd2 0 rail2 0 ring_out2 iota2 sense_core
Xreg2   vdd2 0 vref iota2 vreg2 regulator
Cout2   ring_out2 0 2f

.include netlist/regulator.spice

.control
save vreg1 vreg2
tran 5n 110u

let t_fast = -1
let t_slow = -1
meas tran peak1 max v(vreg1)
meas tran peak2 max v(vreg2)
meas tran t_fast when v(vreg1)=1.7946 rise=1
meas tran t_slow when v(vreg2)=1.7946 rise=1
if t_fast < 0 or t_slow < 0
  echo "error: vreg never came within 0.3% of 1.8 V"
  quit 1
end
meas tran v_corner find v(vreg1) at=49.9u
meas tran v_low find v(vreg1) at=69.9u
meas tran v_high find v(vreg1) at=89.9u
meas tran v_end find v(vreg1) at=109.9u
meas tran step_peak max v(vreg1) from=70u to=90u
meas tran step_dip min v(vreg1) from=90u to=110u

let peak = peak1
if peak2 > peak
  let peak = peak2
end
let shift_mv = (v_high - v_low) * 1000
let settle_fast_us = t_fast * 1e6
let settle_slow_us = t_slow * 1e6
echo "peak_vreg_v = $&peak"
echo "peak_vreg_1us_v = $&peak1"
echo "peak_vreg_10us_v = $&peak2"
echo "vreg_settled_v = $&v_end"
echo "vreg_at_36_v = $&v_high"
echo "vreg_shift_mv = $&shift_mv"
echo "step_peak_v = $&step_peak"
echo "step_dip_v = $&step_dip"
echo "rail_in_1us_ramp_us = $&settle_fast_us"
echo "rail_in_10us_ramp_us = $&settle_slow_us"
.endc
.end
