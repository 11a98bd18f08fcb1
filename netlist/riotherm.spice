* =============================================================================
* riotherm.spice      Analog top: two sense cores, regulator, logic inputs
* =============================================================================

.subckt riotherm vdd vss vccd vref run_local run_remote ring_local ring_remote
xlocal  vdd  vss vreg        run_local   ring_out        iota        sense_core
xremote vdd  vss vreg_far    run_far     ring_out_far    iota_far    sense_core
xreg    vdd  vss vref        iota        vreg_out        regulator
xinput  ring_out    vss vss vccd vccd ring_local  sky130_fd_sc_hd__clkbuf_1
xinput_far ring_in_far vss vss vccd vccd ring_remote sky130_fd_sc_hd__clkbuf_1

* remote bias output into a copy of the OTA's input diode
Xdummy  iota_far iota_far vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=2 m=2

* -----------------------------------------------------------------------------
* Routes
* -----------------------------------------------------------------------------
* Each route is one pi section. Metal3 is 47 mohm/sq, 12.37 aF/um2 and
* 40.99 aF/um of edge; metal2 is 125 mohm/sq, 17.5 aF/um2 and 37.76 aF/um.

* rail to the local core: 200 um of 4 um metal3
Rroute  vreg_out vreg 2.35
Croute1 vreg_out vss  13f
Croute2 vreg     vss  13f

* rail to the remote core: 1 mm of 4 um metal3
Rfar    vreg_out vreg_far 11.75
Cfar1   vreg_out vss      66f
Cfar2   vreg_far vss      66f

* remote ring output to its input cell: 1 mm of 0.3 um metal2
Rring   ring_out_far ring_in_far 417
Cring1  ring_out_far vss         41f
Cring2  ring_in_far  vss         41f

* remote run input from the logic: 1 mm of 0.3 um metal2
Rrun    run_remote run_far 417
Crun1   run_remote vss     41f
Crun2   run_far    vss     41f
.ends riotherm
