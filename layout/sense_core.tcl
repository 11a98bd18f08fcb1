# =============================================================================
# sense_core.tcl      Magic layout of the sense core macro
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

# segments padded by half the width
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
proc m2_wide {points} { path metal2 0.32 $points }
proc m3 {points} { path metal3 0.4 $points }
proc m4 {points} { path metal4 0.4 $points }

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.19; pad metal3 $x $y 0.2;  pad via2 $x $y 0.14 }
proc via3 {x y} { pad metal3 $x $y 0.2;  pad metal4 $x $y 0.2;  pad via3 $x $y 0.16 }

proc pin {name layer x1 y1 x2 y2 index} {
    global current_cell pins
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    set pins($current_cell/$name) [list $layer $x1 $y1 $x2 $y2]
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

    # The abutment box comes back in Magic's 5 nm internal units.
    lassign [instance list abutment $name] x1 y1 x2 y2
    set left   [expr {$x1 / 200.0}]
    set bottom [expr {$y1 / 200.0}]
    set right  [expr {$x2 / 200.0}]
    set top    [expr {$y2 / 200.0}]
    set inset  [expr {[string match *g5v0d10v5 $model] ? 0.69 : 0.51}]
    set device($name) [dict create w $w l $l left $left right $right \
        bottom $bottom top $top x [expr {($left + $right) / 2.0}] \
        y [expr {($bottom + $top) / 2.0}] inset $inset]

    # A short gate's contact pads are under the metal1 minimum area, so they
    # are widened away from the channel.
    if {$l < 0.3} {
        foreach {side sign} {top 1 bottom -1} {
            lassign [gate $name $side] gate_x gate_y
            rect metal1 [expr {$gate_x - 0.145}] [expr {$gate_y - $sign * 0.115}] \
                        [expr {$gate_x + 0.145}] [expr {$gate_y + $sign * 0.175}]
        }
    }
}

proc field {name key} { global device; return [dict get $device($name) $key] }

proc strip {name side} {
    set offset [expr {[field $name l] / 2.0 + 0.145}]
    set sign [expr {$side eq "a" ? -1 : 1}]
    return [list [expr {[field $name x] + $sign * $offset}] [field $name y]]
}

proc gate {name side} {
    if {$side eq "top"} {
        return [list [field $name x] [expr {[field $name top] - [field $name inset]}]]
    }
    return [list [field $name x] [expr {[field $name bottom] + [field $name inset]}]]
}

# strip to a ring rail
proc to_rail {name side rail_y} {
    lassign [strip $name $side] x y
    set gate_half [expr {max([field $name l] - 0.04, 0.29) / 2.0}]
    set inner [expr {max([field $name l] / 2.0 + 0.12, $gate_half + 0.14)}]
    set sign [expr {$side eq "a" ? -1 : 1}]
    set x1 [expr {[field $name x] + $sign * $inner}]
    set x2 [expr {$x1 + $sign * 0.14}]
    rect metal1 $x1 $y $x2 $rail_y
}

proc x_of {point} { return [lindex $point 0] }
proc y_of {point} { return [lindex $point 1] }

proc start_cell {name} {
    global device current_cell
    array unset device
    set current_cell $name
    load $name -silent
    box values 0 0 0 0
}

