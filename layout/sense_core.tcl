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

    # the abutment box comes back in Magic's 5 nm internal units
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
    set pmid [yof [sd $Mpin1 a]]
    set nmid [yof [sd $Mnin1 a]]
    set link [dev $Mpin1 right]
    m1 [list [xof [sd $Mpin1 b]] $pmid [xof [sd $Mpin2 a]] $pmid]
    m1 [list [xof [sd $Mnin1 b]] $nmid [xof [sd $Mnin2 a]] $nmid]
    to_rail $Mpin1 a $row_top
    to_rail $Mnin1 a 0
    foreach {p n} [list $Mpfb $Mnfb $Mpin1 $Mnin1 $Mpin2 $Mnin2] {
        m1 [concat [gate $p bottom] [gate $n top]]
    }

    # feedback drains to the opposite rails, sources to pup and pdn
    set vss_x  [expr {$x0 + 0.5}]
    set vreg_x [expr {$x0 + 4.2}]
    m1 [list [xof [sd $Mpfb a]] $pmid $vss_x $pmid $vss_x 0]
    m1 [list [xof [sd $Mnfb b]] $nmid $vreg_x $nmid $vreg_x $row_top]
    foreach {device mid} [list $Mpfb $pmid $Mnfb $nmid] {
        set side [expr {$device eq $Mpfb ? "b" : "a"}]
        via1 [xof [sd $device $side]] $mid
        via1 $link $mid
        m2 [list [xof [sd $device $side]] $mid $link $mid]
    }

    # trig
    set trig_x [expr {$x0 + 10.45}]
    m1 [list [xof [sd $Mpin2 b]] $pmid $trig_x $pmid $trig_x $nmid [xof [sd $Mnin2 b]] $nmid]
    foreach x [list [dev $Mpfb x] $trig_x] { via1 $x $trig_y }
    m2 [list [dev $Mpfb x] $trig_y $trig_x $trig_y]

    # input
    foreach x [list [dev $Mpin1 x] [dev $Mpin2 x]] { via1 $x $in_y }
    m2 [list [dev $Mpin1 x] $in_y [dev $Mpin2 x] $in_y]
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
    set right [expr {[dev Mpdrive right] + 0.2}]
    rect nwell 0.735 [expr {[dev Mpdrive bottom] - 0.265}] [expr {[dev Mpdrive right] + 0.265}] \
        [expr {$row_top + 0.265}]
    pin vreg metal1 0.8 [expr {$row_top - 0.115}] $right [expr {$row_top + 0.3}] 1
    pin vss  metal1 0.3 -0.3 $right 0.115 2

    # inverters: vreg and vss meet the shared source strips
    set pmid [yof [sd Mpsharp a]]
    set nmid [yof [sd Mnsharp a]]
    set link [dev Mpsharp right]
    m1 [list [xof [sd Mpsharp b]] $pmid [xof [sd Mpdrive a]] $pmid]
    m1 [list [xof [sd Mnsharp b]] $nmid [xof [sd Mndrive a]] $nmid]
    m1 [list $link $pmid $link $row_top]
    m1 [list $link $nmid $link 0]
    foreach role {sharp drive} {
        m1 [concat [gate Mp$role bottom] [gate Mn$role top]]
    }

    # trig on to the sharpening inverter, sharp on to the driver
    set sharp_x 11.15
    via1 [dev Mpsharp x] $trig_y
    m2 [list 10.45 $trig_y [dev Mpsharp x] $trig_y]
    m1 [list [xof [sd Mpsharp a]] $pmid $sharp_x $pmid $sharp_x $nmid [xof [sd Mnsharp a]] $nmid]
    foreach x [list $sharp_x [dev Mpdrive x]] { via1 $x $sharp_y }
    m2 [list $sharp_x $sharp_y [dev Mpdrive x] $sharp_y]

    # ports
    m2 [list 0.4 $in_y [dev Mpin1 x] $in_y]
    pin in metal2 0.3 [expr {$in_y - 0.1}] 0.7 [expr {$in_y + 0.1}] 3
    set out_x [expr {$right + 0.3}]
    set dmid [yof [sd Mpdrive b]]
    m1 [list [xof [sd Mpdrive b]] $dmid $out_x $dmid $out_x $nmid [xof [sd Mndrive b]] $nmid]
    pin out metal1 [expr {$out_x - 0.1}] 2.6 [expr {$out_x + 0.1}] 3.0 4

    save_cell ring_buffer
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

