* =============================================================================
* supply_current.sp   Mean vdd current with either ring running
* =============================================================================
.option num_threads=1
.include netlist/sense_core.spice
.include netlist/regulator.spice
.include netlist/riotherm.spice

.param local_on = 1
Vdd    vdd    0 {vdd}
Vccd   vccd   0 {vccd}
Vref   vref_s 0 {vref}
Rref   vref_s vref 1k
Vlocal run_local  0 pwl(0 0 0.2u 0 0.2002u {vccd * local_on})
Vfar   run_remote 0 pwl(0 0 0.2u 0 0.2002u {vccd * (1 - local_on)})
Xdut   vdd 0 vccd vref run_local run_remote ring_logic ring_remote riotherm
Cclock ring_logic  0 2f
Cfar   ring_remote 0 2f

* local ring running, remote stopped: the only state with remote_on low
.control
save i(vdd) ring_logic ring_remote
tran 1n 30u
meas tran cycle_start when v(ring_logic)=0.8 rise=10
meas tran cycle_end   when v(ring_logic)=0.8 rise=50
if cycle_end <= cycle_start
  echo "error: local ring did not run"
  quit 1
end
meas tran idd avg i(vdd) from=cycle_start to=cycle_end
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
destroy all

* remote ring running, local stopped
alterparam local_on = 0
reset
tran 1n 30u
meas tran far_start when v(ring_remote)=0.8 rise=10
meas tran far_end   when v(ring_remote)=0.8 rise=50
if far_end <= far_start
  echo "error: remote ring did not run"
  quit 1
end
meas tran far_idd avg i(vdd) from=far_start to=far_end
let remote_idd_ua = -far_idd * 1e6
echo "remote_idd_ua = $&remote_idd_ua"
.endc
.end
