* =============================================================================
* ring_margin.sp      Converter headroom with the ring rail 2% low
* =============================================================================
.option num_threads=1
.include netlist/sense_core.spice

Vdd    vdd  0 {vdd}
Vreg   vreg 0 {0.98 * 1.8}
Xiota  iota iota 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xcore  vdd 0 vreg ring_out iota sense_core
Cnext  ring_out 0 2f

.ic v(xcore.xring.ring1)=0

.control
save xcore.vcs xcore.xring.pbias xcore.xring.degen @m.xcore.xring.xmconvert.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 10u
meas tran vcs_v    avg v(xcore.vcs)          from=8u to=10u
meas tran drain_v  avg v(xcore.xring.pbias)  from=8u to=10u
meas tran source_v avg v(xcore.xring.degen)  from=8u to=10u
meas tran vdsat_v  avg @m.xcore.xring.xmconvert.msky130_fd_pr__nfet_01v8[vdsat] from=8u to=10u
let vds_v = drain_v - source_v
let margin_v = vds_v - vdsat_v
echo "converter_vds_v = $&vds_v"
echo "converter_vdsat_v = $&vdsat_v"
echo "converter_margin_v = $&margin_v"
echo "stack_vcs_v = $&vcs_v"
.endc
.end
