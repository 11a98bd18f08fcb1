# =============================================================================
# sense_core.tcl      Magic layout of the sense core leaf cells
# =============================================================================

set out_dir build/layout
file mkdir $out_dir

# -----------------------------------------------------------------------------
# Drawing helpers (all coordinates in um)
# -----------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# straight segments through the points, each point padded by half the width
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc m1 {points} { path metal1 0.2 $points }
proc m2 {points} { path metal2 0.2 $points }
proc m3 {points} { path metal3 0.4 $points }
proc m4 {points} { path metal4 0.4 $points }

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.19; pad metal3 $x $y 0.2;  pad via2 $x $y 0.14 }
proc via3 {x y} { pad metal3 $x $y 0.2;  pad metal4 $x $y 0.2;  pad via3 $x $y 0.16 }

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# -----------------------------------------------------------------------------
# Generated devices
# -----------------------------------------------------------------------------
# A device is placed by the lower-left corner of its guard ring centre lines.
# Its terminals are found from that ring: source and drain strips left (a) and
# right (b) of the gate, gate contacts above and below the channel. Where two
# devices share a ring side, only the right one keeps its contacts there.

proc mos {name model w l x y args} {
    global device
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 {*}$args
    lassign [instance list abutment $name] x1 y1 x2 y2
    set left   [expr {$x1 / 200.0}]
    set bottom [expr {$y1 / 200.0}]
    set right  [expr {$x2 / 200.0}]
    set top    [expr {$y2 / 200.0}]
    set inset  [expr {[string match *g5v0d10v5 $model] ? 0.69 : 0.51}]
    set device($name) [dict create w $w l $l left $left right $right \
        bottom $bottom top $top x [expr {($left + $right) / 2.0}] \
        y [expr {($bottom + $top) / 2.0}] inset $inset]

    # a short gate's contact pads are under the metal1 minimum area
    if {$l < 0.3} {
        foreach {side sign} {top 1 bottom -1} {
            lassign [gate $name $side] gx gy
            rect metal1 [expr {$gx - 0.145}] [expr {$gy - $sign * 0.115}] \
                        [expr {$gx + 0.145}] [expr {$gy + $sign * 0.175}]
        }
    }
}

proc dev {name key} { global device; return [dict get $device($name) $key] }

proc sd {name side} {
    set offset [expr {[dev $name l] / 2.0 + 0.145}]
    set sign [expr {$side eq "a" ? -1 : 1}]
    return [list [expr {[dev $name x] + $sign * $offset}] [dev $name y]]
}

proc gate {name side} {
    if {$side eq "top"} {
        return [list [dev $name x] [expr {[dev $name top] - [dev $name inset]}]]
    }
    return [list [dev $name x] [expr {[dev $name bottom] + [dev $name inset]}]]
}

# strip to a ring rail, on a narrow line clear of the gate contact
proc to_rail {name side rail_y} {
    lassign [sd $name $side] x y
    set gate_half [expr {max([dev $name l] - 0.04, 0.29) / 2.0}]
    set inner [expr {max([dev $name l] / 2.0 + 0.12, $gate_half + 0.14)}]
    set sign [expr {$side eq "a" ? -1 : 1}]
    set x1 [expr {[dev $name x] + $sign * $inner}]
    set x2 [expr {$x1 + $sign * 0.14}]
    rect metal1 $x1 $y $x2 $rail_y
}

proc xof {point} { return [lindex $point 0] }
proc yof {point} { return [lindex $point 1] }

proc start_cell {name} {
    global device
    array unset device
    load $name -silent
    box values 0 0 0 0
}

proc save_cell {name} {
    global out_dir
    load $name
    select top cell
    gds write $out_dir/$name.gds
}

# -----------------------------------------------------------------------------
# ring_buffer
# -----------------------------------------------------------------------------
# PMOS row under the vreg rail, NMOS row on the vss rail, gates joined down
# the middle and the three gate nets in a metal2 channel between the rows.

