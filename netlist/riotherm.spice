* =============================================================================
* riotherm.spice      Analog top: sense core, regulator, logic input
* =============================================================================

.subckt riotherm vdd vss vccd vref ring_logic
xcore   vdd  vss vreg     vccd ring_out iota     sense_core
xreg    vdd  vss vref     iota     vreg_out      regulator
xinput  ring_out vss vss vccd vccd ring_logic sky130_fd_sc_hd__clkbuf_1

* rail route to the core
* 200 um of 4 um metal3 from the MIM load: 47 mohm/sq, 12.37 aF/um2 and
* 40.99 aF/um of edge, split between the two ends.
Rroute  vreg_out vreg 2.35
Croute1 vreg_out vss  13f
Croute2 vreg     vss  13f
.ends riotherm