set stage_pitch 13.0
set resistor_y  -12.1

proc draw_ring {} {
    global row_top in_y trig_y stage_pitch resistor_y
    start_cell ring

    # source resistors: the generic poly snake, then the high-resistance poly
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
    set poly_mid    [expr {$poly_x + 1.065}]
    set poly_end    [expr {$poly_right - 1.065}]
    set poly_bottom [expr {$resistor_y + 1.645}]
    set poly_top    [expr {$y2 / 200.0 - 1.645}]

    # converter and NMOS diode
    set x [expr {$poly_right + 1.5}]
    mos Mconvert nfet_01v8 0.7 4 $x 0 viagb 100
    mos Mndiode  nfet_01v8 1 2 [expr {[dev Mconvert right] + 1.0}] 0 viagb 100

    # stage row
    set x0 [expr {[dev Mndiode right] + 1.0}]
    set columns {}
    for {set k 0} {$k < 5} {incr k} { lappend columns [expr {$x0 + $k * $stage_pitch}] }
    lassign $columns dummy1_x stage1_x stage2_x stage3_x dummy2_x
    trigger $dummy1_x 1
    trigger $dummy2_x 2
    set stages [list 1 $stage1_x osc ring1 2 $stage2_x ring1 ring2 3 $stage3_x ring2 osc]
    foreach {k sx input output} $stages {
        mos Mnsource${k}a nfet_01v8 1 2 [expr {$sx + 0.5}] 0 viagb 100 grc 0
        mos Mnsource${k}b nfet_01v8 1 2 [expr {$sx + 3.93}] 0 viagb 100
        mos Mnswitch$k nfet_01v8 0.42 0.5 [expr {$sx + 8.36}] 0 viagb 100
        mos Mpswitch$k pfet_01v8 2 1 [expr {$sx + 8.11}] [expr {$row_top - 3.66}] viagt 100
        box values [um [expr {$sx + 0.5}]] [um [expr {$resistor_y}]] \
                   [um [expr {$sx + 0.5}]] [um [expr {$resistor_y}]]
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
        set x [dev $name right]
    }
    set mirror_left  [dev Mpsource3a left]
    set mirror_right [dev Mpsource3b right]
    set mirror_top   [dev Mpsource3a top]

    # wells and rails
    set row_right [expr {$dummy2_x + 10.7}]
    rect nwell [expr {$dummy1_x + 0.735}] [expr {[dev Mpswitch1 bottom] - 0.265}] \
        [expr {$dummy2_x + 10.055}] [expr {$row_top + 0.265}]
    rect nwell [expr {$mirror_left - 0.265}] [expr {$mirror_y - 0.265}] \
        [expr {$mirror_right + 0.265}] [expr {$mirror_top + 0.265}]
    rect metal1 [expr {$dummy1_x + 0.8}] [expr {$row_top - 0.115}] $row_right [expr {$row_top + 0.3}]
    pin vreg metal1 [expr {$mirror_left - 0.6}] [expr {$mirror_top - 0.115}] \
        [expr {$mirror_right + 0.6}] [expr {$mirror_top + 0.3}] 1
    foreach x [list [expr {$mirror_left - 0.5}] [expr {$mirror_right + 0.5}]] {
        m1 [list $x $row_top $x $mirror_top]
    }
    pin vss metal1 -0.6 -0.3 $row_right 0.115 2

    # resistor rings and the low end of the generic snake to vss
    m1 [list -0.4 0 -0.4 $resistor_y $poly_right $resistor_y]
    set generic_low [list 0.815 [expr {$resistor_y + 0.73}]]
    set generic_high [list [expr {$generic_right - 0.815}] [expr {$generic_top - 0.73}]]
    foreach end [list $generic_low $generic_high] {
        lassign $end ex ey
        rect li1 [expr {$ex - 0.25}] [expr {$ey - 0.165}] [expr {$ex + 0.25}] [expr {$ey + 0.165}]
        rect mcon [expr {$ex - 0.085}] [expr {$ey - 0.085}] [expr {$ex + 0.085}] [expr {$ey + 0.085}]
        rect metal1 [expr {$ex - 0.145}] [expr {$ey - 0.145}] [expr {$ex + 0.145}] [expr {$ey + 0.145}]
    }
    m1 [list [xof $generic_low] [yof $generic_low] [xof $generic_low] $resistor_y]

    # the snake generators leave their end contacts on li1 only
    foreach {ex ey} [list $poly_mid $poly_bottom $poly_end $poly_top] {
        foreach dy {-0.36 0 0.36} {
            set cy [expr {$ey + $dy}]
            rect mcon [expr {$ex - 0.085}] [expr {$cy - 0.085}] [expr {$ex + 0.085}] [expr {$cy + 0.085}]
        }
        rect metal1 [expr {$ex - 0.145}] [expr {$ey - 0.505}] [expr {$ex + 0.145}] [expr {$ey + 0.505}]
    }

    # rtap: top of the snake to the top of the poly resistor
    lassign $generic_high tap_x rtap_y
    m1 [list $tap_x $rtap_y $poly_end $rtap_y $poly_end $poly_top]

    # degen: converter source to the bottom of the poly resistor
    lassign [sd Mconvert a] ax amid
    set degen_x [expr {[dev Mconvert left] - 0.5}]
    m1 [list $ax $amid $degen_x $amid]
    via1 $degen_x $amid
    via1 $poly_mid $poly_bottom
    m2 [list $degen_x $amid $degen_x $poly_bottom $poly_mid $poly_bottom]
    lassign [gate Mconvert top] gx gy
    pin vcs metal1 [expr {$gx - 1.0}] [expr {$gy - 0.115}] [expr {$gx + 1.0}] [expr {$gy + 0.115}] 3

    # nbias bus on the NMOS diode and the starving sources
    set nbias_y [yof [gate Mndiode top]]
    to_rail Mndiode a 0
    lassign [sd Mndiode b] nbias_x nmid
    via1 $nbias_x $nmid
    via1 [dev Mndiode x] $nbias_y
    set bus_end [dev Mnsource3b x]
    m2 [list [dev Mndiode x] $nbias_y $bus_end $nbias_y]

    # stages
    foreach {k sx input output} $stages {
        set pmid [yof [sd Mpswitch$k a]]
        set smid [yof [sd Mnswitch$k a]]
        set nmid [yof [sd Mnsource${k}a a]]
        set link [dev Mnsource${k}a right]
        to_rail Mnsource${k}a a 0
        to_rail Mnsource${k}b b 0
        m1 [list [xof [sd Mnsource${k}a b]] $nmid [xof [sd Mnsource${k}b a]] $nmid]
        foreach name [list Mnsource${k}a Mnsource${k}b] { via1 [dev $name x] $nbias_y }

        # nbot from the switch to the shared drain of the two sources
        via1 [xof [sd Mnswitch$k a]] $smid
        via1 $link $nmid
        m2_wide [list [xof [sd Mnswitch$k a]] $smid [xof [sd Mnswitch$k a]] $nmid $link $nmid]

        # switch gates and output
        set out_x [expr {$sx + 10.95}]
        m1 [concat [gate Mpswitch$k bottom] [gate Mnswitch$k top]]
        m1 [list [xof [sd Mpswitch$k b]] $pmid $out_x $pmid $out_x $smid [xof [sd Mnswitch$k b]] $smid]
        set track(in$k)  [expr {$input eq "osc" ? $trig_y : $in_y}]
        set track(out$k) [expr {$output eq "osc" ? $trig_y : $in_y}]
        via1 [dev Mnswitch$k x] $track(in$k)
        via1 $out_x $track(out$k)

        # load capacitor: top plate to the output, bottom plate to vss
        via1 $out_x $smid
        via2 $out_x $smid
        via3 $out_x $smid
        pad metal3 $out_x $smid 0.25
        m4 [list $out_x $smid $out_x [expr {$resistor_y + 10.0}]]
        foreach offset {3.0 7.0} {
            set cx [expr {$sx + $offset}]
            rect metal3 [expr {$cx - 0.2}] [expr {$resistor_y + 10.8}] [expr {$cx + 0.2}] -0.1
            via2 $cx -0.1
            via1 $cx -0.1
        }
    }

    # bottom plates joined, since MIM-to-metal3 spacing is 1.34 um otherwise
    foreach sx [list $stage1_x $stage2_x] {
        rect metal3 [expr {$sx + 12.5}] $resistor_y [expr {$sx + 13.8}] [expr {$resistor_y + 10.9}]
    }

    # ring tracks
    m2 [list [dev Mpin11 x] $in_y [dev Mnswitch2 x] $in_y]
    m2 [list [expr {$stage2_x + 10.95}] $in_y [dev Mpin22 x] $in_y]
    m2 [list [dev Mnswitch1 x] $trig_y [expr {$stage3_x + 10.95}] $trig_y]
    set osc_x [expr {$stage3_x + 10.95}]
    pin osc metal1 [expr {$osc_x - 0.1}] 4.0 [expr {$osc_x + 0.1}] 4.4 4

    # mirror: sources up to vreg, gates on a metal2 line under the rail
    set gate_y [yof [gate Mpdiode top]]
    set drain_y [expr {$mirror_y + 1.33}]
    foreach name $order {
        to_rail $name a $mirror_top
        via1 [dev $name x] $gate_y
    }
    m2 [list [dev Mpsource3a x] $gate_y [dev Mpsource3b x] $gate_y]

    # mirror drains down to metal3 tracks
    set tracks {ptop1 8.0 ptop2 8.8 ptop3 9.6 pbias 10.4 nbias 11.2}
    set drains {Mpsource1a ptop1 Mpsource1b ptop1 Mpsource2a ptop2 Mpsource2b ptop2
                Mpsource3a ptop3 Mpsource3b ptop3 Mpdiode pbias Mpcopy nbias}
    foreach {name net} $drains {
        set ty [dict get $tracks $net]
        lassign [sd $name b] dx
        lappend reach($net) $dx
        via1 $dx $drain_y
        via2 $dx $ty
        m2 [list $dx $drain_y $dx $ty]
    }
    lassign [sd Mpdiode b] dx
    m2 [list $dx $drain_y $dx $gate_y]

    # tracks down to the stages and the converter
    foreach {k sx input output} $stages {
        lassign [sd Mpswitch$k a] px pmid
        set ty [dict get $tracks ptop$k]
        lappend reach(ptop$k) $px
        via2 $px $ty
        via1 $px $pmid
        m2 [list $px $ty $px $pmid]
    }
    lassign [sd Mconvert b] cx cmid
    lappend reach(pbias) $cx
    via2 $cx [dict get $tracks pbias]
    via1 $cx $cmid
    m2 [list $cx $cmid $cx [dict get $tracks pbias]]
    lappend reach(nbias) $nbias_x
    via2 $nbias_x [dict get $tracks nbias]
    m2 [list $nbias_x $nmid $nbias_x [dict get $tracks nbias]]
    foreach {net ty} $tracks {
        set xs [lsort -real $reach($net)]
        m3 [list [lindex $xs 0] $ty [lindex $xs end] $ty]
    }

    save_cell ring
}