proc draw_ring_buffer {} {
    start_cell ring_buffer

    set top 7.08
    set columns {
        fb    1.0   1    0.42 0.42 1
        in1   4.93  1    0.42 0.42 0
        in2   7.36  1    0.42 0.42 1
        sharp 11.79 0.5  0.42 0.42 0
        drive 13.72 0.15 0.84 0.42 1
    }
    foreach {role x l wp wn right} $columns {
        mos Mp$role pfet_01v8 $wp $l $x [expr {$top - $wp - 1.66}] viagt 100 grc $right
        mos Mn$role nfet_01v8 $wn $l $x 0 viagb 100 grc $right
    }

    # rails and the shared well
    rect nwell 0.735 [expr {[dev Mpdrive bottom] - 0.265}] 15.565 [expr {$top + 0.265}]
    pin vreg metal1 0.8 [expr {$top - 0.115}] 15.5 [expr {$top + 0.3}] 1
    pin vss  metal1 0.3 -0.3 15.5 0.115 2

    # series links and rail ties
    set pmid [yof [sd Mpin1 a]]
    set nmid [yof [sd Mnin1 a]]
    m1 [list [xof [sd Mpin1 b]] $pmid [xof [sd Mpin2 a]] $pmid]
    m1 [list [xof [sd Mnin1 b]] $nmid [xof [sd Mnin2 a]] $nmid]
    m1 [list [xof [sd Mpsharp b]] $pmid [xof [sd Mpdrive a]] $pmid]
    m1 [list [xof [sd Mnsharp b]] $nmid [xof [sd Mndrive a]] $nmid]
    to_rail Mpin1 a $top
    to_rail Mnin1 a 0
    m1 [list 13.72 $pmid 13.72 $top]
    m1 [list 13.72 $nmid 13.72 0]

    # gates, PMOS bottom contact to NMOS top contact
    foreach role {fb in1 in2 sharp drive} {
        m1 [concat [gate Mp$role bottom] [gate Mn$role top]]
    }

    # feedback devices: drains to the opposite rails, sources to pup and pdn
    m1 [list [xof [sd Mpfb a]] $pmid 0.5 $pmid 0.5 0]
    m1 [list [xof [sd Mnfb b]] $nmid 4.2 $nmid 4.2 $top]
    via1 {*}[sd Mpfb b]
    via1 7.36 $pmid
    m2 [list [xof [sd Mpfb b]] $pmid 7.36 $pmid]
    via1 {*}[sd Mnfb a]
    via1 7.36 $nmid
    m2 [list [xof [sd Mnfb a]] $nmid 7.36 $nmid]

    # trig and sharp drains
    m1 [list [xof [sd Mpin2 b]] $pmid 10.45 $pmid 10.45 $nmid [xof [sd Mnin2 b]] $nmid]
    m1 [list [xof [sd Mpsharp a]] $pmid 11.15 $pmid 11.15 $nmid [xof [sd Mnsharp a]] $nmid]

    # gate channel
    set in_y 2.6
    set trig_y 3.2
    set sharp_y 3.8
    foreach x [list [dev Mpin1 x] [dev Mpin2 x]] { via1 $x $in_y }
    m2 [list 0.4 $in_y [dev Mpin2 x] $in_y]
    pin in metal2 0.3 [expr {$in_y - 0.1}] 0.7 [expr {$in_y + 0.1}] 3
    foreach x [list [dev Mpfb x] 10.45 [dev Mpsharp x]] { via1 $x $trig_y }
    m2 [list [dev Mpfb x] $trig_y [dev Mpsharp x] $trig_y]
    foreach x [list 11.15 [dev Mpdrive x]] { via1 $x $sharp_y }
    m2 [list 11.15 $sharp_y [dev Mpdrive x] $sharp_y]

    # output
    set dmid [yof [sd Mpdrive b]]
    m1 [list [xof [sd Mpdrive b]] $dmid 15.8 $dmid 15.8 $nmid [xof [sd Mndrive b]] $nmid]
    pin out metal1 15.7 2.6 15.9 3.0 4

save_cell ring_buffer
}

# -----------------------------------------------------------------------------
# vbe_stack
# -----------------------------------------------------------------------------
# The two pnp cells sit side by side, mirrored in their wiring. Their base and
# collector rings are li only, so each is reached by a row of mcon under a
# metal1 strip along its bottom side.

proc mcon_row {x1 x2 y} {
    for {set x $x1} {$x + 0.17 <= $x2} {set x [expr {$x + 0.38}]} {
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

proc draw_vbe_stack {} {
    start_cell vbe_stack

    set pitch     7.7
    set collector 0.38
    set base      1.125
    set emitter   3.35
    foreach {name x} [list Q1 0 Q2 $pitch] {
        box values [um $x] 0 [um $x] 0
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        rect metal1 [expr {$x + 0.3}] [expr {$collector - 0.115}] \
                    [expr {$x + 6.4}] [expr {$collector + 0.115}]
        mcon_row [expr {$x + 0.4}] [expr {$x + 6.3}] $collector
        rect metal1 [expr {$x + 1.1}] [expr {$base - 0.115}] \
                    [expr {$x + 5.6}] [expr {$base + 0.115}]
        mcon_row [expr {$x + 1.2}] [expr {$x + 5.5}] $base
        rect metal1 [expr {$x + 2.0}] 2.0 [expr {$x + 4.7}] 4.7
    }

    # Q1 base on the collector rail, Q1 emitter to Q2 base
    rect metal1 1.1 [expr {$collector - 0.115}] 5.6 [expr {$base + 0.115}]
    pin vss metal1 0.3 [expr {$collector - 0.115}] [expr {$pitch + 6.4}] \
        [expr {$collector + 0.115}] 3
    path metal1 0.23 [list 4.5 $emitter 7.2 $emitter 7.2 $base [expr {$pitch + 1.5}] $base]
    pin mid metal1 7.1 2.0 7.3 2.4 2
    path metal1 0.23 [list [expr {$pitch + 4.5}] $emitter [expr {$pitch + 7.2}] $emitter]
    pin vcs metal1 [expr {$pitch + 6.9}] [expr {$emitter - 0.2}] \
        [expr {$pitch + 7.3}] [expr {$emitter + 0.2}] 1

    save_cell vbe_stack
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

# Magic exits 0 after a script error, so the error is caught and returned.
if {[catch {
    foreach cell {ring_buffer vbe_stack} { draw_$cell }
} message]} {
    puts stderr "sense_core.tcl: $message"
    exit 1
}
quit -noprompt
