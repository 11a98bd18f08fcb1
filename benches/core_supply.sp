* =============================================================================
* core_supply.sp      Sense core frequency at four supplies, rail held
* =============================================================================
.option num_threads=1

* -----------------------------------------------------------------------------
* Supplies and loads
* -----------------------------------------------------------------------------
* The ring rail comes from the bench at the regulator's set point, through a
* source resistance near the regulator's closed-loop output resistance and
* onto the regulator's own MIM load. The OTA bias output sinks into the
* OTA's input diode.

Vdd    vdd    0 {vdd}
Vccd   vccd   0 {vccd}
Vreg   vreg_s 0 {vreg}
Rreg   vreg_s vreg 10
XCload vreg   0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=13 m=13
Xiota  iota iota 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2

Xcore  vdd 0 vreg vreg ring_out iota sense_core
Xinput ring_out 0 0 vccd vccd ring_logic sky130_fd_sc_hd__clkbuf_1
Cclock ring_logic 0 2f

* The ring starts from this kick, not from solver noise.
.ic v(xcore.xring.ring1)=0

.control
save ring_logic vreg
alterparam vdd = 2.7
reset
tran 1n 30u
wrdata ring_2.7.txt v(ring_logic)
wrdata vreg_2.7.txt v(vreg)
destroy all

alterparam vdd = 3.0
reset
tran 1n 30u
wrdata ring_3.0.txt v(ring_logic)
wrdata vreg_3.0.txt v(vreg)
destroy all

alterparam vdd = 3.3
reset
tran 1n 30u
wrdata ring_3.3.txt v(ring_logic)
wrdata vreg_3.3.txt v(vreg)
destroy all

alterparam vdd = 3.6
reset
tran 1n 30u
wrdata ring_3.6.txt v(ring_logic)
wrdata vreg_3.6.txt v(vreg)
destroy all
.endc
.end
