* =============================================================================
* supply_step.sp      Ring frequency and rail at four supplies
* =============================================================================
.option num_threads=1
.include netlist/sense_core.spice
.include netlist/regulator.spice
.include netlist/riotherm.spice

Vdd    vdd    0 {vdd}
Vccd   vccd   0 {vccd}
Vref   vref_s 0 {vref}
Rref   vref_s vref 1k
Vrun   run_local 0 pwl(0 0 0.2u 0 0.2002u {vccd})
Xdut   vdd 0 vccd vref run_local 0 ring_logic ring_remote riotherm
Cclock ring_logic 0 2f
Cfar   ring_remote 0 2f

* The ring starts as run rises, from its stopped state.

.control
save ring_logic xdut.vreg
alterparam vdd = 2.7
reset
tran 1n 30u
wrdata ring_2.7.txt v(ring_logic)
wrdata vreg_2.7.txt v(xdut.vreg)
destroy all

alterparam vdd = 3.0
reset
tran 1n 30u
wrdata ring_3.0.txt v(ring_logic)
wrdata vreg_3.0.txt v(xdut.vreg)
destroy all

alterparam vdd = 3.3
reset
tran 1n 30u
wrdata ring_3.3.txt v(ring_logic)
wrdata vreg_3.3.txt v(xdut.vreg)
destroy all

alterparam vdd = 3.6
reset
tran 1n 30u
wrdata ring_3.6.txt v(ring_logic)
wrdata vreg_3.6.txt v(xdut.vreg)
destroy all
.endc
.end
