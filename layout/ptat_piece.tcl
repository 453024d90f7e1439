# ==============================================================================
# ptat_piece.tcl    PTAT loop and summing PMOS mirror layout
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

namespace eval ptat {
    namespace import ::draw::*
    variable dev
    variable track
    variable stubs
    variable chan
}

# via sizes of this piece
proc ptat::via1 {x y} { via via1 $x $y 0.26 0.32 }
proc ptat::via2 {x y} { via via2 $x $y 0.28 {0.30 0.38} 0.34 }

# Vertical metal2 wire from a device contact at (x, y) to a channel track
# (or up into the vdd strap when the channel is "top").
proc ptat::stub {x y name net {from metal1}} {
    variable chan
    variable track
    variable stubs
    if {$from eq "metal1"} {
        via1 $x $y
    }
    if {$name eq "top"} {
        set ty $chan(top,y)
        via2 $x $ty
    } else {
        if {![info exists chan($name,$net)]} {
            error "net $net has no track in channel $name"
        }
        set ty $chan($name,$net)
        via1 $x $ty
        lappend track($name,$net) $x
    }
    set lo [expr {min($y, $ty) - 0.2}]
    set hi [expr {max($y, $ty) + 0.2}]
    rect metal2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    lappend stubs [list $x $lo $hi $net]
}

# Channel of horizontal metal1 tracks, one per net, from the bottom up
proc ptat::channel {name base nets} {
    variable chan
    set y [expr {$base + 0.4}]
    foreach net $nets {
        set chan($name,$net) $y
        set y [expr {$y + 0.6}]
    }
    set chan($name,nets) $nets
    set chan($name,top) [expr {$y - 0.2}]
    return $chan($name,top)
}

proc ptat::tracks {} {
    variable chan
    variable track
    foreach key [array names track] {
        set xs [lsort -real $track($key)]
        set y $chan($key)
        rect metal1 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.16}] \
            [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.16}]
    }
}

# Vertical metal2 riser in the left margin joining a net's tracks
proc ptat::riser {net x {lo {}} {hi {}}} {
    variable chan
    variable track
    set ys {}
    foreach key [array names chan *,$net] {
        via1 $x $chan($key)
        lappend track($key) $x
        lappend ys $chan($key)
    }
    if {$lo ne ""} { lappend ys $lo }
    if {$hi ne ""} { lappend ys $hi }
    set ys [lsort -real $ys]
    rect metal2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.18}] \
        [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.18}]
}

