* =============================================================================
* ring_margin.sp      Converter headroom and leakage, ring rail 2% low
* =============================================================================
.option num_threads=1
.include netlist/sense_core.spice

Vdd    vdd  0 {vdd}
Vreg   vreg 0 {0.98 * 1.8}
Xiota  iota iota 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Vrun   run  0 pwl(0 0 0.2u 0 0.2002u {vccd})
Xcore  vdd 0 vreg run ring_out iota sense_core
Cnext  ring_out 0 2f


.control
save xcore.vcs xcore.xring.pbias xcore.xring.degen @m.xcore.xring.xmconvert.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xring.xmconvert.msky130_fd_pr__nfet_01v8[id] @r.xcore.xring.xrgeneric.rsky130_fd_pr__res_generic_po[i]
tran 2n 10u
meas tran vcs_v    avg v(xcore.vcs)          from=8u to=10u
meas tran drain_v  avg v(xcore.xring.pbias)  from=8u to=10u
meas tran source_v avg v(xcore.xring.degen)  from=8u to=10u
meas tran vdsat_v  avg @m.xcore.xring.xmconvert.msky130_fd_pr__nfet_01v8[vdsat] from=8u to=10u
meas tran converter_a avg @m.xcore.xring.xmconvert.msky130_fd_pr__nfet_01v8[id] from=8u to=10u
meas tran resistor_a  avg @r.xcore.xring.xrgeneric.rsky130_fd_pr__res_generic_po[i] from=8u to=10u
let vds_v = drain_v - source_v
* the share that leaves the degeneration before its low end
let leakage_share_pct = 100 * (converter_a - abs(resistor_a)) / converter_a
let margin_v = vds_v - vdsat_v
echo "converter_vds_v = $&vds_v"
echo "converter_vdsat_v = $&vdsat_v"
echo "converter_margin_v = $&margin_v"
echo "stack_vcs_v = $&vcs_v"
let converter_ua = 1e6 * converter_a
echo "converter_current_ua = $&converter_ua"
echo "leakage_share_pct = $&leakage_share_pct"
.endc
.end
