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

    # source resistors; the diffusion snake is lengthened for its 20 bends
    box values 0 [um $resistor_y] 0 [um $resistor_y]
    magic::gencell sky130::sky130_fd_pr__res_generic_nd Rdiffusion \
        w 1 l 48.26 nx 21 snake 1 viagb 100
    lassign [instance list abutment Rdiffusion] x1 y1 x2 y2
    set diffusion_right [expr {$x2 / 200.0}]
    set diffusion_top   [expr {$y2 / 200.0}]
    set poly_x [expr {$diffusion_right + 1.0}]
    box values [um $poly_x] [um $resistor_y] [um $poly_x] [um $resistor_y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 Rpoly w 1 l 45 wmax 1 viagb 100
    lassign [instance list abutment Rpoly] x1 y1 x2 y2
    set poly_right  [expr {$x2 / 200.0}]
    set poly_mid    [expr {$poly_x + 1.065}]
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
        mos Mpswitch$k pfet_01v8 2 0.5 [expr {$sx + 8.36}] [expr {$row_top - 3.66}] viagt 100
        box values [um [expr {$sx + 0.5}]] [um [expr {$resistor_y}]] \
                   [um [expr {$sx + 0.5}]] [um [expr {$resistor_y}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cload$k w 10.5 l 10.5
    }

    # PMOS mirror row
    set mirror_y 12.0
    set order {Mpsource3a Mpsource2a Mpsource1a Mpdiode Mpcopy Mpsource1b Mpsource2b Mpsource3b}
    set x [expr {$stage2_x + 6.5 - 4 * 2.43}]
    foreach name $order {
        set right_contacts [expr {$name eq "Mpsource3b" ? 1 : 0}]
        mos $name pfet_01v8_lvt 16 1 $x $mirror_y viagt 100 grc $right_contacts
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

    # resistor rings and the low end of the diffusion snake to vss
    m1 [list -0.4 0 -0.4 $resistor_y $poly_right $resistor_y]
    m1 [list 1.025 [expr {$resistor_y + 0.675}] 1.025 $resistor_y]
    rect mcon 0.94 [expr {$resistor_y + 0.59}] 1.11 [expr {$resistor_y + 0.76}]
    rect metal1 0.88 [expr {$resistor_y + 0.56}] 1.17 [expr {$resistor_y + 0.79}]

    # rtap: top of the snake to the top of the poly resistor
    set snake_end [expr {$diffusion_right - 1.025}]
    set rtap_y [expr {$diffusion_top - 0.675}]
    rect mcon [expr {$snake_end - 0.085}] [expr {$rtap_y - 0.085}] \
              [expr {$snake_end + 0.085}] [expr {$rtap_y + 0.085}]
    rect metal1 [expr {$snake_end - 0.145}] [expr {$rtap_y - 0.115}] \
                [expr {$snake_end + 0.145}] [expr {$rtap_y + 0.115}]
    m1 [list $snake_end $rtap_y $poly_mid $rtap_y $poly_mid $poly_top]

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
    foreach cell {ring_buffer vbe_stack ring} { draw_$cell }
} message]} {
    puts stderr "sense_core.tcl: $message"
    exit 1
}
quit -noprompt