# Met2 wires of different nets closer than the spacing rule
proc ptat::check_stubs {} {
    variable stubs
    set count 0
    set n [llength $stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] xa la ha na
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] xb lb hb nb
            if {$na eq $nb} continue
            if {abs($xa - $xb) < 0.44 && $la < $hb + 0.14 && $lb < $ha + 0.14} {
                puts "stub clash: $na at $xa and $nb at $xb"
                incr count
            }
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# MOS from the kit generator with its fixed box at (left, base). Gates are
# contacted on top only and the guard ring is tapped along its top side.
proc ptat::mos {name kind w l nf left base} {
    variable dev
    set pitch [expr {$l + 0.29}]
    if {$kind eq "p"} {
        set cell sky130_fd_pr__pfet_g5v0d10v5
        set fy [expr {$w / 2.0 + 0.835}]
        set shift 0.18
        set gate_gap 0.205
        set ring_gap 0.9
    } else {
        set cell sky130_fd_pr__nfet_g5v0d10v5
        set fy [expr {$w / 2.0 + 0.81}]
        set shift 0.155
        set gate_gap 0.16
        set ring_gap 0.85
    }
    set fx [expr {$nf * $pitch / 2.0 + 0.67}]
    device $cell $name $left $base w $w l $l nf $nf guard 1 topc 1 botc 0 viagt 100

    set ox [expr {$left + $fx}]
    set oy [expr {$base + $fy}]
    set top [expr {$oy + $w / 2.0 - $shift}]
    set dev($name,ox) $ox
    set dev($name,nf) $nf
    set dev($name,pitch) $pitch
    set dev($name,top) $top
    set dev($name,bot) [expr {$oy - $w / 2.0 - $shift}]
    set dev($name,gate) [expr {$top + $gate_gap}]
    set dev($name,ring) [expr {$top + $ring_gap}]
    set dev($name,left) $left
    set dev($name,right) [expr {$left + 2 * $fx}]
    set dev($name,upper) [expr {$base + 2 * $fy}]

    # gate fingers joined on metal1
    if {$nf > 1} {
        set gy $dev($name,gate)
        rect metal1 [expr {$ox - ($nf - 1) * $pitch / 2.0 - $l / 2.0 + 0.02}] $gy \
            [expr {$ox + ($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}] [expr {$gy + 0.23}]
    }
    return [expr {$left + 2 * $fx}]
}

# Square MIM of side size um from the generator with its box at (left,
# base). The top plate leaves through via3 on its left to the channel track
# of net, the bottom plate (vss) below it to c5. Returns the centre x.
proc ptat::mim {name size left base channel net} {
    set half_x [expr {$size / 2.0 + 0.93}]
    set half_y [expr {$size / 2.0 + 0.2}]
    device sky130_fd_pr__cap_mim_m3_1 $name $left $base w $size l $size
    set x [expr {$left + $half_x}]
    set y [expr {$base + $half_y}]
    rect metal4 [expr {$x - $half_x - 3.07}] [expr {$y - 0.5}] [expr {$x - $half_x + 0.63}] [expr {$y + 0.5}]
    rect metal3 [expr {$x - $half_x - 3.07}] [expr {$y - 0.5}] [expr {$x - $half_x - 1.27}] [expr {$y + 0.5}]
    rect via3   [expr {$x - $half_x - 1.79}] [expr {$y - 0.16}] [expr {$x - $half_x - 1.47}] [expr {$y + 0.16}]
    via2 [expr {$x - $half_x - 2.67}] $y
    stub [expr {$x - $half_x - 2.67}] $y $channel $net metal2
    rect metal3 [expr {$x - 0.6}] [expr {$y - $half_y - 1.3}] [expr {$x + 0.6}] [expr {$y - $half_y + 0.2}]
    via2 $x [expr {$y - $half_y - 0.9}]
    stub $x [expr {$y - $half_y - 0.9}] c5 vss metal2
    return $x
}

proc ptat::finger_x {name k} {
    variable dev
    return [expr {$dev($name,ox) + ($k - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

# Source or drain finger k to a channel above (up) or below (down)
proc ptat::sd {name k channel net {dir up}} {
    variable dev
    set x [finger_x $name $k]
    if {$dir eq "up"} {
        set y [expr {$dev($name,top) - 0.16}]
    } else {
        set y [expr {$dev($name,bot) + 0.16}]
    }
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    stub $x $y $channel $net
}

proc ptat::gate {name channel net} {
    variable dev
    set x [expr {$dev($name,ox) + (0.5 - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
    set y [expr {$dev($name,gate) + 0.16}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    stub $x $y $channel $net
}

proc ptat::body {name channel net} {
    variable dev
    set x [expr {$dev($name,ox) + $dev($name,nf) * $dev($name,pitch) / 2.0 + 0.475}]
    set y [expr {$dev($name,ring) + 0.16}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    stub $x $y $channel $net
}

# Wires every terminal of a device to the channel above, with the source on
# the even fingers and the drain on the odd ones.
proc ptat::wire {name channel drain gate_net source body_net} {
    variable dev
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$k % 2 == 0} {
            sd $name $k $channel $source
        } else {
            sd $name $k $channel $drain
        }
    }
    gate $name $channel $gate_net
    body $name $channel $body_net
}

# ------------------------------------------------------------------------------
# Piece
# ------------------------------------------------------------------------------

proc draw_ptat_piece {} {
    global piece_port
    variable ::ptat::chan
    variable ::ptat::dev
    array unset ::ptat::chan
    array unset ::ptat::dev
    array unset ::ptat::track
    set ::ptat::stubs {}

    load ptat_piece

    # layout grid
    set x0       16.0
    set gap_n    1.5
    set gap_p    3.0
    set strap    2.5
    set margin   1.5
    set unit_w   16
    set unit_l   2
    set unit_nf  4

    # --------------------------------------------------------------------------
    # hvc divider, RD1 to RD10 in one p-tap ring, turned on its side
    # --------------------------------------------------------------------------
    set rd_base 4.0
    box [draw::q $x0]um [draw::q $rd_base]um [draw::q $x0]um [draw::q $rd_base]um
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrd l 150 nx 10 guard 1 viagl 100 viagr 100
    select cell xrd
    rotate 90
    move to [draw::q $x0]um [draw::q $rd_base]um
    select clear
    set rd_x [expr {$x0 + 77.91}]
    set rd_y [expr {$rd_base + 4.74}]
    set rd_end 76.0
    set rd_pitch 0.83
    set rd_ring 4.475
    set chr [expr {$rd_base + 9.48 + 0.6}]
    set topr [ptat::channel cr $chr {vss vdd hvc hvb}]

    # --------------------------------------------------------------------------
    # Row 0, NMOS loop units (W 6 L 20), common centroid
    # --------------------------------------------------------------------------
    set base [expr {$topr + 1.0}]
    set left $x0
    foreach name {dn0_1 m3_1 m4_1 m9 m4_2 m3_2 dn0_2} {
        set left [expr {[ptat::mos x$name n 6 20 1 $left $base] + $gap_n}]
    }
    set rights [list $left]
    set ch0 [expr {$dev(xm9,upper) + 0.6}]
    set top0 [ptat::channel c0 $ch0 {vss ptat_gate n3 n4 ptat_x}]

    # --------------------------------------------------------------------------
    # Row 1, NMOS cascodes (W 6 L 2) and bias devices
    # --------------------------------------------------------------------------
    set base [expr {$top0 + 0.8}]
    set left [expr {$x0 + 1.0}]
    foreach name {dn1_1 m3a_1 m4a_1 m9a m4a_2 m3a_2 dn1_2} {
        set left [expr {[ptat::mos x$name n 6 2 1 $left $base] + $gap_n}]
    }
    set left [expr {[ptat::mos xm13a n 9 2 1 $left $base] + $gap_n}]
    set left [expr {[ptat::mos xm13 n 9 20 1 $left $base] + $gap_n}]
    set left [expr {[ptat::mos xmda n 6 2 1 $left $base] + $gap_n}]
    set left [expr {[ptat::mos xmd n 6 20 1 $left $base] + $gap_n}]
    set left [expr {[ptat::mos xm4b n 12 2 1 $left $base] + $gap_n}]
    set left [expr {[ptat::mos xm17 n 20 2 2 $left $base] + $gap_n}]
    set left [expr {[ptat::mos xmc n 1 20 1 $left $base] + $gap_n}]
    set left [expr {[ptat::mos xmn n 0.5 20 1 $left $base] + $gap_n}]
    lappend rights $left
    set ch1 [expr {$dev(xm17,upper) + 0.6}]
    set top1 [ptat::channel c1 $ch1 {vss ptat_gate ptat_cas x4 xs pg sum hvb bias_x nd pcas2 pcp su}]

    # --------------------------------------------------------------------------
    # Row 2, M11 and M12 (W 16 L 16) as ABBA fingers, M14
    # --------------------------------------------------------------------------
    set base [expr {$top1 + 1.0}]
    set left $x0
    foreach name {dp2_1 m11_1 m12_1 m12_2 m11_2 dp2_2} {
        set left [expr {[ptat::mos x$name p 8 16 1 $left $base] + $gap_p}]
    }
    set left [expr {[ptat::mos xm14 p 2 20 1 $left $base] + $gap_p}]
    lappend rights $left
    set ch2 [expr {$dev(xm11_1,upper) + 1.0}]
    set top2 [ptat::channel c2 $ch2 {vss vdd sum diode_x out_x pcas}]

    # --------------------------------------------------------------------------
    # Rows 3 to 7, PTAT pair: M2 in the middle, M1 around it, dummy ring
    # --------------------------------------------------------------------------
    set ring_y [expr {$top2 + 0.8}]
    set base [expr {$ring_y + 2.4}]
    set array_pitch [expr {$unit_nf * ($unit_l + 0.29) + 1.34 + $gap_p}]
    for {set row 0} {$row < 5} {incr row} {
        set row_base($row) $base
        for {set column 0} {$column < 5} {incr column} {
            set left [expr {$x0 + $column * $array_pitch}]
            if {$row == 0 || $row == 4 || $column == 0 || $column == 4} {
                set name xdp[expr {$row + 3}]_$column
            } elseif {$row == 2 && $column == 2} {
                set name xm2
            } else {
                set name xm1_[expr {[llength [array names dev xm1_*,ox]] + 1}]
            }
            set array($row,$column) $name
            ptat::mos $name p $unit_w $unit_l $unit_nf $left $base
        }
        set upper $dev($name,upper)
        if {$row < 4} {
            set base [expr {$upper + 1.1}]
            switch $row {
                0 { set nets {vdd} }
                1 { set nets {vdd pg p1 src1 pcas pcas2 casc_x out_y out_z hvc sum tap31 pcp
                              p2 ptat_gate hvb ptat_cas diode_x out_x} }
                2 { set nets {vss vdd pg p1 p2 src1 pcas pcas2} }
                3 { set nets {vdd pg p1 src1 pcp su ptat_gate ptat_cas} }
            }
            set base [expr {[ptat::channel c[expr {$row + 3}] $base $nets] + 1.1}]
        }
    }
    set array_right [expr {$x0 + 4 * $array_pitch + $unit_nf * ($unit_l + 0.29) + 1.34}]
    set ring_top [expr {$upper + 1.3}]
    set height [expr {ceil($ring_top + 0.29 + 1.2 + $strap)}]
    set chan(top,y) [expr {$height - $strap / 2.0}]

    # --------------------------------------------------------------------------
    # Beside the array: PMOS cascodes, M15 and MB, then RC, then start-up
    # --------------------------------------------------------------------------
    set side [expr {$array_right + 6.0}]
    set base $row_base(0)
    set left $side
    set left [expr {[ptat::mos xm11b p 32 8 1 $left $base] + $gap_p}]
    set left [expr {[ptat::mos xm11a p 32 4 1 $left $base] + $gap_p}]
    set left [expr {[ptat::mos xm12a p 32 4 1 $left $base] + $gap_p}]
    set left [expr {[ptat::mos xm12b p 32 8 1 $left $base] + $gap_p}]
    set left [expr {[ptat::mos xm12c p 32 8 1 $left $base] + $gap_p}]
    set left [expr {[ptat::mos xm2c p 32 4 1 $left $base] + $gap_p}]
    set left [expr {[ptat::mos xm1c p 32 4 1 $left $base] + $gap_p}]
    set left [expr {[ptat::mos xmb p 16 2 2 $left $base] + $gap_p}]
    lappend rights $left

    # RC is turned on its side, so its pads sit at the two ends of the body
    set base [expr {$row_base(2) + 1.0}]
    box [draw::q $side]um [draw::q $base]um [draw::q $side]um [draw::q $base]um
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrc l 60 guard 1 viagl 100 viagr 100
    select cell xrc
    rotate 90
    move to [draw::q $side]um [draw::q $base]um
    set rc_x [expr {$side + 32.91}]
    set rc_y [expr {$base + 1.005}]
    select clear
    lappend rights [expr {$side + 65.82 + $gap_n}]

    set startup_base $row_base(3)
    set left $side
    set left [expr {[ptat::mos xmp p 2 10 1 $left $startup_base] + $gap_p}]
    set left [expr {[ptat::mos xms p 8 2 1 $left $startup_base] + $gap_p}]
    set left [expr {[ptat::mos xmi1 p 0.42 4 1 $left $startup_base] + $gap_p}]
    set left [expr {[ptat::mos xmi2 p 0.42 4 1 $left $startup_base] + $gap_p}]

    # The MIM top plate (su) leaves through via3 on its left, the bottom plate
    # (vss) below it.
    set cs_left [expr {$left + 3.0}]
    set cs_x [ptat::mim xcs 10 $cs_left [expr {$startup_base + 1.5}] c6 su]
    lappend rights [expr {$cs_x + 5.93 + $gap_n}]

    # XCH1 in the corner above the start-up row
    set ch_left [expr {$cs_left + 35.0 - 15.93}]
    set ch_x [ptat::mim xch1 30 $ch_left [expr {$startup_base + 30.0 - 15.2}] c4 hvb]
    lappend rights [expr {$ch_x + 15.93 + $gap_n}]
    set width [expr {ceil([tcl::mathfunc::max {*}$rights] + $margin)}]

    # --------------------------------------------------------------------------
    # Wiring, rows 0 and 1
    # --------------------------------------------------------------------------
    foreach name {xdn0_1 xdn0_2} {
        ptat::wire $name c0 vss vss vss vss
    }
    ptat::wire xm3_1 c0 n3 ptat_gate vss vss
    ptat::wire xm3_2 c0 n3 ptat_gate vss vss
    ptat::wire xm4_1 c0 n4 ptat_gate vss vss
    ptat::wire xm4_2 c0 n4 ptat_gate vss vss
    ptat::wire xm9   c0 ptat_x ptat_gate vss vss

    foreach name {xdn1_1 xdn1_2} {
        ptat::wire $name c1 vss vss vss vss
    }
    # cascode sources drop into the channel below, on the right finger
    foreach {name drain source} {xm3a_1 ptat_gate n3 xm3a_2 ptat_gate n3
                                 xm4a_1 x4 n4 xm4a_2 x4 n4 xm9a xs ptat_x} {
        ptat::sd $name 1 c0 $source down
        ptat::sd $name 0 c1 $drain
        ptat::gate $name c1 ptat_cas
        ptat::body $name c1 vss
    }
    ptat::wire xm13a c1 bias_x ptat_cas pcas2 vss
    ptat::wire xmda  c1 nd ptat_cas pcp vss
    ptat::wire xm4b  c1 x4 pg pg vss
    ptat::wire xm17  c1 sum hvb xs vss
    ptat::wire xmc   c1 ptat_cas ptat_cas vss vss
    ptat::wire xm13  c1 bias_x ptat_gate vss vss
    ptat::wire xmd   c1 nd ptat_gate vss vss
    ptat::wire xmn   c1 su ptat_gate vss vss

    # --------------------------------------------------------------------------
    # Wiring, row 2
    # --------------------------------------------------------------------------
    foreach name {xdp2_1 xdp2_2} {
        ptat::wire $name c2 vdd vdd vdd vdd
    }
    ptat::wire xm11_1 c2 diode_x sum vdd vdd
    ptat::wire xm11_2 c2 diode_x sum vdd vdd
    ptat::wire xm12_1 c2 out_x sum vdd vdd
    ptat::wire xm12_2 c2 out_x sum vdd vdd
    ptat::wire xm14   c2 pcas pcas vdd vdd

    # --------------------------------------------------------------------------
    # Wiring, PTAT array and the devices beside it
    # --------------------------------------------------------------------------
    for {set row 0} {$row < 5} {incr row} {
        set channel [expr {$row < 4 ? "c[expr {$row + 3}]" : "top"}]
        for {set column 0} {$column < 5} {incr column} {
            set name $array($row,$column)
            switch -glob $name {
                xm2   { ptat::wire $name $channel p2 pg vdd vdd }
                xm1_* { ptat::wire $name $channel p1 pg src1 vdd }
                default { ptat::wire $name $channel vdd vdd vdd vdd }
            }
        }
    }

    # PMOS cascodes and MB
    ptat::wire xm11a c4 casc_x pcas diode_x vdd
    ptat::wire xm12a c4 out_y pcas out_x vdd
    ptat::wire xm11b c4 sum pcas2 casc_x vdd
    ptat::wire xm12b c4 out_z pcas2 out_y vdd
    ptat::wire xm12c c4 tap31 hvc out_z out_z
    ptat::wire xm2c  c4 pg pcp p2 p2
    ptat::wire xm1c  c4 ptat_gate pcp p1 p1
    ptat::wire xmb   c4 ptat_cas pg vdd vdd

    # RC ends and ring tap
    foreach {dx net} {-31.0 pcas2 31.0 pcas} {
        set x [expr {$rc_x + $dx}]
        ptat::rect metal1 [expr {$x - 0.16}] [expr {$rc_y - 0.16}] [expr {$x + 0.16}] [expr {$rc_y + 0.16}]
        ptat::stub $x $rc_y c5 $net
    }
    set x [expr {$rc_x + 20.0}]
    set y [expr {$rc_y + 0.785}]
    ptat::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    ptat::stub $x $y c5 vss

    # Divider chain, RD1 at the bottom. Neighbouring ends are joined on the
    # right and left in turn, so RD1 and RD10 end on the left and hvc (RD7 to
    # RD8) lands on the right.
    for {set k 0} {$k < 9} {incr k} {
        set x [expr {$rd_x + ($k % 2 == 0 ? $rd_end : -$rd_end)}]
        set y1 [expr {$rd_y + ($k - 4.5) * $rd_pitch - 0.125}]
        set y2 [expr {$rd_y + ($k - 3.5) * $rd_pitch + 0.125}]
        ptat::rect metal1 [expr {$x - 0.9}] $y1 [expr {$x + 0.9}] $y2
    }

    # RD10 into the ring, then vdd, hvc and ring taps
    set x [expr {$rd_x - $rd_end}]
    ptat::rect metal1 [expr {$x - 0.9}] [expr {$rd_y + 4.5 * $rd_pitch - 0.125}] \
        [expr {$x + 0.9}] [expr {$rd_y + $rd_ring + 0.115}]
    ptat::stub $x [expr {$rd_y - 4.5 * $rd_pitch}] cr vdd
    ptat::stub [expr {$rd_x + $rd_end}] [expr {$rd_y + 1.5 * $rd_pitch}] cr hvc
    # hvb, RD4 to RD5, beside the vdd stub that rises on the same side
    ptat::stub [expr {$rd_x - $rd_end + 0.6}] [expr {$rd_y - 1.5 * $rd_pitch}] cr hvb
    ptat::stub [expr {$rd_x + 40.0}] [expr {$rd_y + $rd_ring}] cr vss

    # start-up
    ptat::wire xmp  c6 pcp pcp vdd vdd
    ptat::wire xms  c6 su pg vdd vdd
    ptat::wire xmi1 c6 ptat_gate su vdd vdd
    ptat::wire xmi2 c6 ptat_cas su vdd vdd

    # p-tap ring round the pair
    set rl [expr {$x0 - 2.2}]
    set rr [expr {$array_right + 2.2}]
    set rb $ring_y
    set rt $ring_top
    foreach {x1 y1 x2 y2} [list $rl $rb $rr [expr {$rb + 0.29}] \
                               $rl $rt $rr [expr {$rt + 0.29}] \
                               $rl $rb [expr {$rl + 0.29}] [expr {$rt + 0.29}] \
                               [expr {$rr - 0.29}] $rb $rr [expr {$rt + 0.29}]] {
        ptat::rect mvpsubdiff $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list [expr {$rl + 0.06}] [expr {$rb + 0.06}] [expr {$rr - 0.06}] [expr {$rb + 0.23}] \
                               [expr {$rl + 0.06}] [expr {$rt + 0.06}] [expr {$rr - 0.06}] [expr {$rt + 0.23}] \
                               [expr {$rl + 0.06}] [expr {$rb + 0.06}] [expr {$rl + 0.23}] [expr {$rt + 0.23}] \
                               [expr {$rr - 0.23}] [expr {$rb + 0.06}] [expr {$rr - 0.06}] [expr {$rt + 0.23}]] {
        ptat::rect locali $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list [expr {$rl + 0.4}] [expr {$rb + 0.06}] [expr {$rr - 0.4}] [expr {$rb + 0.23}] \
                               [expr {$rl + 0.4}] [expr {$rt + 0.06}] [expr {$rr - 0.4}] [expr {$rt + 0.23}] \
                               [expr {$rl + 0.06}] [expr {$rb + 0.4}] [expr {$rl + 0.23}] [expr {$rt - 0.11}] \
                               [expr {$rr - 0.23}] [expr {$rb + 0.4}] [expr {$rr - 0.06}] [expr {$rt - 0.11}]] {
        ptat::rect mvpsubdiffcont $x1 $y1 $x2 $y2
    }
    set x [expr {$rl + 2.0}]
    set y [expr {$rb + 0.145}]
    ptat::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    ptat::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    ptat::stub $x $y c2 vss

    # --------------------------------------------------------------------------
    # Risers, straps and ports
    # --------------------------------------------------------------------------
    set riser_x 2.8
    foreach net {vss vdd ptat_gate ptat_cas pg sum pcas pcas2 pcp p1 p2 su src1 hvb diode_x out_x hvc} {
        switch $net {
            vss     { ptat::riser $net $riser_x [expr {$strap / 2.0}] }
            vdd     { ptat::riser $net $riser_x {} $chan(top,y) }
            default { ptat::riser $net $riser_x }
        }
        set ::ptat::riser_at($net) $riser_x
        if {$net in {vss vdd}} {
            ptat::via2 $riser_x [expr {$net eq "vss" ? $strap / 2.0 : $chan(top,y)}]
        }
        set riser_x [expr {$riser_x + 0.7}]
    }

    foreach {net channel side} {src1 c5 left xs c1 left pg c4 left sum c4 left tap31 c4 right} {
        set y $chan($channel,$net)
        set x [expr {$side eq "left" ? 1.0 : $width - 1.0}]
        lappend ::ptat::track($channel,$net) $x
        ptat::via1 $x $y
        ptat::via2 $x $y
        set port($net) [list [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]
    }
    ptat::tracks

    set port(vss) [list 0 0 $width $strap]
    set port(vdd) [list 0 [expr {$height - $strap}] $width $height]
    set index 1
    foreach net {vdd vss src1 xs pg sum tap31} {
        lassign $port($net) x1 y1 x2 y2
        ptat::rect metal3 $x1 $y1 $x2 $y2
        label $net c metal3
        port make $index
        incr index
        set piece_port(ptat_piece,$net) [lmap value [list $x1 $y1 $x2 $y2] {draw::q $value}]
    }

    if {[ptat::check_stubs] > 0} {
        puts "ptat_piece: metal2 clashes found"
    }
    select clear
    return [list $width $height]
}