# -----------------------------------------------------------------------------
# bias
# -----------------------------------------------------------------------------
# Unit sizes and counts follow bias.sch. Rows from the vss rail up: the nd1
# row (MN2 units in common centroid about MN1, MN3 beside them, dummies at
# the ends, MS2 outside), the NMOS cascodes with MNB and the kick devices, a
# metal3 channel, the PMOS cascodes with MPB, the interdigitated mirror row
# under the vdd rail, and the pull-up chain above it. Long nets change rows
# on metal4 at the left edge. The 5 V devices keep 0.6 um between their
# rings, since a shared ring leaves the tip implants too close.

# W L of one unit, or a count of units
set bias_mirror         {4 8}      ;# MP1 to MP3, MPO units
set bias_cascode        {4 1}      ;# MPC and MNC
set bias_output_cascode {8 1}      ;# MPOC
set bias_pair           {8 4}      ;# MN1, MN2 units, MN3
set bias_pair_units     4          ;# MN2 units against one MN1
set bias_output_units   2          ;# MPO units per output
set bias_sense          {8 1}      ;# MS2
set bias_mpb            {2 20}
set bias_mnb            {2 16}
set bias_pullup         {0.42 20}  ;# MS1A to MS1E
set bias_pullup_units   5
set bias_kick           {1 1}      ;# MS3, MS4

