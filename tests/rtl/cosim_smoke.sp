Riotherm logic co-simulation smoke test
* =============================================================================
* cosim_smoke.sp       d_cosim smoke run of the conversion logic
* =============================================================================

* Run from the project root after make rtl: ngspice -b tests/rtl/cosim_smoke.sp

.option num_threads=1
.option noinit

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* 1 MHz clk and a 4 MHz ring, phased apart
aclk  0 clk  clock_source
aring 0 ring ring_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[1e6 1e6]
+ duty_cycle=0.5 init_phase=0  rise_delay=1e-12 fall_delay=1e-12
.model ring_source  d_osc cntl_array=[-1 1] freq_array=[4e6 4e6]
+ duty_cycle=0.5 init_phase=45 rise_delay=1e-12 fall_delay=1e-12

* Reset released at 2.2 us
areset [rst_n] reset_source
.model reset_source d_source input_file="tests/rtl/cosim_reset.stim"

* Static levels
ahigh one  high_level
alow  zero low_level
.model high_level d_pullup   load=1e-12
.model low_level  d_pulldown load=1e-12

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* Input vector, 92 bits, each bus most significant bit first:
*   0 clk, 1 rst_n, 2 ring, 3 window_long, 4-21 trim_slope[17:0],
*   22-37 trim_offset[15:0], 38-46 trip[8:0], 47-55 release[8:0],
*   56 ring_remote, 57 remote_on, 58-75 trim_slope_remote[17:0],
*   76-91 trim_offset_remote[15:0]
* Output vector, 33 bits, each bus most significant bit first:
*   0-12 count[12:0], 13-24 temp[11:0], 25 eoc, 26 shdn, 27 fault,
*   28 gate, 29 run_local, 30 run_remote, 31 channel, 32 gate_remote
*
* window_long  0        32-cycle window
* trim_slope   14895    0.2273 C per count
* trim_offset  -6583    -205.72 C
* trip         125 C
* release      100 C
* remote_on    0        local channel only, remote ring and trim tied low

adut [clk rst_n ring zero
+ zero zero zero zero one one one zero one zero zero zero one zero one one one one
+ one one one zero zero one one zero zero one zero zero one zero zero one
+ zero zero one one one one one zero one
+ zero zero one one zero zero one zero zero
+ zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [count12 count11 count10 count9 count8 count7 count6 count5 count4 count3
+ count2 count1 count0
+ temp11 temp10 temp9 temp8 temp7 temp6 temp5 temp4 temp3 temp2 temp1 temp0
+ eoc shdn fault gate run_local run_remote channel gate_remote] logic_model
.model logic_model d_cosim simulation="ivlng"
+ sim_args=["build/rtl/riotherm_cosim.vvp"] delay=1e-12

* -----------------------------------------------------------------------------
* Readout
* -----------------------------------------------------------------------------
* An unknown bit reads 2 V, out of the 0 V to 1 V logic range.

aread [count12 count11 count10 count9 count8 count7 count6 count5 count4 count3
+ count2 count1 count0
+ temp11 temp10 temp9 temp8 temp7 temp6 temp5 temp4 temp3 temp2 temp1 temp0
+ eoc shdn fault run_local run_remote channel]
+ [c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ veoc vshdn vfault vrun_local vrun_remote vchannel] readout
.model readout dac_bridge out_low=0 out_high=1 out_undef=2
+ input_load=1e-12 t_rise=1e-12 t_fall=1e-12

.control
set num_threads=1
save c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 veoc vshdn vfault
+ vrun_local vrun_remote vchannel
tran 10n 170u

* Final values
let last    = length(time) - 1
let count   = 4096*v(c12) + 2048*v(c11) + 1024*v(c10) + 512*v(c9)
+           + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4)
+           + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
let temp    = -2048*v(t11) + 1024*v(t10) + 512*v(t9) + 256*v(t8)
+           + 128*v(t7) + 64*v(t6) + 32*v(t5) + 16*v(t4) + 8*v(t3)
+           + 4*v(t2) + 2*v(t1) + v(t0)
let count_last = count[last]
let temp_last  = temp[last]
let shdn_last  = v(vshdn)[last]
let fault_last = v(vfault)[last]

* Remote ports, from the reset release on
meas tran run_local_low   min v(vrun_local)  from=3u to=170u
meas tran run_remote_high max v(vrun_remote) from=3u to=170u
meas tran channel_high    max v(vchannel)    from=3u to=170u

* Outputs ever unknown
let unknown = 0
foreach bit c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 veoc vshdn vfault
+ vrun_local vrun_remote vchannel
  if vecmax(v($bit)) > 1.5
    let unknown = unknown + 1
  end
end

* EOC times, -1 when absent
let first_eoc  = -1
let second_eoc = -1
meas tran first_eoc  when v(veoc)=0.5 rise=1
meas tran second_eoc when v(veoc)=0.5 rise=2

echo "count = $&count_last"
echo "temp_code = $&temp_last"
echo "shdn = $&shdn_last"
echo "fault = $&fault_last"
echo "first_eoc = $&first_eoc"
echo "second_eoc = $&second_eoc"
echo "run_local_low = $&run_local_low"
echo "run_remote_high = $&run_remote_high"
echo "channel_high = $&channel_high"
echo "unknown_outputs = $&unknown"
.endc

.end