proc finish_cell {name} {
    global outline
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    set outline($name) [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
        [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# -----------------------------------------------------------------------------
# Schmitt trigger input
# -----------------------------------------------------------------------------
# Drawn once for the buffer and once for each dummy load in the ring, so that
# every ring node sees the same input. PMOS under the vreg rail at row_top,
# NMOS on the vss rail at 0, gates joined down the middle, and the input and
# trig nets on metal2 tracks between the rows.

set row_top 7.08
set in_y    2.6
set trig_y  3.2

proc trigger {x0 tag} {
    global row_top in_y trig_y
    set columns {
        fb  1.0  1
        in1 4.93 0
        in2 7.36 1
    }
    foreach {role offset right_contacts} $columns {
        set x [expr {$x0 + $offset}]
        mos Mp$role$tag pfet_01v8 0.42 1 $x [expr {$row_top - 2.08}] viagt 100 grc $right_contacts
        mos Mn$role$tag nfet_01v8 0.42 1 $x 0 viagb 100 grc $right_contacts
    }
    foreach {p n} {Mpfb Mnfb Mpin1 Mnin1 Mpin2 Mnin2} {
        set $p $p$tag
        set $n $n$tag
    }

    # series links, rail ties and gates
    set pmos_y [y_of [strip $Mpin1 a]]
    set nmos_y [y_of [strip $Mnin1 a]]
    set link [field $Mpin1 right]
    m1 [list [x_of [strip $Mpin1 b]] $pmos_y [x_of [strip $Mpin2 a]] $pmos_y]
    m1 [list [x_of [strip $Mnin1 b]] $nmos_y [x_of [strip $Mnin2 a]] $nmos_y]
    to_rail $Mpin1 a $row_top
    to_rail $Mnin1 a 0
    foreach {p n} [list $Mpfb $Mnfb $Mpin1 $Mnin1 $Mpin2 $Mnin2] {
        m1 [concat [gate $p bottom] [gate $n top]]
    }

    # feedback devices
    set vss_x  [expr {$x0 + 0.5}]
    set vreg_x [expr {$x0 + 4.2}]
    m1 [list [x_of [strip $Mpfb a]] $pmos_y $vss_x $pmos_y $vss_x 0]
    m1 [list [x_of [strip $Mnfb b]] $nmos_y $vreg_x $nmos_y $vreg_x $row_top]
    foreach {name middle} [list $Mpfb $pmos_y $Mnfb $nmos_y] {
        set side [expr {$name eq $Mpfb ? "b" : "a"}]
        via1 [x_of [strip $name $side]] $middle
        via1 $link $middle
        m2 [list [x_of [strip $name $side]] $middle $link $middle]
    }

    # trig net
    set trig_x [expr {$x0 + 10.45}]
    m1 [list [x_of [strip $Mpin2 b]] $pmos_y $trig_x $pmos_y $trig_x $nmos_y \
        [x_of [strip $Mnin2 b]] $nmos_y]
    foreach x [list [field $Mpfb x] $trig_x] { via1 $x $trig_y }
    m2 [list [field $Mpfb x] $trig_y $trig_x $trig_y]

    # input net
    foreach x [list [field $Mpin1 x] [field $Mpin2 x]] { via1 $x $in_y }
    m2 [list [field $Mpin1 x] $in_y [field $Mpin2 x] $in_y]
}

# -----------------------------------------------------------------------------
# ring_buffer
# -----------------------------------------------------------------------------

proc draw_ring_buffer {} {
    global row_top in_y trig_y
    start_cell ring_buffer

    trigger 0 ""
    set sharp_y 3.8
    mos Mpsharp pfet_01v8 0.42 0.5  11.79 [expr {$row_top - 2.08}] viagt 100 grc 0
    mos Mnsharp nfet_01v8 0.42 0.5  11.79 0 viagb 100 grc 0
    mos Mpdrive pfet_01v8 0.84 0.15 13.72 [expr {$row_top - 2.5}] viagt 100
    mos Mndrive nfet_01v8 0.42 0.15 13.72 0 viagb 100

    # rails and the shared well
    set right [expr {[field Mpdrive right] + 0.2}]
    rect nwell 0.735 [expr {[field Mpdrive bottom] - 0.265}] [expr {[field Mpdrive right] + 0.265}] \
        [expr {$row_top + 0.265}]
    pin vreg metal1 0.8 [expr {$row_top - 0.115}] $right [expr {$row_top + 0.3}] 1
    pin vss  metal1 0.3 -0.3 $right 0.115 2

    # inverter supplies
    set pmos_y [y_of [strip Mpsharp a]]
    set nmos_y [y_of [strip Mnsharp a]]
    set link [field Mpsharp right]
    m1 [list [x_of [strip Mpsharp b]] $pmos_y [x_of [strip Mpdrive a]] $pmos_y]
    m1 [list [x_of [strip Mnsharp b]] $nmos_y [x_of [strip Mndrive a]] $nmos_y]
    m1 [list $link $pmos_y $link $row_top]
    m1 [list $link $nmos_y $link 0]
    foreach role {sharp drive} {
        m1 [concat [gate Mp$role bottom] [gate Mn$role top]]
    }

    # sharpening inverter and driver
    set sharp_x 11.15
    via1 [field Mpsharp x] $trig_y
    m2 [list 10.45 $trig_y [field Mpsharp x] $trig_y]
    m1 [list [x_of [strip Mpsharp a]] $pmos_y $sharp_x $pmos_y $sharp_x $nmos_y \
        [x_of [strip Mnsharp a]] $nmos_y]
    foreach x [list $sharp_x [field Mpdrive x]] { via1 $x $sharp_y }
    m2 [list $sharp_x $sharp_y [field Mpdrive x] $sharp_y]

    # buffer ports
    m2 [list 0.4 $in_y [field Mpin1 x] $in_y]
    pin in metal2 0.3 [expr {$in_y - 0.1}] 0.7 [expr {$in_y + 0.1}] 3
    set out_x [expr {$right + 0.3}]
    set drive_y [y_of [strip Mpdrive b]]
    m1 [list [x_of [strip Mpdrive b]] $drive_y $out_x $drive_y $out_x $nmos_y \
        [x_of [strip Mndrive b]] $nmos_y]
    pin out metal1 [expr {$out_x - 0.1}] 2.6 [expr {$out_x + 0.1}] 3.0 4

    finish_cell ring_buffer
}

# -----------------------------------------------------------------------------
# ring
# -----------------------------------------------------------------------------
# Left to right: source resistors, converter and NMOS diode, then one row of
# five equal columns (dummy load on ring1, stages 1 to 3, dummy load on ring2)
# with a MIM load under each stage. The eight 16 um PMOS of the mirror stand
# in one row above the stages, diode and copy in the middle and each stage's
# pair placed symmetrically about them, and feed the stages through metal3
# tracks.
#
# The nbias bus runs on metal2 along the bottom gate contacts of the starving
# sources, 2 um under the ring tracks, and drops to it on metal4 across the
# ring1 track. It couples under 1 fF into each ring node.

set stage_pitch 13.0
set resistor_y  -12.1

proc draw_ring {} {
    global row_top in_y trig_y stage_pitch resistor_y
    start_cell ring

    # source resistors
    box values 0 [um $resistor_y] 0 [um $resistor_y]
    magic::gencell sky130::sky130_fd_pr__res_generic_po Rgeneric \
        w 0.5 l 45.5 nx 17 snake 1 viagb 100
    lassign [instance list abutment Rgeneric] x1 y1 x2 y2
    set generic_right [expr {$x2 / 200.0}]
    set generic_top   [expr {$y2 / 200.0}]
    set poly_x [expr {$generic_right + 1.0}]
    box values [um $poly_x] [um $resistor_y] [um $poly_x] [um $resistor_y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 Rpoly \
        w 1 l 36 nx 3 snake 1 wmax 1 viagb 100
    lassign [instance list abutment Rpoly] x1 y1 x2 y2
    set poly_right  [expr {$x2 / 200.0}]
    set poly_middle [expr {$poly_x + 1.065}]
    set poly_end    [expr {$poly_right - 1.065}]
    set poly_bottom [expr {$resistor_y + 1.645}]
    set poly_top    [expr {$y2 / 200.0 - 1.645}]

    # converter and NMOS diode
    set x [expr {$poly_right + 1.5}]
    mos Mconvert nfet_01v8 0.7 4 $x 0 viagb 100
    mos Mndiode  nfet_01v8 1 2 [expr {[field Mconvert right] + 1.0}] 0 viagb 100

    # stage row
    set first_x [expr {[field Mndiode right] + 1.0}]
    set columns {}
    for {set k 0} {$k < 5} {incr k} { lappend columns [expr {$first_x + $k * $stage_pitch}] }
    lassign $columns dummy1_x stage1_x stage2_x stage3_x dummy2_x
    trigger $dummy1_x 1
    trigger $dummy2_x 2
    set stages [list 1 $stage1_x osc ring1 2 $stage2_x ring1 ring2 3 $stage3_x ring2 osc]
    foreach {k stage_x input output} $stages {
        mos Mnsource${k}a nfet_01v8 1 2 [expr {$stage_x + 0.5}] 0 viagb 100 grc 0
        mos Mnsource${k}b nfet_01v8 1 2 [expr {$stage_x + 3.93}] 0 viagb 100
        mos Mnswitch$k nfet_01v8 0.42 0.5 [expr {$stage_x + 8.36}] 0 viagb 100
        mos Mpswitch$k pfet_01v8 2 1 [expr {$stage_x + 8.11}] [expr {$row_top - 3.66}] viagt 100
        mos Mphold$k pfet_01v8 0.42 0.5 [expr {$stage_x + 4.0}] [expr {$row_top - 2.08}] viagt 100
        box values [um [expr {$stage_x + 0.5}]] [um [expr {$resistor_y}]] \
                   [um [expr {$stage_x + 0.5}]] [um [expr {$resistor_y}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cload$k w 10.5 l 10.5
    }

    # PMOS mirror row
    set mirror_y 12.0
    set order {Mpsource3a Mpsource2a Mpsource1a Mpdiode Mpcopy Mpsource1b Mpsource2b Mpsource3b}
    set mirror_l 4
    set x [expr {$stage2_x + 6.5 - 4 * ($mirror_l + 1.43)}]
    foreach name $order {
        set right_contacts [expr {$name eq "Mpsource3b" ? 1 : 0}]
        mos $name pfet_01v8_lvt 16 $mirror_l $x $mirror_y viagt 100 grc $right_contacts
        set x [field $name right]
    }
    set mirror_left  [field Mpsource3a left]
    set mirror_right [field Mpsource3b right]
    set mirror_top   [field Mpsource3a top]

    # wells and rails
    set row_right [expr {$dummy2_x + 10.7}]
    rect nwell [expr {$dummy1_x + 0.735}] [expr {[field Mpswitch1 bottom] - 0.265}] \
        [expr {$dummy2_x + 10.055}] [expr {$row_top + 0.265}]
    rect nwell [expr {$mirror_left - 0.265}] [expr {$mirror_y - 0.265}] \
        [expr {$mirror_right + 0.265}] [expr {$mirror_top + 0.265}]
    pin vreg metal1 [expr {$dummy1_x + 0.8}] [expr {$row_top - 0.115}] \
        $row_right [expr {$row_top + 0.3}] 1
    rect metal1 [expr {$mirror_left - 0.6}] [expr {$mirror_top - 0.115}] \
        [expr {$mirror_right + 0.6}] [expr {$mirror_top + 0.3}]
    foreach x [list [expr {$mirror_left - 0.5}] [expr {$mirror_right + 0.5}]] {
        m1 [list $x $row_top $x $mirror_top]
    }
    pin vss metal1 -0.6 -0.3 $row_right 0.115 2

    # resistor ties to vss
    m1 [list -0.4 0 -0.4 $resistor_y $poly_right $resistor_y]
    set generic_low [list 0.815 [expr {$resistor_y + 0.73}]]
    set generic_high [list [expr {$generic_right - 0.815}] [expr {$generic_top - 0.73}]]
    foreach end [list $generic_low $generic_high] {
        lassign $end end_x end_y
        rect li1 [expr {$end_x - 0.25}] [expr {$end_y - 0.165}] [expr {$end_x + 0.25}] [expr {$end_y + 0.165}]
        pad mcon $end_x $end_y 0.085
        pad metal1 $end_x $end_y 0.145
    }
    m1 [list [x_of $generic_low] [y_of $generic_low] [x_of $generic_low] $resistor_y]

    # The snake generators leave their end contacts on li1 only, so mcon and
    # metal1 are added here.
    foreach {end_x end_y} [list $poly_middle $poly_bottom $poly_end $poly_top] {
        foreach offset {-0.36 0 0.36} { pad mcon $end_x [expr {$end_y + $offset}] 0.085 }
        rect metal1 [expr {$end_x - 0.145}] [expr {$end_y - 0.505}] \
                    [expr {$end_x + 0.145}] [expr {$end_y + 0.505}]
    }

    # rtap between the resistors
    lassign $generic_high tap_x rtap_y
    m1 [list $tap_x $rtap_y $poly_end $rtap_y $poly_end $poly_top]

    # degen to the poly resistor
    lassign [strip Mconvert a] source_x source_y
    set degen_x [expr {[field Mconvert left] - 0.5}]
    m1 [list $source_x $source_y $degen_x $source_y]
    via1 $degen_x $source_y
    via1 $poly_middle $poly_bottom
    m2 [list $degen_x $source_y $degen_x $poly_bottom $poly_middle $poly_bottom]
    lassign [gate Mconvert top] gate_x gate_y
    pin vcs metal1 [expr {$gate_x - 1.0}] [expr {$gate_y - 0.115}] \
        [expr {$gate_x + 1.0}] [expr {$gate_y + 0.115}] 3

    # NMOS diode and nbias
    to_rail Mndiode a 0
    lassign [strip Mndiode b] nbias_x diode_y
    lassign [gate Mndiode top] gate_x gate_y
    via1 $nbias_x $diode_y
    via1 $gate_x $gate_y
    m2 [list $gate_x $gate_y $nbias_x $gate_y]

    # nbias bus under the stages
    set bus_y [y_of [gate Mnsource1a bottom]]
    set drop_x [expr {$stage1_x - 1.0}]
    set bus_end [expr {$stage3_x + 10.4}]
    m2 [list $drop_x $bus_y $bus_end $bus_y]
    via2 $drop_x $bus_y
    via3 $drop_x $bus_y
    pad metal3 $drop_x $bus_y 0.25

    # stage wiring
    set hold_link_y 4.7
    foreach {k stage_x input output} $stages {
        set pmos_y   [y_of [strip Mpswitch$k a]]
        set switch_y [y_of [strip Mnswitch$k a]]
        set source_y [y_of [strip Mnsource${k}a a]]
        set link [field Mnsource${k}a right]
        to_rail Mnsource${k}a a 0
        to_rail Mnsource${k}b b 0
        m1 [list [x_of [strip Mnsource${k}a b]] $source_y [x_of [strip Mnsource${k}b a]] $source_y]
        foreach name [list Mnsource${k}a Mnsource${k}b] { via1 [field $name x] $bus_y }

        # nbot link
        via1 [x_of [strip Mnswitch$k a]] $switch_y
        via1 $link $source_y
        m2_wide [list [x_of [strip Mnswitch$k a]] $switch_y [x_of [strip Mnswitch$k a]] $source_y \
            $link $source_y]

        # switch gates and output
        set out_x [expr {$stage_x + 10.95}]
        m1 [concat [gate Mpswitch$k bottom] [gate Mnswitch$k top]]
        m1 [list [x_of [strip Mpswitch$k b]] $pmos_y $out_x $pmos_y $out_x $switch_y \
            [x_of [strip Mnswitch$k b]] $switch_y]
        set track(in$k)  [expr {$input eq "osc" ? $trig_y : $in_y}]
        set track(out$k) [expr {$output eq "osc" ? $trig_y : $in_y}]
        via1 [field Mnswitch$k x] $track(in$k)
        via1 $out_x $track(out$k)

        # hold pull-up from ptop
        lassign [strip Mphold$k a] hold_source_x hold_y
        lassign [strip Mpswitch$k a] switch_source_x
        set hold_source_y [expr {$row_top + 0.45}]
        via1 $hold_source_x $hold_y
        m2 [list $hold_source_x $hold_y $hold_source_x $hold_source_y $switch_source_x $hold_source_y]
        lassign [strip Mphold$k b] hold_x
        via1 $hold_x $hold_y
        via1 $out_x $hold_link_y
        m2 [list $hold_x $hold_y $hold_x $hold_link_y $out_x $hold_link_y]
        set side [expr {$k == 3 ? "bottom" : "top"}]
        lassign [gate Mphold$k $side] gate_x gate_y
        set tap_x [expr {$gate_x + 0.935}]
        m1 [list $gate_x $gate_y $tap_x $gate_y]
        via1 $tap_x $gate_y
        via2 $tap_x $gate_y

        # load capacitor
        via1 $out_x $switch_y
        via2 $out_x $switch_y
        via3 $out_x $switch_y
        pad metal3 $out_x $switch_y 0.25
        m4 [list $out_x $switch_y $out_x [expr {$resistor_y + 10.0}]]
        foreach offset {3.0 7.0} {
            set plate_x [expr {$stage_x + $offset}]
            rect metal3 [expr {$plate_x - 0.2}] [expr {$resistor_y + 10.8}] [expr {$plate_x + 0.2}] -0.1
            via2 $plate_x -0.1
            via1 $plate_x -0.1
        }
    }

    # The bottom plates are joined, since apart they would need the 1.34 um
    # MIM-to-metal3 spacing.
    foreach stage_x [list $stage1_x $stage2_x] {
        rect metal3 [expr {$stage_x + 12.5}] $resistor_y [expr {$stage_x + 13.8}] [expr {$resistor_y + 10.9}]
    }

    # ring tracks
    m2 [list [field Mpin11 x] $in_y [field Mnswitch2 x] $in_y]
    m2 [list [expr {$stage2_x + 10.95}] $in_y [field Mpin22 x] $in_y]
    m2 [list [field Mnswitch1 x] $trig_y [expr {$stage3_x + 10.95}] $trig_y]
    set osc_x [expr {$stage3_x + 10.95}]
    pin osc metal1 [expr {$osc_x - 0.1}] 4.0 [expr {$osc_x + 0.1}] 4.4 5

    # mirror sources and gates
    set gate_y [y_of [gate Mpdiode top]]
    set drain_y [expr {$mirror_y + 1.33}]
    foreach name $order {
        to_rail $name a $mirror_top
        via1 [field $name x] $gate_y
    }
    m2 [list [field Mpsource3a x] $gate_y [field Mpsource3b x] $gate_y]

    # mirror drains to tracks
    set tracks {ptop1 8.0 ptop2 8.8 ptop3 9.6 pbias 10.4 nbias 11.2}
    set drains {Mpsource1a ptop1 Mpsource1b ptop1 Mpsource2a ptop2 Mpsource2b ptop2
                Mpsource3a ptop3 Mpsource3b ptop3 Mpdiode pbias Mpcopy nbias}
    foreach {name net} $drains {
        set track_y [dict get $tracks $net]
        lassign [strip $name b] drain_x
        lappend reach($net) $drain_x
        via1 $drain_x $drain_y
        via2 $drain_x $track_y
        m2 [list $drain_x $drain_y $drain_x $track_y]
    }
    lassign [strip Mpdiode b] drain_x
    m2 [list $drain_x $drain_y $drain_x $gate_y]

    # track drops
    foreach {k stage_x input output} $stages {
        lassign [strip Mpswitch$k a] source_x pmos_y
        set track_y [dict get $tracks ptop$k]
        lappend reach(ptop$k) $source_x
        via2 $source_x $track_y
        via1 $source_x $pmos_y
        m2 [list $source_x $track_y $source_x $pmos_y]
    }
    lassign [strip Mconvert b] drain_x convert_y
    lappend reach(pbias) $drain_x
    via2 $drain_x [dict get $tracks pbias]
    via1 $drain_x $convert_y
    m2 [list $drain_x $convert_y $drain_x [dict get $tracks pbias]]
    lappend reach(nbias) $nbias_x $drop_x
    via2 $nbias_x [dict get $tracks nbias]
    m2 [list $nbias_x $diode_y $nbias_x [dict get $tracks nbias]]
    via3 $drop_x [dict get $tracks nbias]
    m4 [list $drop_x [dict get $tracks nbias] $drop_x $bus_y]
    foreach {net track_y} $tracks {
        set xs [lsort -real $reach($net)]
        m3 [list [lindex $xs 0] $track_y [lindex $xs end] $track_y]
    }

    run_control $mirror_top $mirror_right $stage1_x $stage3_x $nbias_x [dict get $tracks nbias]

    finish_cell ring
}

# -----------------------------------------------------------------------------
# Run control
# -----------------------------------------------------------------------------
# Above the mirror: the three long NMOS in the lower row, the long PMOS of the
# slow inverters above their NMOS, and the short devices above Mnweak. run_buf
# and run_late reach the hold gates on metal3 lines over the three stage
# columns alike, fed on metal4 between stage 3 and the ring2 dummy, so neither
# passes a dummy load.

proc run_control {mirror_top mirror_right stage1_x stage3_x nbias_x nbias_track} {
    global row_top anchor
    set lower_y [expr {$mirror_top + 0.93}]
    set upper_y [expr {$lower_y + 3.4}]
    set left 21.5
    set gap 0.6

    # lower row
    set x $left
    foreach name {Mnweak Mnrun3 Mnrun4} {
        set top_contacts [expr {$name eq "Mnweak" ? 100 : 0}]
        mos $name nfet_01v8 0.5 20 $x $lower_y viagb 100 viagt $top_contacts
        set x [expr {[field $name right] + $gap}]
    }

    # upper row
    set x $left
    foreach {name model w l} {Mprun1 pfet_01v8 0.42 0.5 Mprun2 pfet_01v8 0.42 0.5} {
        mos $name $model $w $l $x $upper_y viagt 100
        set x [expr {[field $name right] + $gap}]
    }
    set x [expr {$x + 1.2}]
    foreach {name w l} {Mnrun1 0.42 0.5 Mnrun2 0.42 0.5 Mnkeep 0.42 4 Mnstop 0.42 1} {
        mos $name nfet_01v8 $w $l $x $upper_y viagb 100
        set x [expr {[field $name right] + $gap}]
    }
    foreach {name above} {Mprun3 Mnrun3 Mprun4 Mnrun4} {
        mos $name pfet_01v8 0.5 20 [field $above left] $upper_y viagt 100
    }
    foreach {first last} {Mprun1 Mprun2 Mprun3 Mprun4} {
        rect nwell [expr {[field $first left] - 0.265}] [expr {$upper_y - 0.265}] \
            [expr {[field $last right] + 0.265}] [expr {[field $last top] + 0.265}]
    }

    # row supplies
    set right [expr {[field Mnrun4 right] + 0.1}]
    set vreg_x [expr {$right + 0.4}]
    rect metal1 20.7 [expr {$lower_y - 0.115}] $right [expr {$lower_y + 0.115}]
    rect metal1 [expr {[field Mnrun1 left] - 0.3}] [expr {$upper_y - 0.115}] \
        [expr {[field Mnstop right] + 0.3}] [expr {$upper_y + 0.115}]
    foreach x [list [field Mnrun1 left] [field Mnstop right]] {
        m1 [list $x $upper_y $x [field Mnweak top]]
    }
    set vreg_y [field Mprun3 top]
    rect metal1 21.2 [expr {$vreg_y - 0.115}] [expr {$vreg_x + 0.1}] [expr {$vreg_y + 0.115}]
    rect metal1 [expr {$mirror_right + 0.5}] [expr {$mirror_top - 0.115}] [expr {$vreg_x + 0.1}] \
        [expr {$mirror_top + 0.3}]
    m1 [list $vreg_x $mirror_top $vreg_x $vreg_y]
    foreach name {Mnweak Mnrun3 Mnrun4 Mnrun1 Mnrun2 Mnkeep Mnstop} {
        to_rail $name a [field $name bottom]
    }
    foreach name {Mprun1 Mprun2 Mprun3 Mprun4} {
        to_rail $name a [field $name top]
    }

    # vss round the left edge
    set vss_top [expr {[field Mprun3 top] + 4.0}]
    m1 [list -0.4 0 -0.4 $vss_top 20.8 $vss_top 20.8 $lower_y]
    set anchor(ring/vss_lower) [list 20.8 $lower_y]
    set anchor(ring/vreg_top)  [list $vreg_x $vreg_y]

    # slow inverters
    set gap_y [expr {([field Mnrun3 top] + [field Mprun3 bottom]) / 2.0}]
    foreach {n p} {Mnrun3 Mprun3 Mnrun4 Mprun4} {
        m1 [concat [gate $n top] [gate $p bottom]]
        lassign [strip $n b] drain_x
        via1 $drain_x [y_of [strip $n b]]
        via1 $drain_x [y_of [strip $p b]]
        m2 [list $drain_x [y_of [strip $n b]] $drain_x [y_of [strip $p b]]]
    }
    set late_n_x [x_of [strip Mnrun3 b]]
    via1 $late_n_x $gap_y
    via1 [field Mnrun4 x] $gap_y
    m2 [list $late_n_x $gap_y [field Mnrun4 x] $gap_y]

    # channel lines above the upper row
    set line_y [dict create run_n [expr {$vreg_y + 0.8}] run_buf [expr {$vreg_y + 1.6}] \
        nbias [expr {$vreg_y + 2.4}] run [expr {$vreg_y + 3.2}]]
    set members [dict create]
    proc rise {net x y} {
        upvar line_y line_y members members
        set target [dict get $line_y $net]
        via1 $x $y
        via2 $x $target
        m2 [list $x $y $x $target]
        dict lappend members $net $x
    }

    # short devices
    foreach {name drain input} {Mprun1 run_n run Mprun2 run_buf run_n
                                Mnrun1 run_n run Mnrun2 run_buf run_n} {
        lassign [strip $name b] drain_x drain_y
        rise $drain $drain_x $drain_y
        lassign [gate $name top] gate_x gate_y
        set sign [string match Mp* $name]
        set tap_x [expr {$sign ? $gate_x + 1.0 : $gate_x - 1.0}]
        m1 [list $gate_x $gate_y $tap_x $gate_y]
        rise $input $tap_x $gate_y
    }
    foreach {name drain offset} {Mnkeep run -0.6 Mnstop nbias -1.1} {
        lassign [strip $name b] drain_x drain_y
        rise $drain $drain_x $drain_y
        lassign [gate $name top] gate_x gate_y
        set tap_x [expr {$gate_x + $offset}]
        m1 [list $gate_x $gate_y $tap_x $gate_y]
        rise run_n $tap_x $gate_y
    }

    # run and run_buf
    lassign [strip Mnweak b] drain_x drain_y
    rise run $drain_x $drain_y
    rise run_buf [field Mnrun3 x] $gap_y

    # nbias to Mnweak and Mnstop
    lassign [gate Mnweak bottom] gate_x gate_y
    set nbias_top [dict get $line_y nbias]
    via1 $gate_x $gate_y
    via2 $gate_x $gate_y
    via3 $gate_x $gate_y
    pad metal3 $gate_x $gate_y 0.25
    via3 $gate_x $nbias_track
    via3 $gate_x $nbias_top
    m4 [list $gate_x $nbias_track $gate_x $nbias_top]
    dict lappend members nbias $gate_x

    # hold gate feeds
    set buf_x  [expr {$stage3_x + 12.1}]
    set late_x [expr {$stage3_x + 12.9}]
    dict lappend members run_buf $buf_x
    lassign [strip Mnrun4 b] late_drain_x
    via1 $late_drain_x $gap_y
    via2 $late_drain_x $gap_y
    m3 [list $late_drain_x $gap_y $late_x $gap_y]
    set hold_top    [expr {$row_top - 0.51}]
    set hold_bottom [expr {$row_top - 2.08 + 0.51}]
    foreach {x from to} [list $buf_x [dict get $line_y run_buf] $hold_bottom $late_x $gap_y $hold_top] {
        via3 $x $from
        via3 $x $to
        m4 [list $x $from $x $to]
    }
    m3 [list $stage1_x $hold_bottom $buf_x $hold_bottom]
    m3 [list $stage1_x $hold_top $late_x $hold_top]

    # lines and the run pin
    dict for {net xs} $members {
        set xs [lsort -real $xs]
        set y [dict get $line_y $net]
        m3 [list [lindex $xs 0] $y [lindex $xs end] $y]
    }
    set run_x [lindex [lsort -real [dict get $members run]] end]
    m3 [list $run_x [dict get $line_y run] $run_x [expr {$vss_top + 0.6}]]
    pin run metal3 [expr {$run_x - 0.2}] [expr {$vss_top + 0.4}] [expr {$run_x + 0.2}] \
        [expr {$vss_top + 0.8}] 4
}

# -----------------------------------------------------------------------------
# bias
# -----------------------------------------------------------------------------
# Unit sizes and counts follow bias.sch. Rows from the vss rail up: the nd1
# row (MN2 units in common centroid about MN1, MN3 beside them, dummies at
# the ends, MS2 outside, RB at the right), the NMOS cascodes with MNB and the
# kick devices, a metal3 channel, the PMOS cascodes beside the pull-up chain
# and MPB, a second channel, and the PMOS mirror under the vdd rail.
#
# Each mirror device is drawn as equal W = 2 um halves (MPO units as
# quarters), so that the 18 units form a three-by-six array with every
# device's units placed point-symmetrically about its centre. MP1 and MP2
# form a cross-coupled quad around the MP3 pair, and LVS merges the parallel
# units back into the schematic's devices. Every mirror device is split
# alike because a W = 2 um unit carries about 15% more current than half of a
# W = 4 um device, and the ratios only hold between equal units.
#
# The 5 V devices keep 0.6 um between their rings, since a shared ring leaves
# the tip implants too close.

# unit sizes and counts
set bias_mirror         {2 8}      ;# half of MP1 to MP3, quarter of an MPO pair
set bias_cascode        {4 1}      ;# MPC and MNC
set bias_output_cascode {8 1}      ;# MPOC
set bias_pair           {8 4}      ;# MN1, MN2 units, MN3
set bias_pair_units     4          ;# MN2 units against one MN1
set bias_sense          {8 1}      ;# MS2
set bias_mpb            {2 20}
set bias_mnb            {2 16}
set bias_pullup         {0.42 20}  ;# MS1A to MS1E
set bias_kick           {1 1}      ;# MS3, MS4

# RB is bent three times, so each finger is drawn long enough to extract at 57 um.
set bias_rb_finger      15.19

# mirror array, top row first
set bias_mirror_rows {
    {MPO1A po1 MPO3A po3 MP1A pc1 MP2A pc2 MPO3B po3 MPO1B po1}
    {MPO2A po2 MPO2B po2 MP3A pc3 MP3B pc3 MPO2C po2 MPO2D po2}
    {MPO1C po1 MPO3C po3 MP2B pc2 MP1B pc1 MPO3D po3 MPO1D po1}
}

# channel track helpers
proc track {net} {
    upvar tracks tracks channel_y channel_y
    return [expr {$channel_y + [dict get $tracks $net]}]
}

proc drop {net x y} {
    upvar tracks tracks channel_y channel_y reach reach
    set track_y [track $net]
    via1 $x $y
    via2 $x $track_y
    m2 [list $x $y $x $track_y]
    lappend reach($net) $x
}

proc draw_bias {} {
    global bias_mirror bias_cascode bias_output_cascode bias_pair bias_pair_units
    global bias_sense bias_mpb bias_mnb bias_pullup bias_kick bias_rb_finger
    global bias_mirror_rows
    start_cell bias
    set left_x 1.5
    set gap 0.6
    lassign $bias_mirror  mirror_w  mirror_l
    lassign $bias_cascode cascode_w cascode_l
    lassign $bias_pair    pair_w    pair_l
    lassign $bias_sense   sense_w   sense_l
    lassign $bias_kick    kick_w    kick_l

    # nd1 row
    set half [expr {$bias_pair_units / 2}]
    set names {}
    for {set i 0} {$i < $bias_pair_units} {incr i} {
        lappend names MN2[format %c [expr {65 + $i}]]
    }
    set pair_row [concat DN1 MN3 [lrange $names 0 [expr {$half - 1}]] MN1 \
        [lrange $names $half end] DN2]
    set x $left_x
    foreach name $pair_row {
        mos $name nfet_g5v0d10v5 $pair_w $pair_l $x 0 viagb 100
        set x [expr {[field $name right] + $gap}]
    }
    mos MS2 nfet_g5v0d10v5 $sense_w $sense_l $x 0 viagb 100
    set pair_top [field MN1 top]

    # NMOS cascodes
    set cascode_row_y [expr {$pair_top + 1.2}]
    set shift [expr {$pair_l / 2.0 + 0.145 + $cascode_l / 2.0 + 0.145}]
    foreach {name under} [list MNC3 MN3 MNC2 [lindex $names 0] MNC1 MN1] {
        set centre [expr {[field $under x] + $shift}]
        mos $name nfet_g5v0d10v5 $cascode_w $cascode_l \
            [expr {$centre - $cascode_l / 2.0 - 0.815}] $cascode_row_y viagb 100
    }
    foreach {name above} [list MS4 DN1 MS3 [lindex $names 1]] {
        set centre [expr {[field $above x] + $shift}]
        mos $name nfet_g5v0d10v5 $kick_w $kick_l \
            [expr {$centre - $kick_l / 2.0 - 0.815}] $cascode_row_y viagb 100
    }
    lassign $bias_mnb mnb_w mnb_l
    mos MNB nfet_g5v0d10v5 $mnb_w $mnb_l [expr {[field MNC1 right] + 1.0}] $cascode_row_y viagb 100
    set channel_y [field MNC1 top]

    # RB right of MS2
    set rb_x [expr {[field MS2 right] + 1.5}]
    box values [um $rb_x] 0 [um $rb_x] 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RB \
        w 0.35 l $bias_rb_finger nx 4 snake 1 viagb 100
    lassign [instance list abutment RB] x1 y1 x2 y2
    set rb_left  [expr {$x1 / 200.0}]
    set rb_right [expr {$x2 / 200.0}]

    # PMOS cascodes, pull-up chain, MPB
    set channel_tracks {vss 0.75 ns 1.5 vbn 2.25 nd1 3.0 vbp 3.75 pg 4.5 iota 5.25 istack2 6.0 istack1 6.75}
    set tracks $channel_tracks
    set cascode_y [expr {$channel_y + 7.5}]
    set x [expr {$left_x + 2.5}]
    foreach name {MPC1 MPC2 MPC3 MPOC1 MPOC2 MPOC3} {
        if {[string match MPOC* $name]} {
            lassign $bias_output_cascode w l
        } else {
            lassign $bias_cascode w l
        }
        mos $name pfet_g5v0d10v5 $w $l $x $cascode_y viagb 100
        set x [expr {[field $name right] + $gap}]
    }
    lassign $bias_pullup pullup_w pullup_l
    lassign $bias_mpb mpb_w mpb_l
    set chain_x $x
    set chain_rows {
        0 MS1D MS1E
        1 MS1C MS1B
        2 MPB  MS1A
    }
    foreach {row first second} $chain_rows {
        set y [expr {$cascode_y + 3.04 * $row}]
        set x $chain_x
        foreach name [list $first $second] {
            if {$name eq "MPB"} {
                mos $name pfet_g5v0d10v5 $mpb_w $mpb_l $x $y viagb 100 viagt 100
            } else {
                mos $name pfet_g5v0d10v5 $pullup_w $pullup_l $x $y viagb 100 viagt 100
            }
            set x [expr {[field $name right] + $gap}]
        }
    }
    set cascode_right [field MS1A right]
    set cascode_top [expr {max([field MPB top], [field MPOC1 top])}]

    # PMOS mirror array
    set mirror_y [expr {$cascode_top + 2.6}]
    set row_index 2
    foreach row $bias_mirror_rows {
        set x $left_x
        set y [expr {$mirror_y + $row_index * 4.62}]
        foreach {name net} $row {
            mos $name pfet_g5v0d10v5 $mirror_w $mirror_l $x $y viagt 100
            set x [expr {[field $name right] + $gap}]
        }
        incr row_index -1
    }
    set mirror_top [field MPO1A top]
    set mirror_right [field MPO1B right]
    set right [expr {max($cascode_right, $mirror_right, $rb_right) + 0.9}]

    # one well for every PMOS
    rect nwell [expr {$left_x - 0.475}] [expr {$cascode_y - 0.475}] \
        [expr {$cascode_right + 0.475}] [expr {$mirror_top + 0.475}]

    # rails and body ties
    pin vss metal1 [expr {$left_x - 1.2}] -0.3 $right 0.115 2
    rect metal1 [expr {$left_x - 0.6}] [expr {$cascode_row_y - 0.115}] [field MNB right] \
        [expr {$cascode_row_y + 0.115}]
    m1 [list [expr {$left_x - 0.5}] $cascode_row_y [expr {$left_x - 0.5}] 0]
    pin vdd metal1 [expr {$left_x - 0.6}] [expr {$mirror_top - 0.115}] [expr {$right - 0.3}] \
        [expr {$mirror_top + 0.3}] 1
    rect metal1 [expr {$left_x - 0.6}] [expr {$cascode_y - 0.115}] [expr {$right - 0.3}] \
        [expr {$cascode_y + 0.115}]
    foreach x [list [expr {$left_x - 0.5}] [expr {$right - 0.4}]] {
        m1 [list $x $cascode_y $x $mirror_top]
    }

    # nd1 row wiring
    set pair_gate_y [y_of [gate MN1 top]]
    set drain_middle 4.3
    foreach name [list DN1 DN2] {
        to_rail $name a 0
        to_rail $name b 0
        lassign [gate $name bottom] gate_x gate_y
        rect metal1 [expr {$gate_x - $pair_l / 2.0 + 0.02}] 0 [expr {$gate_x + $pair_l / 2.0 - 0.02}] $gate_y
    }
    foreach name [list MN3 MN1 MS2] { to_rail $name a 0 }
    foreach name [concat MN3 $names MN1 MS2] {
        via1 [field $name x] $pair_gate_y
        via2 [field $name x] $pair_gate_y
    }
    m3 [list [field MN3 x] $pair_gate_y [field MS2 x] $pair_gate_y]

    # nr, nc2 and RB ends
    set nr_y 1.645
    set nc2_y 3.0
    foreach name $names {
        lassign [strip $name a] source_x
        lassign [strip $name b] drain_x
        via1 $source_x $nr_y
        via2 $source_x $nr_y
        via1 $drain_x $nc2_y
        via2 $drain_x $nc2_y
    }
    set rb_ends [list [expr {$rb_left + 0.615}] [expr {$rb_right - 0.615}]]
    lassign $rb_ends nr_x rb_vss_x
    foreach x $rb_ends {
        foreach offset {-0.6 -0.2 0.2 0.6} { pad mcon $x [expr {$nr_y + $offset}] 0.085 }
        rect metal1 [expr {$x - 0.115}] [expr {$nr_y - 0.745}] [expr {$x + 0.115}] [expr {$nr_y + 0.745}]
    }
    m1 [list $rb_vss_x $nr_y $rb_vss_x 0]
    via1 $nr_x $nr_y
    via2 $nr_x $nr_y
    m3 [list [x_of [strip [lindex $names 0] a]] $nr_y $nr_x $nr_y]
    m3 [list [x_of [strip [lindex $names 0] b]] $nc2_y [x_of [strip [lindex $names end] b]] $nc2_y]

    # NMOS cascode sources
    set source_y [expr {$cascode_row_y + 1.5}]
    foreach {cascode under y} [list MNC3 MN3 $drain_middle MNC1 MN1 $drain_middle \
            MNC2 [lindex $names 0] $nc2_y] {
        lassign [strip $under b] drain_x
        if {$y == $drain_middle} { via1 $drain_x $drain_middle }
        via1 $drain_x $source_y
        m2 [list $drain_x $y $drain_x $source_y]
    }
    drop ns [x_of [strip MS2 b]] $drain_middle
    drop nd1 [field MN1 x] $pair_gate_y

    # NMOS cascode wiring
    set nmos_cascode_gate_y [y_of [gate MNC1 top]]
    set nmos_cascode_drain_y [expr {$cascode_row_y + 4.4}]
    foreach {name net} {MNC1 nd1 MNC2 pg MNC3 vbp} {
        drop vbn [field $name x] $nmos_cascode_gate_y
        drop $net [x_of [strip $name b]] $nmos_cascode_drain_y
    }
    foreach {name net} {MS3 pg MS4 vbp MNB vbn} {
        to_rail $name a $cascode_row_y
        drop [expr {$name eq "MNB" ? "vbn" : "ns"}] [field $name x] [y_of [gate $name top]]
        drop $net [x_of [strip $name b]] [y_of [strip $name b]]
    }

    # PMOS cascode wiring
    set pmos_cascode_gate_y [y_of [gate MPC1 bottom]]
    set pmos_cascode_drain_y [expr {$cascode_y + 1.51}]
    m1 [list [field MPC1 x] $pmos_cascode_gate_y [field MPOC3 x] $pmos_cascode_gate_y]
    drop vbp [field MPC1 x] $pmos_cascode_gate_y
    set upper_tracks {pc1 0.6 pc2 1.35 pc3 2.1 po1 2.85 po2 3.6 po3 4.35}
    set upper_y [expr {$cascode_top + 0.1}]
    foreach {name drain source} {MPC1 nd1 pc1 MPC2 pg pc2 MPC3 vbn pc3
                                 MPOC1 istack1 po1 MPOC2 istack2 po2 MPOC3 iota po3} {
        drop $drain [x_of [strip $name b]] $pmos_cascode_drain_y
        lassign [strip $name a] source_x
        set source_top [expr {[field $name top] - 1.51}]
        set track_y [expr {$upper_y + [dict get $upper_tracks $source]}]
        via1 $source_x $source_top
        via2 $source_x $track_y
        m2 [list $source_x $source_top $source_x $track_y]
        lappend upper($source) $source_x
    }

    # MPB diode
    to_rail MPB a [field MPB top]
    lassign [strip MPB b] drain_x drain_y
    lassign [gate MPB top] gate_x gate_y
    via1 $gate_x $gate_y
    m2 [list $gate_x $gate_y $drain_x $gate_y $drain_x $drain_y]
    drop vbp $drain_x $drain_y

    # MPB and MS1A to vdd
    foreach name {MPB MS1A} {
        rect metal1 [field $name left] [expr {[field $name top] - 0.115}] [expr {$right - 0.3}] \
            [expr {[field $name top] + 0.115}]
    }

    # pull-up chain
    to_rail MS1A a [field MS1A top]
    foreach {first second} {MS1D MS1E MS1C MS1B} {
        set y [y_of [strip $first b]]
        m1 [list [x_of [strip $first b]] $y [x_of [strip $second a]] $y]
    }
    foreach {higher lower side} {MS1A MS1B b MS1C MS1D a} {
        lassign [strip $higher $side] x higher_y
        lassign [strip $lower $side] x lower_y
        via1 $x $higher_y
        via1 $x $lower_y
        m2 [list $x $higher_y $x $lower_y]
    }
    drop ns [x_of [strip MS1E b]] [y_of [strip MS1E b]]

    # pull-up gates to vss
    foreach {top_name bottom_name} {MS1C MS1D MS1A MS1E} {
        lassign [gate $top_name bottom] gate_x top_gate
        set bottom_gate [y_of [gate $bottom_name bottom]]
        foreach name {MS1A MS1B MS1C MS1D MS1E} {
            if {abs([field $name x] - $gate_x) < 0.01} {
                via1 $gate_x [y_of [gate $name bottom]]
            }
        }
        drop vss $gate_x $top_gate
    }

    # vss track to the rail
    set vss_x [expr {$left_x - 1.0}]
    lappend reach(vss) $vss_x
    via2 $vss_x [track vss]
    via1 $vss_x 0
    m2 [list $vss_x [track vss] $vss_x 0]

    # mirror sources and gates
    foreach row $bias_mirror_rows {
        foreach {name net} $row {
            lassign [gate $name top] gate_x gate_y
            to_rail $name a [field $name top]
            via1 $gate_x $gate_y
            via2 $gate_x $gate_y
            set row_top [field $name top]
        }
        set first [lindex $row 0]
        set last [lindex $row end-1]
        m3 [list [expr {$left_x - 1.0}] $gate_y [field $last x] $gate_y]
        rect metal1 [expr {$left_x - 0.6}] [expr {$row_top - 0.115}] [expr {$right - 0.3}] \
            [expr {$row_top + 0.115}]
        lappend pg_lines $gate_y
    }
    set pg_lines [lsort -real $pg_lines]
    m3 [list [expr {$left_x - 1.0}] [lindex $pg_lines 0] [expr {$left_x - 1.0}] [lindex $pg_lines end]]
    via3 [expr {$left_x - 1.0}] [lindex $pg_lines 0]
    via3 [expr {$left_x - 1.0}] [track pg]
    m4 [list [expr {$left_x - 1.0}] [track pg] [expr {$left_x - 1.0}] [lindex $pg_lines 0]]
    lappend reach(pg) [expr {$left_x - 1.0}]

    # Mirror drains jog to a lane over their own gate and fall to the upper
    # channel. The lanes of the two left columns are shifted to clear the
    # cascode sources that rise through the channel.
    set column_shift {0 2.36 1 0.59}
    set row_index 2
    foreach row $bias_mirror_rows {
        set column 0
        foreach {name net} $row {
            lassign [strip $name b] drain_x drain_y
            set shift [expr {[dict exists $column_shift $column] ? [dict get $column_shift $column] : 0.6}]
            set lane_x [expr {$drain_x - $shift - 0.6 * $row_index}]
            set track_y [expr {$upper_y + [dict get $upper_tracks $net]}]
            via1 $drain_x $drain_y
            m2 [list $drain_x $drain_y $lane_x $drain_y $lane_x $track_y]
            via2 $lane_x $track_y
            lappend upper($net) $lane_x
            incr column
        }
        incr row_index -1
    }
    foreach {net offset} $upper_tracks {
        set xs [lsort -real $upper($net)]
        set y [expr {$upper_y + $offset}]
        m3 [list [lindex $xs 0] $y [lindex $xs end] $y]
    }

    # channel tracks and outputs
    foreach net {istack1 istack2 iota} { lappend reach($net) [expr {$right - 0.3}] }
    foreach {net offset} $tracks {
        set xs [lsort -real $reach($net)]
        m3 [list [lindex $xs 0] [track $net] [lindex $xs end] [track $net]]
    }
    set index 3
    foreach net {istack1 istack2 iota} {
        set y [track $net]
        pin $net metal3 [expr {$right - 0.8}] [expr {$y - 0.2}] [expr {$right - 0.3}] [expr {$y + 0.2}] $index
        incr index
    }

    finish_cell bias
}

# -----------------------------------------------------------------------------
# vbe_stack
# -----------------------------------------------------------------------------
# The two pnp cells sit side by side. Their base and collector rings are li
# only, so each is reached by a row of mcon under a metal1 strip along its
# bottom side.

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

    # Q1 base and emitter
    rect metal1 1.1 [expr {$collector - 0.115}] 5.6 [expr {$base + 0.115}]
    pin vss metal1 0.3 [expr {$collector - 0.115}] [expr {$pitch + 6.4}] \
        [expr {$collector + 0.115}] 3
    path metal1 0.23 [list 4.5 $emitter 7.2 $emitter 7.2 $base [expr {$pitch + 1.5}] $base]
    pin mid metal1 7.1 2.0 7.3 2.4 2
    path metal1 0.23 [list [expr {$pitch + 4.5}] $emitter [expr {$pitch + 7.2}] $emitter]
    pin vcs metal1 [expr {$pitch + 6.9}] [expr {$emitter - 0.2}] \
        [expr {$pitch + 7.3}] [expr {$emitter + 0.2}] 1

    finish_cell vbe_stack
}

# -----------------------------------------------------------------------------
# sense_core
# -----------------------------------------------------------------------------
# The ring keeps its own origin. The bias stands left of it across a routing
# gap, its vss rail in line with the vss strip under the ring's resistors; the
# stack sits in the free corner above the converter and the buffer under the
# row's right end. A p-tap ring on vss closes the macro, and every other pin
# crosses it to the outer edge.

set core_bias    {-72.74 -12.1}
set core_stack   {24.0 14.0}
set core_buffer  {85.0 -11.0}
set core_margin  1.5       ;# leaves to the inner edge of the p-tap ring
set core_tap     0.6       ;# p-tap ring width

proc place {cell origin} {
    lassign $origin x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# leaf point in macro coordinates
proc at {origin x y} {
    lassign $origin origin_x origin_y
    return [list [expr {$origin_x + $x}] [expr {$origin_y + $y}]]
}

proc pin_centre {key origin} {
    global pins
    lassign $pins($key) layer x1 y1 x2 y2
    return [at $origin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc substrate_ring {x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    set sides [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
                    [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side start_x start_y end_x end_y
        foreach layer {psd locali metal1} {
            rect $layer [expr {$start_x - $half}] [expr {$start_y - $half}] \
                        [expr {$end_x + $half}] [expr {$end_y + $half}]
        }
        foreach layer {psc mcon} {
            rect $layer [expr {$start_x - 0.085}] [expr {$start_y - 0.085}] \
                        [expr {$end_x + 0.085}] [expr {$end_y + 0.085}]
        }
    }
}

proc draw_sense_core {} {
    global pins outline anchor out_dir
    global core_bias core_stack core_buffer core_margin core_tap
    start_cell sense_core
    set origin(ring) {0 0}
    set origin(bias) $core_bias
    set origin(vbe_stack) $core_stack
    set origin(ring_buffer) $core_buffer
    foreach cell {ring bias vbe_stack ring_buffer} { place $cell $origin($cell) }

    # p-tap ring round the leaves
    set left 1e9; set bottom 1e9; set right -1e9; set top -1e9
    foreach cell {ring bias vbe_stack ring_buffer} {
        lassign $outline($cell) x1 y1 x2 y2
        lassign [at $origin($cell) $x1 $y1] x1 y1
        lassign [at $origin($cell) $x2 $y2] x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    set offset [expr {$core_margin + $core_tap / 2.0}]
    set ring_left   [expr {$left - $offset}]
    set ring_bottom [expr {$bottom - $offset}]
    set ring_right  [expr {$right + $offset}]
    set ring_top    [expr {$top + $offset}]
    substrate_ring $ring_left $ring_bottom $ring_right $ring_top $core_tap
    set edge_left   [expr {$ring_left - $core_tap / 2.0}]
    set edge_bottom [expr {$ring_bottom - $core_tap / 2.0}]
    set edge_right  [expr {$ring_right + $core_tap / 2.0}]
    set edge_top    [expr {$ring_top + $core_tap / 2.0}]

    # vss ties
    lassign $pins(bias/vss) layer x1 y1 x2 y2
    lassign [at $origin(bias) $x2 $y1] bias_right bias_rail
    rect metal1 [expr {$bias_right - 0.1}] -12.2 -0.4 -12.0
    foreach x [list [expr {$bias_right - 40.0}] [expr {$bias_right - 10.0}] 5.0 15.0] {
        rect metal1 [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] -12.0
    }
    lassign $pins(ring_buffer/vss) layer x1 y1 x2 y2
    lassign [at $origin(ring_buffer) $x1 $y1] buffer_left buffer_rail
    foreach x [list [expr {$buffer_left + 1.0}] [expr {$buffer_left + 14.0}]] {
        rect metal1 [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] [expr {$buffer_rail + 0.2}]
    }

    # stack collector to vss
    lassign $pins(vbe_stack/vss) layer x1 y1 x2 y2
    lassign [at $origin(vbe_stack) $x1 [expr {($y1 + $y2) / 2.0}]] stack_x stack_y
    lassign $anchor(ring/vss_lower) lower_x lower_y
    path metal1 0.23 [list [expr {$stack_x + 0.2}] $stack_y 22.0 $stack_y 22.0 $lower_y]

    # vcs to the converter gate
    lassign [pin_centre vbe_stack/vcs $origin(vbe_stack)] vcs_x vcs_y
    lassign [pin_centre ring/vcs $origin(ring)] gate_x gate_y
    set vcs_drop [expr {$gate_x + 0.7}]
    set vcs_y_low 13.0
    via1 $vcs_x $vcs_y
    m2 [list $vcs_x $vcs_y $vcs_x $vcs_y_low $vcs_drop $vcs_y_low $vcs_drop $gate_y]
    via1 $vcs_drop $gate_y
    lassign [pin_centre bias/istack2 $origin(bias)] out_x out_y
    m3 [list $out_x $out_y $vcs_drop $out_y]
    via2 $vcs_drop $out_y

    # mid to the stack
    lassign [pin_centre bias/istack1 $origin(bias)] out_x out_y
    lassign [pin_centre vbe_stack/mid $origin(vbe_stack)] mid_x mid_y
    set mid_step_x 27.5
    set mid_step_y 13.4
    m3 [list $out_x $out_y $mid_step_x $out_y $mid_step_x $mid_step_y $mid_x $mid_step_y $mid_x $mid_y]
    via2 $mid_x $mid_y
    via1 $mid_x $mid_y

    # osc to the buffer
    lassign [pin_centre ring/osc $origin(ring)] osc_x osc_y
    lassign [pin_centre ring_buffer/in $origin(ring_buffer)] in_x in_y
    via1 $osc_x $osc_y
    via2 $osc_x $osc_y
    m3 [list $osc_x $osc_y $in_x $osc_y $in_x $in_y]
    via2 $in_x $in_y

    # buffer vreg to the row
    lassign $pins(ring/vreg) layer x1 y1 x2 y2
    set row_vreg_y [expr {($y1 + $y2) / 2.0}]
    set riser_x [expr {$x2 + 0.45}]
    rect metal1 [expr {$x2 - 0.2}] $y1 [expr {$riser_x + 0.3}] $y2
    lassign [pin_centre ring_buffer/vreg $origin(ring_buffer)] x buffer_vreg_y
    via1 $riser_x $buffer_vreg_y
    via1 $riser_x $row_vreg_y
    m2 [list $riser_x $buffer_vreg_y $riser_x $row_vreg_y]

    # pins at the edge
    set depth 0.6
    lassign [at $origin(bias) 0 0] bias_x
    lassign $pins(bias/vdd) layer x1 y1 x2 y2
    set vdd_x [expr {$bias_x + ($x1 + $x2) / 2.0}]
    set vdd_y [expr {[lindex $core_bias 1] + ($y1 + $y2) / 2.0}]
    via1 $vdd_x $vdd_y
    path metal2 0.5 [list $vdd_x $vdd_y $vdd_x [expr {$edge_top - 0.25}]]
    pin vdd metal2 [expr {$vdd_x - 0.25}] [expr {$edge_top - $depth}] [expr {$vdd_x + 0.25}] $edge_top 1

    pin vss metal1 [expr {$bias_right - 20.0}] $edge_bottom [expr {$bias_right - 19.0}] \
        [expr {$edge_bottom + $core_tap}] 2

    lassign $anchor(ring/vreg_top) vreg_x vreg_y
    via1 $vreg_x $vreg_y
    path metal2 0.5 [list $vreg_x $vreg_y $vreg_x [expr {$edge_top - 0.25}]]
    pin vreg metal2 [expr {$vreg_x - 0.25}] [expr {$edge_top - $depth}] [expr {$vreg_x + 0.25}] $edge_top 3

    lassign [pin_centre ring/run $origin(ring)] run_x run_y
    m3 [list $run_x $run_y $run_x [expr {$edge_top - 0.2}]]
    pin run metal3 [expr {$run_x - 0.2}] [expr {$edge_top - $depth}] [expr {$run_x + 0.2}] $edge_top 4

    lassign [pin_centre ring_buffer/out $origin(ring_buffer)] out_x out_y
    set out_via_x [expr {$out_x + 0.8}]
    m1 [list $out_x $out_y $out_via_x $out_y]
    via1 $out_via_x $out_y
    m2 [list $out_via_x $out_y [expr {$edge_right - 0.1}] $out_y]
    pin ring_out metal2 [expr {$edge_right - $depth}] [expr {$out_y - 0.1}] $edge_right \
        [expr {$out_y + 0.1}] 5

    lassign [pin_centre bias/iota $origin(bias)] out_x out_y
    set iota_x [expr {$bias_right + 1.2}]
    m3 [list $out_x $out_y $iota_x $out_y]
    via3 $iota_x $out_y
    m4 [list $iota_x $out_y $iota_x [expr {$edge_top - 0.2}]]
    pin iota metal4 [expr {$iota_x - 0.2}] [expr {$edge_top - $depth}] [expr {$iota_x + 0.2}] $edge_top 6

    finish_cell sense_core

    # Magic leaves the rpm layer out of a cell that it writes a second time in
    # one session, which turns the high-resistance poly into generic poly, so
    # the leaves are written only inside the macro.
    gds write $out_dir/sense_core.gds
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

# Magic exits 0 after a script error, so the error is caught and returned.
if {[catch {
    foreach cell {ring_buffer vbe_stack ring bias sense_core} { draw_$cell }
    foreach key [lsort [array names pins]] { puts "PINS $key $pins($key)" }
    foreach key [lsort [array names outline]] { puts "OUTLINE $key $outline($key)" }
} message]} {
    puts stderr "sense_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
