* =============================================================================
* regulator.spice     1.8 V ring rail regulator
* =============================================================================

.subckt regulator vdd vss vref ibias vreg
xamp  vdd vss fb   vref gate ibias comp ota
xpass vdd vss gate vreg fb    comp      ldo_pass
.ends regulator