# RB is bent once, so each finger is drawn long enough to extract at 57 um
set bias_rb_finger      30.52

# channel track of a net, and a strip dropped to it on metal2
proc track {net} {
    upvar tracks tracks nc_top nc_top
    return [expr {$nc_top + [dict get $tracks $net]}]
}

proc drop {net x y} {
    upvar tracks tracks nc_top nc_top reach reach
    set ty [track $net]
    via1 $x $y
    via2 $x $ty
    m2 [list $x $y $x $ty]
    lappend reach($net) $x
}

proc draw_bias {} {
    global bias_mirror bias_cascode bias_output_cascode bias_pair bias_pair_units
    global bias_output_units bias_sense bias_mpb bias_mnb bias_pullup bias_pullup_units
    global bias_kick bias_rb_finger
    start_cell bias
    set xb 4.0
    set gap 0.6
    lassign $bias_mirror  mirror_w  mirror_l
    lassign $bias_cascode cascode_w cascode_l
    lassign $bias_pair    pair_w    pair_l
    lassign $bias_sense   sense_w   sense_l
    lassign $bias_kick    kick_w    kick_l

    # nd1 row: MN3, MN2 units about MN1, dummies at the ends, MS2 outside
    set half [expr {$bias_pair_units / 2}]
    set names {}
    for {set i 0} {$i < $bias_pair_units} {incr i} {
        lappend names MN2[format %c [expr {65 + $i}]]
    }
    set pair_row [concat DN1 MN3 [lrange $names 0 [expr {$half - 1}]] MN1 \
        [lrange $names $half end] DN2]
    set x $xb
    foreach name $pair_row {
        mos $name nfet_g5v0d10v5 $pair_w $pair_l $x 0 viagb 100
        set x [expr {[dev $name right] + $gap}]
    }
    mos MS2 nfet_g5v0d10v5 $sense_w $sense_l $x 0 viagb 100
    set pair_top [dev MN1 top]

    # NMOS cascodes, each source strip over the drain strip it takes
    set nc_y [expr {$pair_top + 1.2}]
    set shift [expr {$pair_l / 2.0 + 0.145 + $cascode_l / 2.0 + 0.145}]
    foreach {name under} [list MNC3 MN3 MNC2 [lindex $names 0] MNC1 MN1] {
        set cx [expr {[dev $under x] + $shift}]
        mos $name nfet_g5v0d10v5 $cascode_w $cascode_l \
            [expr {$cx - $cascode_l / 2.0 - 0.815}] $nc_y viagb 100
    }
    foreach {name above} [list MS4 DN1 MS3 [lindex $names 1]] {
        set cx [expr {[dev $above x] + $shift}]
        mos $name nfet_g5v0d10v5 $kick_w $kick_l [expr {$cx - $kick_l / 2.0 - 0.815}] $nc_y viagb 100
    }
    lassign $bias_mnb mnb_w mnb_l
    mos MNB nfet_g5v0d10v5 $mnb_w $mnb_l [expr {[dev MNC1 right] + 1.0}] $nc_y viagb 100
    set nc_top [dev MNC1 top]

    # PMOS mirror row with dummies at the ends, outputs split about MP1 to MP3
    set tracks {ns 0.8 vbp 1.6 vbn 2.4 pg 3.2 nd1 4.0 iota 4.8 istack2 5.6 istack1 6.4}
    set first {}
    set second {}
    for {set u 0} {$u < $bias_output_units} {incr u} {
        set letter [format %c [expr {65 + $u}]]
        foreach k {1 2 3} {
            if {$u < $bias_output_units / 2} {
                lappend first MPO$k$letter
            } else {
                set second [linsert $second 0 MPO$k$letter]
            }
        }
    }
    set mirror_row [concat DP1 $first MP1 MP2 MP3 $second DP2]

    # a cascode under MP1 to MP3 and under the first unit of each output
    set cascodes {MP1 MPC1 MP2 MPC2 MP3 MPC3 MPO1A MPOC1 MPO2A MPOC2 MPO3A MPOC3}
    lassign $bias_output_cascode output_cascode_w output_cascode_l
    set pc_y [expr {$nc_top + 7.2}]
    set pc_h [expr {max($cascode_w, $output_cascode_w) + 2.02}]
    set pc_top [expr {$pc_y + $pc_h}]
    set pm_y [expr {$pc_top + 3.4}]
    set x $xb
    foreach name $mirror_row {
        mos $name pfet_g5v0d10v5 $mirror_w $mirror_l $x $pm_y viagt 100
        set x [expr {[dev $name right] + $gap}]
        if {![dict exists $cascodes $name]} continue
        set cascode [dict get $cascodes $name]
        if {[string match MPOC* $cascode]} {
            set w $output_cascode_w
            set l $output_cascode_l
        } else {
            set w $cascode_w
            set l $cascode_l
        }
        mos $cascode pfet_g5v0d10v5 $w $l [expr {[dev $name x] - $l / 2.0 - 0.815}] $pc_y viagb 100
    }
    set vdd_y [dev MP1 top]
    set mirror_right [dev DP2 right]

    # MPB in the cascode row, under the second output units
    lassign $bias_mpb mpb_w mpb_l
    mos MPB pfet_g5v0d10v5 $mpb_w $mpb_l [dev [lindex $second 0] left] $pc_y viagb 100 viagt 100

    # pull-up chain above the vdd rail, MS1A on the right
    lassign $bias_pullup pullup_w pullup_l
    set chain {}
    for {set i 0} {$i < $bias_pullup_units} {incr i} {
        set chain [linsert $chain 0 MS1[format %c [expr {65 + $i}]]]
    }
    set chain_y [expr {$vdd_y + 1.0}]
    set x $xb
    foreach name $chain {
        mos $name pfet_g5v0d10v5 $pullup_w $pullup_l $x $chain_y viagb 100
        set x [expr {[dev $name right] + 1.0}]
    }
    set chain_top [dev [lindex $chain 0] top]

    # one well for every PMOS
    rect nwell [expr {$xb - 0.475}] [expr {$pc_y - 0.475}] \
        [expr {$mirror_right + 0.475}] [expr {$chain_top + 0.475}]

    # RB, two bent fingers, right of everything
    set rb_x [expr {$mirror_right + 1.5}]
    box values [um $rb_x] 0 [um $rb_x] 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RB \
        w 0.35 l $bias_rb_finger nx 2 snake 1 viagb 100
    lassign [instance list abutment RB] x1 y1 x2 y2
    set rb_cx [expr {($x1 + $x2) / 400.0}]
    set rb_right [expr {$x2 / 200.0}]
    set nr_y 1.645
    foreach {side x} [list nr [expr {$rb_cx - 0.415}] vss [expr {$rb_cx + 0.415}]] {
        foreach dy {-0.6 -0.2 0.2 0.6} {
            set y [expr {$nr_y + $dy}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        rect metal1 [expr {$x - 0.115}] [expr {$nr_y - 0.745}] [expr {$x + 0.115}] [expr {$nr_y + 0.745}]
    }
    m1 [list [expr {$rb_cx + 0.415}] $nr_y [expr {$rb_cx + 0.415}] 0]

    # rails, body strips and their ties at the left edge
    set right [expr {$rb_right + 0.5}]
    pin vss metal1 0.4 -0.3 $right 0.115 2
    rect metal1 3.0 [expr {$nc_y - 0.115}] [dev MNB right] [expr {$nc_y + 0.115}]
    m1 [list 3.0 $nc_y 3.0 0]
    pin vdd metal1 3.0 [expr {$vdd_y - 0.115}] $mirror_right [expr {$chain_y + 0.115}] 1
    rect metal1 3.0 [expr {$pc_y - 0.115}] [dev MPB right] [expr {$pc_y + 0.115}]
    m1 [list 3.0 $pc_y 3.0 $vdd_y]

    # nd1 row
    set gate_n [yof [gate MN1 top]]
    set dmid 4.3
    foreach name [list DN1 DN2] {
        to_rail $name a 0
        to_rail $name b 0
        lassign [gate $name bottom] gx gy
        rect metal1 [expr {$gx - $pair_l / 2.0 + 0.02}] 0 [expr {$gx + $pair_l / 2.0 - 0.02}] $gy
    }
    foreach name [list MN3 MN1 MS2] { to_rail $name a 0 }
    foreach name [concat MN3 $names MN1 MS2] {
        via1 [dev $name x] $gate_n
        via2 [dev $name x] $gate_n
    }
    m3 [list [dev MN3 x] $gate_n [dev MS2 x] $gate_n]
    set nc2_y 3.0
    foreach name $names {
        lassign [sd $name a] ax
        lassign [sd $name b] bx
        via1 $ax $nr_y
        via2 $ax $nr_y
        via1 $bx $nc2_y
        via2 $bx $nc2_y
    }
    via1 [expr {$rb_cx - 0.415}] $nr_y
    via2 [expr {$rb_cx - 0.415}] $nr_y
    m3 [list [xof [sd [lindex $names 0] a]] $nr_y [expr {$rb_cx - 0.415}] $nr_y]
    m3 [list [xof [sd [lindex $names 0] b]] $nc2_y [xof [sd [lindex $names end] b]] $nc2_y]

    # NMOS cascode sources from the drains below
    set source_y [expr {$nc_y + 1.5}]
    foreach {cascode under y} [list MNC3 MN3 $dmid MNC1 MN1 $dmid MNC2 [lindex $names 0] $nc2_y] {
        lassign [sd $under b] bx
        if {$y == $dmid} { via1 $bx $dmid }
        via1 $bx $source_y
        m2 [list $bx $y $bx $source_y]
    }
    drop ns [xof [sd MS2 b]] $dmid
    drop nd1 [dev MN1 x] $gate_n

    # NMOS cascode row
    set gate_c [yof [gate MNC1 top]]
    set drain_c [expr {$nc_y + 4.4}]
    foreach {name net} {MNC1 nd1 MNC2 pg MNC3 vbp} {
        drop vbn [dev $name x] $gate_c
        drop $net [xof [sd $name b]] $drain_c
    }
    foreach {name net} {MS3 pg MS4 vbp MNB vbn} {
        to_rail $name a $nc_y
        drop [expr {$name eq "MNB" ? "vbn" : "ns"}] [dev $name x] [yof [gate $name top]]
        drop $net [xof [sd $name b]] [yof [sd $name b]]
    }

    # PMOS mirror row: sources up, gates on the pg line, drains down
    set gate_p [yof [gate MP1 top]]
    set drain_p [expr {$pm_y + 1.51}]
    set jog_y [expr {$pc_top + 0.6}]
    set source_p [expr {$pc_y + $cascode_w + 0.51}]
    foreach name $mirror_row {
        to_rail $name a $vdd_y
        if {[string match D* $name]} {
            to_rail $name b $vdd_y
            lassign [gate $name top] gx gy
            rect metal1 [expr {$gx - $mirror_l / 2.0 + 0.02}] $gy [expr {$gx + $mirror_l / 2.0 - 0.02}] $vdd_y
            continue
        }
        via1 [dev $name x] $gate_p
        lassign [sd $name b] bx
        via1 $bx $drain_p
        if {[dict exists $cascodes $name]} {
            lassign [sd [dict get $cascodes $name] a] ax
            via1 $ax $source_p
            m2 [list $bx $drain_p $bx $jog_y $ax $jog_y $ax $source_p]
        }
        if {[string match MPO* $name]} {
            set k [string index $name 3]
            set y [expr {$pc_top + 0.6 + 0.7 * $k}]
            m2 [list $bx $drain_p $bx $y]
            via2 $bx $y
            lappend po_reach($k) $bx
        }
    }

    # the units of each output share one node above the cascode row
    foreach k {1 2 3} {
        set xs [lsort -real $po_reach($k)]
        set y [expr {$pc_top + 0.6 + 0.7 * $k}]
        m3 [list [lindex $xs 0] $y [lindex $xs end] $y]
    }
    set pg_x [expr {$mirror_right + 0.6}]
    m2 [list [dev [lindex $first 0] x] $gate_p $pg_x $gate_p]
    via2 $pg_x $gate_p
    via3 $pg_x $gate_p
    pad metal3 $pg_x $gate_p 0.25
    via3 $pg_x [track pg]
    m4 [list $pg_x $gate_p $pg_x [track pg]]
    lappend reach(pg) $pg_x

    # PMOS cascode row: gates on a metal1 line into MPB, drains down to the channel
    set gate_pc [yof [gate MPC1 bottom]]
    set drain_pc [expr {$pc_y + 1.51}]
    m1 [list 3.5 $gate_pc [dev MPB x] $gate_pc]
    drop vbp 3.5 $gate_pc
    foreach {name net} {MPC1 nd1 MPC2 pg MPC3 vbn MPOC1 istack1 MPOC2 istack2 MPOC3 iota} {
        drop $net [xof [sd $name b]] $drain_pc
    }

    # MPB diode. The cascode gate line holds the bottom side, so the source is
    # tied to the top ring, which reaches the vdd rail through the ring itself.
    to_rail MPB a [dev MPB top]
    lassign [sd MPB b] bx by
    lassign [gate MPB top] gx gy
    via1 $bx $by
    via1 $gx $gy
    m2 [list $bx $by $bx $gy $gx $gy]

    # pull-up chain: gates to vss, links between neighbouring strips
    set vss_x 2.2
    set gate_s [yof [gate MS1A top]]
    set link_y [yof [sd MS1A a]]
    set vss_y [expr {$chain_top + 0.6}]
    m1 [list $vss_x $gate_s [dev MS1A x] $gate_s]
    via1 $vss_x $gate_s
    m2 [list $vss_x $gate_s $vss_x $vss_y]
    via2 $vss_x $vss_y
    m3 [list $vss_x $vss_y 0.6 $vss_y]
    to_rail MS1A b $chain_y
    foreach left [lrange $chain 0 end-1] right [lrange $chain 1 end] {
        m1 [list [xof [sd $left b]] $link_y [xof [sd $right a]] $link_y]
    }

    # long nets on metal4 at the left edge
    set ns_y $link_y
    m1 [list [xof [sd [lindex $chain 0] a]] $ns_y 1.4 $ns_y]
    via1 1.4 $ns_y
    via2 1.4 $ns_y
    pad metal3 1.4 $ns_y 0.25
    foreach {x y1 y2 net} [list 0.6 $vss_y -0.1 {} 1.4 $ns_y [track ns] ns] {
        via3 $x $y1
        via3 $x $y2
        m4 [list $x $y1 $x $y2]
        if {$net ne ""} { lappend reach($net) $x }
    }
    via2 0.6 -0.1
    via1 0.6 -0.1
    pad metal3 0.6 -0.1 0.25

    # tracks and outputs
    foreach {net offset} $tracks {
        set xs [lsort -real $reach($net)]
        m3 [list [lindex $xs 0] [track $net] [lindex $xs end] [track $net]]
    }
    set index 3
    foreach net {istack1 istack2 iota} {
        set xs [lsort -real $reach($net)]
        set x [lindex $xs end]
        set y [track $net]
        pin $net metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $index
        incr index
    }

    save_cell bias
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
    foreach cell {ring_buffer vbe_stack ring bias} { draw_$cell }
} message]} {
    puts stderr "sense_core.tcl: $message"
    exit 1
}
quit -noprompt
