* =============================================================================
* bias_startup.sp     Bias and stack start-up on three supply ramps
* =============================================================================
.option num_threads=1

* Each copy is the sense core macro with its ring held stopped by run low,
* on a ring rail that follows the supply up to 1.8 V. The stack current is
* read at iota, its copy from the same mirror, which sinks into a copy of the
* OTA's input diode.

* ---------------------------------------------------------------- fast ramp
Vdd1   vdd1  0 pwl(0 0 10u {vdd})
Breg1  vreg1 0 v = min(v(vdd1), 1.8)
Xc1    vdd1  0 vreg1 0 out1 iota1 sense_core
Vm1    iota1 load1 0
Xo1    load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Cout1  out1  0 2f

* ---------------------------------------------------------------- slow ramp
* A 10 ms ramp couples almost nothing into the loop, so only the start-up
* branch can take the core out of its zero-current state.
Vdd2   vdd2  0 pwl(0 0 10m {vdd})
Breg2  vreg2 0 v = min(v(vdd2), 1.8)
Xc2    vdd2  0 vreg2 0 out2 iota2 sense_core
Vm2    iota2 load2 0
Xo2    load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Cout2  out2  0 2f

* ---------------------------------------------------------------- forced zero state
Vdd3   vdd3  0 {vdd}
Vreg3  vreg3 0 1.8
Xc3    vdd3  0 vreg3 0 out3 iota3 sense_core
Vm3    iota3 load3 0
Xo3    load3 load3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Cout3  out3  0 2f
.ic v(xc3.xbias.pg)={vdd} v(xc3.xbias.vbp)={vdd} v(xc3.xbias.nd1)=0 v(xc3.xbias.vbn)=0 v(xc3.xbias.ns)=0

* ---------------------------------------------------------------- step control
* The long run steps 10 us at a time, which would hide a start-up that keeps
* oscillating. The edges of this otherwise unused pulse force steps of 5 ns
* over its last 10 us, where the ripple of the last two copies is read.
Vtick  tick 0 pulse(0 1 11.99m 5n 5n 5n 20n)
Rtick  tick 0 1k

.control
save i(vm1) i(vm2) i(vm3) i(vdd1)
tran 20n 60u 0 20n uic

* settle time of the fast ramp
* A core that never starts is reported as settling no sooner than the end of
* the run, and its current fails the band rows below.
meas tran i_final avg i(vm1) from=50u to=60u
let settle = 60u
if i_final > 0.1u
  let err = abs(i(vm1) - i_final) / i_final
  meas tran settle when err=0.05 cross=last
end
meas tran idd_final avg i(vdd1) from=50u to=60u
meas tran i_high max i(vm1) from=50u to=60u
meas tran i_low min i(vm1) from=50u to=60u
let fast_ripple_ua = (i_high - i_low) * 1e6
set fast_ripple = "$&fast_ripple_ua"
let settle_us = settle * 1e6
let current_ua = i_final * 1e6
let idd_ua = -idd_final * 1e6
echo "settle_us = $&settle_us"
echo "current_ua = $&current_ua"
echo "supply_ua = $&idd_ua"

* slow ramp and zero state
tran 10u 12m 0 10u uic
meas tran i_slow avg i(vm2) from=11.5m to=12m
meas tran i_zero avg i(vm3) from=11.5m to=12m
meas tran slow_high max i(vm2) from=11.99m to=12m
meas tran slow_low min i(vm2) from=11.99m to=12m
meas tran zero_high max i(vm3) from=11.99m to=12m
meas tran zero_low min i(vm3) from=11.99m to=12m
let slow_ua = i_slow * 1e6
let zero_ua = i_zero * 1e6
echo "slow_ramp_current_ua = $&slow_ua"
echo "zero_state_current_ua = $&zero_ua"

* largest peak-to-peak stack current of the three copies
let ripple_ua = $fast_ripple
let slow_ripple_ua = (slow_high - slow_low) * 1e6
let zero_ripple_ua = (zero_high - zero_low) * 1e6
if slow_ripple_ua > ripple_ua
  let ripple_ua = slow_ripple_ua
end
if zero_ripple_ua > ripple_ua
  let ripple_ua = zero_ripple_ua
end
echo "ripple_ua = $&ripple_ua"
.endc
.end
