* =============================================================================
* sense_core.spice    Bias, VBE stack, starved ring and buffer
* =============================================================================

.subckt sense_core vdd vss vreg run ring_out iota
xbias   vdd  vss mid vcs iota  bias
xstack  vcs  mid vss           vbe_stack
xring   vreg vss vcs run osc   ring
xbuffer vreg vss osc ring_out  ring_buffer
.ends sense_core
