# ==============================================================================
# vtp_piece.tcl    VTP loop, R1 and R2 array, VTP copies
# ==============================================================================

# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------
set r1_units     5
set r2_units     70
set unit_length  10.8

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set column_pitch  18.6
set column_order  {X A B C B X A C A B X}
set unit_pitch    1.89

# channel tracks (centres, um)
set track(vtp_cas)   24.1
set track(d5)        26.1
set track(xs)        27.1
set track(su)        29.1
set track(vtp_gate)  30.1
set track(g5)        31.1
set track(vdd_top)   61.3
set track(g5_top)    62.3

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
namespace import ::draw::*

# via sizes of this piece
proc via1 {x y} { via via1 $x $y 0.26 0.5 }
proc via2 {x y} { via via2 $x $y 0.4 0.8 }
proc via3 {x y} { via via3 $x $y 0.4 0.8 }

# vertical metal1 wire, 0.4 um wide
proc wire1 {x y1 y2} { rect metal1 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2 }

# Puts the generator's origin on (x, y). Every device here is drawn symmetric
# about its origin, so the centre of its bounding box is the origin. Needs
# snap internal, because box values and move then share one unit.
proc place {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x*200) - ($x1+$x2)/2}]
    set dy [expr {round($y*200) - ($y1+$y2)/2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# Tap ring on a centre line, with first metal on the listed sides
proc ring {diff contact x1 y1 x2 y2 sides} {
    set h 0.145
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $diff [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect locali [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect $contact [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$d+0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect locali [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect $contact [expr {$a-0.085}] [expr {$b+0.3}] [expr {$c+0.085}] [expr {$d-0.3}]
    }
    foreach side $sides {
        switch $side {
            left   { set box [list $x1 $y1 $x1 $y2] }
            right  { set box [list $x2 $y1 $x2 $y2] }
            bottom { set box [list $x1 $y1 $x2 $y1] }
        }
        lassign $box a b c d
        rect metal1 [expr {$a-0.3}] [expr {$b-0.3}] [expr {$c+0.3}] [expr {$d+0.3}]
        if {$a == $c} {
            rect viali [expr {$a-0.085}] [expr {$b+0.4}] [expr {$c+0.085}] [expr {$d-0.4}]
        } else {
            rect viali [expr {$a+0.4}] [expr {$b-0.085}] [expr {$c-0.4}] [expr {$d+0.085}]
        }
    }
}

# x ranges that verticals coming down into the channel must keep out of
proc clear {x} {
    global keepout
    foreach span $keepout {
        lassign $span a b
        if {$x + 0.2 > $a && $x - 0.2 < $b} { return 0 }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Bias and start-up device with its own ring
# ------------------------------------------------------------------------------
# Gate from the bottom contact straight down to gate_y, drain out to the right
# and down to drain_y, source out to the left and up to source_y. The ring's
# top side is tied to the source, which is the body in every device here. The
# device slides right until its downward wires miss the mirror array's own.
# Returns source x, drain x, centre x and y, and the ring's half sizes.
proc rowdev {device name left w l nf gate_y drain_y source_y} {
    global row_bottom
    set pmos [string match *pfet* $device]
    set finger [expr {double($w)/$nf}]
    set pitch  [expr {$l + 0.29}]
    set half_x [expr {$nf*$pitch/2 + 0.67}]
    set half_y [expr {$finger/2 + ($pmos ? 1.01 : 0.965)}]
    set gap    [expr {$pmos ? 0.205 : 0.16}]

    set cx [expr {$left + 0.9 + $half_x}]
    while {![clear $cx] || ![clear [expr {$cx + $half_x + 0.9}]]} {
        set cx [expr {$cx + 0.5}]
    }
    set cy [expr {$row_bottom + 0.5 + $half_y}]
    set sx [expr {$cx - $half_x - 0.9}]
    set dx [expr {$cx + $half_x + 0.9}]
    place $device $name $cx $cy w $finger l $l nf $nf guard 1

    # gate bar and its own wire down
    set g0 [expr {$cx - ($nf-1)*$pitch/2 - $l/2 + 0.02}]
    set g1 [expr {$cx + ($nf-1)*$pitch/2 + $l/2 - 0.02}]
    set gtop [expr {$cy - $finger/2 - $gap}]
    rect metal1 $g0 [expr {$gtop - 0.23}] $g1 $gtop
    wire1 $cx [expr {$gate_y - 0.25}] $gtop
    via1 $cx $gate_y

    # source and drain
    if {$nf == 1} {
        set s0 [expr {$cx - $pitch/2}]
        set s1 [expr {$cx + $pitch/2}]
        rect metal1 $sx [expr {$cy-0.2}] [expr {$s0+0.115}] [expr {$cy+0.2}]
        rect metal1 [expr {$s1-0.115}] [expr {$cy-0.2}] $dx [expr {$cy+0.2}]
        set sy [expr {$cy - 0.2}]
        set dy [expr {$cy + 0.2}]
    } else {
        set sy [expr {$cy + $finger/4}]
        set dy [expr {$cy - $finger/4}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$cx + ($i - $nf/2.0)*$pitch}]
            via1 $x [expr {$i % 2 ? $dy : $sy}]
        }
        rect metal2 [expr {$sx-0.25}] [expr {$sy-0.3}] [expr {$cx + $nf*$pitch/2 + 0.25}] [expr {$sy+0.3}]
        rect metal2 [expr {$cx - ($nf/2.0-1)*$pitch - 0.25}] [expr {$dy-0.3}] [expr {$dx+0.25}] [expr {$dy+0.3}]
        via1 $sx $sy
        via1 $dx $dy
    }
    wire1 $dx [expr {$drain_y - 0.25}] $dy
    via1 $dx $drain_y

    # source wire and body tie on the ring's top side
    set ty [expr {$cy + $half_y}]
    if {$source_y > $ty} {
        wire1 $sx $sy [expr {$source_y + 0.25}]
        via1 $sx $source_y
    } else {
        wire1 $sx $sy $ty
    }
    rect metal1 [expr {$sx-0.2}] [expr {$ty-0.16}] [expr {$cx+$half_x-0.3}] [expr {$ty+0.16}]
    rect viali [expr {$cx-$half_x+0.5}] [expr {$ty-0.085}] [expr {$cx+$half_x-0.5}] [expr {$ty+0.085}]
    return [list $sx $dx $cx $cy $half_x $half_y]
}

# ------------------------------------------------------------------------------
# Piece
# ------------------------------------------------------------------------------
proc draw_vtp_piece {} {
    global r1_units r2_units unit_length column_pitch column_order unit_pitch
    global track keepout row_bottom piece_port

    set snap_before [snap]
    snap internal
    load vtp_piece

    # --------------------------------------------------------------------------
    # NMOS mirror array
    # --------------------------------------------------------------------------
    # Each column is a W8 L17 unit with its W8 L2 cascode above it. Order
    # X A B C B X A C A B X puts the centroid of every device on the middle
    # column (A = M7, B = M8, C = M10, X = dummy).
    set yl 6.5
    set yk 19.5
    set x0 17.0
    set columns [llength $column_order]
    set xlast [expr {$x0 + ($columns-1)*$column_pitch}]
    set ring_right [expr {$xlast + 10.33}]
    set width [expr {ceil($ring_right + 2.5)}]
    set height 96.5

    array set unit_name  {A xm7 B xm8 C xm10}
    array set unit_drain {A n7 B n8 C vtp_x}
    array set cas_drain  {A d5 B vtp_gate C xs}
    array set count      {A 0 B 0 C 0}
    set ntrack(n7)    [expr {$yl + 5.8}]
    set ntrack(n8)    [expr {$yl + 6.8}]
    set ntrack(vtp_x) [expr {$yl + 7.8}]
    foreach net {n7 n8 vtp_x} { set span($net) {} }

    set keepout {}
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $column_order $column]
        set xc [expr {$x0 + $column*$column_pitch}]
        set xk [expr {$xc + 7.7}]
        lappend keepout [list [expr {$xc + 5.47}] [expr {$xc + 9.56}]]
        if {$kind eq "X"} {
            set name xdummy_${column}
            set cname xdummya_${column}
        } else {
            incr count($kind)
            set name $unit_name($kind)_$count($kind)
            set cname $unit_name($kind)a_$count($kind)
        }
        place sky130_fd_pr__nfet_g5v0d10v5 $name $xc $yl w 8 l 17 nf 1 guard 0
        place sky130_fd_pr__nfet_g5v0d10v5 $cname $xk $yk w 8 l 2 nf 1 guard 0

        # source down to the ring
        rect metal1 [expr {$xc-9.36}] [expr {$yl-4.0}] [expr {$xc-8.53}] [expr {$yl-3.0}]
        rect metal1 [expr {$xc-9.36}] 1.2 [expr {$xc-8.96}] [expr {$yl-3.0}]
        # gate pad
        rect metal1 [expr {$xc-8.48}] [expr {$yl+4.16}] [expr {$xc+8.48}] [expr {$yl+4.9}]
        rect metal1 [expr {$xk-0.98}] [expr {$yk+4.16}] [expr {$xk+0.98}] [expr {$yk+4.9}]
        # drain up to the cascode source
        rect metal1 [expr {$xc+8.53}] [expr {$yl+3.0}] [expr {$xc+9.33}] [expr {$yl+4.0}]
        rect metal1 [expr {$xc+8.93}] [expr {$yl+3.0}] [expr {$xc+9.33}] [expr {$yl+5.5}]
        rect metal1 [expr {$xc+8.93}] [expr {$yl+5.5}] [expr {$xc+9.33}] [expr {$yk-3.0}]
        rect metal1 [expr {$xc+8.73}] [expr {$yk-4.0}] [expr {$xc+9.33}] [expr {$yk-3.0}]

        if {$kind eq "X"} {
            # dummies: every terminal on vss
            rect metal1 [expr {$xc+8.53}] [expr {$yl-4.0}] [expr {$xc+9.33}] [expr {$yl-3.0}]
            rect metal1 [expr {$xc+8.93}] 1.2 [expr {$xc+9.33}] [expr {$yl-3.0}]
            rect metal1 [expr {$xc-8.76}] [expr {$yl+3.5}] [expr {$xc-8.3}] [expr {$yl+4.9}]
            rect metal1 [expr {$xk-1.26}] [expr {$yk+3.5}] [expr {$xk+1.26}] [expr {$yk+4.9}]
            continue
        }
        foreach offset {-6.0 0.0 6.0} { via1 [expr {$xc+$offset}] [expr {$yl+4.6}] }
        via1 $xk [expr {$yk+4.6}]
        set net $unit_drain($kind)
        via1 [expr {$xc+9.13}] $ntrack($net)
        lappend span($net) [expr {$xc+9.13}]
        # cascode drain up to its channel track
        set ty $track($cas_drain($kind))
        rect metal1 [expr {$xk-1.63}] [expr {$yk+3.0}] [expr {$xk-1.03}] [expr {$yk+4.0}]
        wire1 [expr {$xk-1.43}] [expr {$yk+3.0}] [expr {$ty+0.25}]
        via1 [expr {$xk-1.43}] $ty
    }

    # buses inside the array
    set xfirst [expr {$x0 + $column_pitch}]
    set xend   [expr {$xlast - $column_pitch}]
    rect metal2 [expr {$xfirst-8.48}] [expr {$yl+4.3}] [expr {$xend+8.48}] [expr {$yl+4.9}]
    foreach net {n7 n8 vtp_x} {
        set xs [lsort -real $span($net)]
        rect metal2 [expr {[lindex $xs 0]-0.25}] [expr {$ntrack($net)-0.3}] \
            [expr {[lindex $xs end]+0.25}] [expr {$ntrack($net)+0.3}]
    }

    # vtp_gate from the L17 gates up to its channel track
    wire1 $xfirst [expr {$yl+4.6}] [expr {$track(vtp_gate)+0.25}]
    via1 $xfirst $track(vtp_gate)
    lappend keepout [list [expr {$xfirst-0.6}] [expr {$xfirst+0.6}]]

    # ring, on the vss strap at the bottom
    rect pwell 6.5 1.0 [expr {$ring_right+0.5}] [expr {$yk+6.1}]
    ring mvpsubstratepdiff mvpsubstratepcontact 7.0 1.5 $ring_right [expr {$yk+5.6}] {left right bottom}
    rect metal2 0.6 0.6 [expr {$ring_right+0.4}] 1.9
    for {set x 8.0} {$x < $ring_right} {set x [expr {$x + 6.0}]} {
        via1 $x 1.5
        via2 [expr {$x + 3.0}] 1.0
    }

    # --------------------------------------------------------------------------
    # Channel tracks
    # --------------------------------------------------------------------------
    set right_end [expr {$width - 5.0}]
    foreach net {vtp_cas d5 su vtp_gate g5} {
        rect metal2 8.0 [expr {$track($net)-0.3}] $right_end [expr {$track($net)+0.3}]
    }
    # xs drops to its port before it leaves the piece
    set xs_port 21.0
    set xj [expr {$width - 3.5}]
    rect metal2 8.0 [expr {$track(xs)-0.3}] [expr {$xj+0.3}] [expr {$track(xs)+0.3}]
    rect metal2 [expr {$xj-0.3}] [expr {$xs_port-0.3}] [expr {$xj+0.3}] [expr {$track(xs)+0.3}]
    rect metal2 [expr {$xj-0.3}] [expr {$xs_port-0.3}] [expr {$width-0.6}] [expr {$xs_port+0.3}]

    # --------------------------------------------------------------------------
    # Bias, start-up and the VTP loop PMOS
    # --------------------------------------------------------------------------
    set row_bottom 33.0
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5

    # sources of XMC and XMN stay on their ring tops, which go to vss
    set mc [rowdev $nfet xmc 7.6 1 20 1 $track(vtp_cas) $track(vtp_cas) 0]
    set mn [rowdev $nfet xmn [expr {[lindex $mc 1]+2.0}] 1 20 1 $track(vtp_gate) $track(su) 0]
    set bar [expr {[lindex $mc 3] + [lindex $mc 5]}]
    rect metal1 1.0 [expr {$bar-0.16}] [expr {[lindex $mn 2]}] [expr {$bar+0.16}]
    via1 1.5 $bar

    set mi1 [rowdev $pfet xmi1 [expr {[lindex $mn 1]+2.0}] 0.42 4 1 $track(su) $track(vtp_gate) $track(vdd_top)]
    set mi2 [rowdev $pfet xmi2 [expr {[lindex $mi1 1]+2.0}] 0.42 4 1 $track(su) $track(vtp_cas) $track(vdd_top)]
    set ms  [rowdev $pfet xms  [expr {[lindex $mi2 1]+2.0}] 24 2 1 $track(g5) $track(su) $track(vdd_top)]
    set mb  [rowdev $pfet xmb  [expr {[lindex $ms 1]+2.0}] 60 2 3 $track(g5) $track(vtp_cas) $track(vdd_top)]
    set m5  [rowdev $pfet xm5  [expr {[lindex $mb 1]+3.0}] 240 2 12 $track(g5) $track(d5) $track(vdd_top)]
    set m6  [rowdev $pfet xm6  [expr {[lindex $m5 1]+2.0}] 64 4 4 $track(d5) $track(vtp_gate) $track(g5_top)]

    # g5 between the two channels, between XMB and M5
    set x [expr {[lindex $mb 1] + 1.5}]
    wire1 $x [expr {$track(g5)-0.25}] [expr {$track(g5_top)+0.25}]
    via1 $x $track(g5)
    via1 $x $track(g5_top)

    # XCS above XMC, bottom plate to the vss column
    set xcs 9.5
    set ycs 45.0
    place sky130_fd_pr__cap_mim_m3_1 xcs $xcs $ycs w 10 l 10
    rect metal3 1.1 [expr {$ycs-1.0}] [expr {$xcs-5.0}] [expr {$ycs+1.0}]
    via2 1.5 $ycs
    # top plate down and over to the XMN drain wire (su)
    set ystack [expr {$ycs - 7.0}]
    rect metal4 [expr {$xcs+1.6}] $ystack [expr {$xcs+2.4}] [expr {$ycs-4.0}]
    via3 [expr {$xcs+2.0}] $ystack
    rect metal3 [expr {$xcs+2.0}] [expr {$ystack-0.4}] [expr {$xcs+3.4}] [expr {$ystack+0.4}]
    via2 [expr {$xcs+3.2}] $ystack
    set xd [lindex $mn 1]
    rect metal2 [expr {$xcs+3.2}] [expr {$ystack-0.3}] $xd [expr {$ystack+0.3}]
    via1 $xd $ystack
    wire1 $xd [expr {[lindex $mn 3]}] $ystack

    # --------------------------------------------------------------------------
    # R1 and R2 array
    # --------------------------------------------------------------------------
    # One row of the common unit with a dummy at each end. The R1 units sit
    # evenly and symmetrically among the R2 units. The row sits in an n-well on
    # vdd, because the chain nodes follow the supply and any capacitance from
    # them to vss draws ripple current out of the loops.
    set active [expr {$r1_units + $r2_units}]
    set r1_slots {}
    for {set j 0} {$j < $r1_units} {incr j} {
        if {2*$j + 1 < $r1_units} {
            set a [expr {int(floor(($j + 0.5)*$active/double($r1_units)))}]
        } elseif {2*$j + 1 == $r1_units} {
            set a [expr {($active - 1)/2}]
        } else {
            set a [expr {$active - [lindex $r1_slots [expr {$r1_units - 1 - $j}]]}]
        }
        lappend r1_slots [expr {$a + 1}]
    }
    set r1_list {}
    set r2_list {}
    for {set s 1} {$s <= $active} {incr s} {
        if {$s in $r1_slots} { lappend r1_list $s } else { lappend r2_list $s }
    }

    set half [expr {($unit_length + 4.16)/2}]
    set ring_bottom 71.0
    set yr [expr {$ring_bottom + 3.0 + $half}]
    set top [expr {$yr + $half}]
    set bottom [expr {$yr - $half}]
    set head_top [expr {$top - 1.08}]
    set head_bottom [expr {$bottom + 1.08}]
    set xr0 8.6
    set slots [expr {$active + 2}]
    set rring_right [expr {$xr0 + ($slots-1)*$unit_pitch + 1.6}]
    set exit_x [expr {$rring_right + 1.2}]
    set t1 [expr {$top + 0.9}]
    set t2 [expr {$top + 1.9}]
    set b1 [expr {$bottom - 0.9}]
    set b2 [expr {$bottom - 1.9}]

    for {set s 0} {$s < $slots} {incr s} {
        set x [expr {$xr0 + $s*$unit_pitch}]
        if {$s == 0 || $s == $slots-1} {
            set name xrdummy_$s
        } elseif {$s in $r1_list} {
            set name xr1_[expr {[lsearch $r1_list $s]+1}]
        } else {
            set name xr2_[expr {[lsearch $r2_list $s]+1}]
        }
        place sky130_fd_pr__res_xhigh_po_1p41 $name $x $yr l $unit_length guard 0
    }
    set xd0 $xr0
    set xd1 [expr {$xr0 + ($slots-1)*$unit_pitch}]

    # dummies to the ring, on vdd
    foreach y [list $head_top $head_bottom] {
        rect metal1 7.0 [expr {$y-0.5}] [expr {$xd0+0.3}] [expr {$y+0.5}]
        rect metal1 [expr {$xd1-0.3}] [expr {$y-0.5}] $rring_right [expr {$y+0.5}]
    }

    # chain links: unit k runs down when k is odd, so k and k+1 meet at the
    # bottom for odd k and at the top for even k
    foreach chain {r1 r2} {
        set list [set ${chain}_list]
        for {set k 1} {$k < [llength $list]} {incr k} {
            set xa [expr {$xr0 + [lindex $list [expr {$k-1}]]*$unit_pitch}]
            set xb [expr {$xr0 + [lindex $list $k]*$unit_pitch}]
            set y [expr {$k % 2 ? $head_bottom : $head_top}]
            if {$chain eq "r2" && $xb - $xa < 1.5*$unit_pitch} {
                rect metal1 $xa [expr {$y-0.4}] $xb [expr {$y+0.4}]
            } elseif {$chain eq "r2"} {
                via1 $xa $y
                via1 $xb $y
                rect metal2 $xa [expr {$y-0.3}] $xb [expr {$y+0.3}]
            } else {
                set yt [expr {$k % 2 ? $b1 : $t1}]
                foreach xx [list $xa $xb] {
                    wire1 $xx $y $yt
                    via1 $xx $yt
                }
                rect metal2 $xa [expr {$yt-0.3}] $xb [expr {$yt+0.3}]
            }
        }
    }

    # chain tops to the vdd strap
    foreach s [list [lindex $r1_list 0] [lindex $r2_list 0]] {
        set x [expr {$xr0 + $s*$unit_pitch}]
        wire1 $x $head_top [expr {$height - 0.75}]
        via1 $x [expr {$height - 1.0}]
        via2 $x [expr {$height - 1.0}]
    }

    # R2 end to g5
    set x [expr {$xr0 + [lindex $r2_list end]*$unit_pitch}]
    if {$r2_units % 2} {
        set y $head_bottom
        set yt $b2
    } else {
        set y $head_top
        set yt $t2
    }
    wire1 $x $y $yt
    via1 $x $yt
    rect metal2 $x [expr {$yt-0.3}] $exit_x [expr {$yt+0.3}]
    via1 $exit_x $yt
    wire1 $exit_x [expr {$track(g5_top)-0.25}] $yt
    via1 $exit_x $track(g5_top)

    # R1 end to the src1 port
    set x [expr {$xr0 + [lindex $r1_list end]*$unit_pitch}]
    if {$r1_units % 2} {
        set y $head_bottom
        set yt $b1
    } else {
        set y $head_top
        set yt $t1
    }
    wire1 $x $y $yt
    via1 $x $yt
    rect metal2 $x [expr {$yt-0.3}] [expr {$width-0.6}] [expr {$yt+0.3}]
    via2 [expr {$width-1.0}] $yt
    set src1_y $yt

    # n-well and its ring, on the vdd column
    set ring_top [expr {$top + 3.0}]
    rect nwell 6.0 [expr {$ring_bottom-1.0}] [expr {$rring_right+1.0}] [expr {$ring_top+1.0}]
    ring mvnsubstratendiff mvnsubstratencontact 7.0 $ring_bottom $rring_right $ring_top {left right}
    rect metal1 3.85 [expr {$yr-0.3}] 7.0 [expr {$yr+0.3}]
    via1 4.1 $yr

    # --------------------------------------------------------------------------
    # Upper channel tracks and the vdd and vss columns
    # --------------------------------------------------------------------------
    rect metal2 3.2 [expr {$track(vdd_top)-0.3}] [expr {$exit_x+0.5}] [expr {$track(vdd_top)+0.3}]
    rect metal2 8.0 [expr {$track(g5_top)-0.3}] [expr {$exit_x+0.5}] [expr {$track(g5_top)+0.3}]
    rect metal2 3.2 [expr {$track(vdd_top)-0.3}] 5.0 [expr {$height-0.6}]
    via2 4.1 [expr {$height-1.0}]
    rect metal2 0.6 0.6 2.4 [expr {$ycs+0.4}]

    # --------------------------------------------------------------------------
    # XCC, bottom plate on the vdd strap
    # --------------------------------------------------------------------------
    set xcc [expr {$width - 3.0 - 15.93}]
    set ycc [expr {$height - 1.0 - 15.2}]
    place sky130_fd_pr__cap_mim_m3_1 xcc $xcc $ycc w 30 l 30

    # top plate down to the d5 track, from under the plate
    set xv [expr {max([lindex $m6 1] + 2.0, $xcc)}]
    while {![clear $xv]} { set xv [expr {$xv + 0.5}] }
    set xstack [expr {$xv - 2.0}]
    set ystack [expr {$ycc - 15.2 - 1.6}]
    rect metal4 [expr {$xstack-0.4}] $ystack [expr {$xstack+0.4}] [expr {$ycc-14.0}]
    via3 $xstack $ystack
    rect metal3 $xstack [expr {$ystack-0.4}] [expr {$xstack+1.4}] [expr {$ystack+0.4}]
    via2 [expr {$xstack+1.0}] $ystack
    rect metal2 [expr {$xstack+1.0}] [expr {$ystack-0.3}] $xv [expr {$ystack+0.3}]
    via1 $xv $ystack
    wire1 $xv [expr {$track(d5)-0.25}] $ystack
    via1 $xv $track(d5)

    # --------------------------------------------------------------------------
    # Supply straps and ports
    # --------------------------------------------------------------------------
    rect metal3 0 0 $width 2.0
    rect metal3 0 [expr {$height-2.0}] $width $height
    box 0um 0um [q $width]um 2um
    label vss c metal3
    port make
    box 0um [q [expr {$height-2.0}]]um [q $width]um [q $height]um
    label vdd c metal3
    port make
    set piece_port(vtp_piece,vss) [list 0 0 $width 2.0]
    set piece_port(vtp_piece,vdd) [list 0 [expr {$height-2.0}] $width $height]

    via2 [expr {$width-1.0}] $xs_port
    foreach {net y} [list src1 $src1_y xs $xs_port] {
        set y0 [expr {$y - 1.0}]
        set y1 [expr {$y + 1.0}]
        rect metal3 [expr {$width-2.0}] $y0 $width $y1
        box [q [expr {$width-2.0}]]um [q $y0]um [q $width]um [q $y1]um
        label $net c metal3
        port make
        set piece_port(vtp_piece,$net) [list [expr {$width-2.0}] $y0 $width $y1]
    }
    select clear
    snap $snap_before
}
