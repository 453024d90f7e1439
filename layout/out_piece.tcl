# ==============================================================================
# out_piece.tcl    R3 ladder, tap tree, trim buffers, output filter
# ==============================================================================

# ------------------------------------------------------------------------------
# Ladder sizes
# ------------------------------------------------------------------------------
# VREF centring may move these two, every loop below reads them.
namespace eval out_piece {
    variable unit_length   17.53
    variable base_length   123.21
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# The helpers live in their own namespace because the top script sources the
# other pieces into the same interpreter.
namespace eval out_piece {
    namespace import ::draw::*
}

# via sizes of this piece
proc out_piece::mcon {x y} { via viali $x $y 0.17 0.30 }
proc out_piece::via1 {x y} { via via1  $x $y 0.26 0.32 }
proc out_piece::via2 {x y} { via via2  $x $y 0.28 0.40 0.50 }
proc out_piece::via3 {x y} { via via3  $x $y 0.32 0.50 }

# Substrate tap ring on li, outer edge at the given box
proc out_piece::ring {x0 y0 x1 y1} {
    set w 0.29
    rect psubdiff $x0 $y0 $x1 [expr {$y0 + $w}]
    rect psubdiff $x0 [expr {$y1 - $w}] $x1 $y1
    rect psubdiff $x0 $y0 [expr {$x0 + $w}] $y1
    rect psubdiff [expr {$x1 - $w}] $y0 $x1 $y1
    set a 0.06
    set b 0.23
    set c 0.40
    rect psubdiffcont [expr {$x0 + $c}] [expr {$y0 + $a}] [expr {$x1 - $c}] [expr {$y0 + $b}]
    rect psubdiffcont [expr {$x0 + $c}] [expr {$y1 - $b}] [expr {$x1 - $c}] [expr {$y1 - $a}]
    rect psubdiffcont [expr {$x0 + $a}] [expr {$y0 + $c}] [expr {$x0 + $b}] [expr {$y1 - $c}]
    rect psubdiffcont [expr {$x1 - $b}] [expr {$y0 + $c}] [expr {$x1 - $a}] [expr {$y1 - $c}]
    rect locali [expr {$x0 + $a}] [expr {$y0 + $a}] [expr {$x1 - $a}] [expr {$y0 + $b}]
    rect locali [expr {$x0 + $a}] [expr {$y1 - $b}] [expr {$x1 - $a}] [expr {$y1 - $a}]
    rect locali [expr {$x0 + $a}] [expr {$y0 + $a}] [expr {$x0 + $b}] [expr {$y1 - $a}]
    rect locali [expr {$x1 - $b}] [expr {$y0 + $a}] [expr {$x1 - $a}] [expr {$y1 - $a}]
}

# Tap from li at height y down to the vss strap
proc out_piece::vss_tie {x y} {
    mcon $x $y
    vwire metal1 $x 1.2 $y 0.40
    via1 $x 1.5
    via2 $x 1.5
}

proc out_piece::port_square {net x0 y0} {
    rect metal3 $x0 $y0 [expr {$x0 + 2.0}] [expr {$y0 + 2.0}]
    label $net center metal3
    port make
    set ::piece_port(out_piece,$net) [list [q $x0] [q $y0] [q [expr {$x0 + 2.0}]] [q [expr {$y0 + 2.0}]]]
}

proc out_piece::strap {net x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    label $net center metal3
    port make
    set ::piece_port(out_piece,$net) [list [q $x0] [q $y0] [q $x1] [q $y1]]
}

# ------------------------------------------------------------------------------
# Piece
# ------------------------------------------------------------------------------
proc out_piece::draw {} {
    variable unit_length
    variable base_length

    load out_piece

    # ----- ladder grid
    set pitch   6.21
    set rwidth  5.73
    set xl      14.0
    set yl      7.0
    set unit_h  [expr {$unit_length + 4.16}]
    set base_h  [expr {$base_length + 4.16}]
    set lr_x0   [expr {$xl - 1.6}]
    set lr_x1   [expr {$xl + 49 * $pitch + $rwidth + 1.6}]
    set lr_y0   [expr {$yl - 1.6}]
    set lr_y1   [expr {$yl + $base_h + 1.6}]
    set pad_lo  [expr {$yl + 1.08}]
    set unit_hi [expr {$yl + $unit_h - 1.08}]
    set base_hi [expr {$yl + $base_h - 1.08}]

    # ----- tree rows
    set row0    [expr {$yl + $unit_h + 3.8}]
    set rowstep 6.6

    # ----- buffers
    set slot0   [expr {$xl + 8.0 + 1.315}]
    set slotw   3.4
    set track0  [expr {$row0 + 4 * $rowstep + 12.2}]
    set nrow    [expr {$track0 + 2.6}]
    set mid     [expr {$nrow + 3.0}]
    set prow    [expr {$nrow + 6.0}]

    # ----- band above the ladder
    set vtap_y  [expr {$lr_y1 + 1.5}]
    set trim_y0 [expr {$vtap_y + 2.2}]
    set trim_dy 2.6
    set quiet_y [expr {$trim_y0 + 5 * $trim_dy}]

    # ----- second quiet stage, eight rows above the band
    set rs_x0   8.5
    set rs_y0   [expr {$quiet_y + 1.2}]
    set mid_y   [expr {$rs_y0 + 8 * 1.48 + 1.0}]

    # ----- outline
    set width   436.0
    set height  [expr {$mid_y + 4.5}]

    # ----- filter capacitor grid
    set cf_x0   349.0
    set cf_y0   21.2
    set cap_dx  33.0
    set cap_dy  32.5

    # ----- quiet capacitors, one row inside the ladder ring
    set cq_x0   78.0
    set cq_y    [expr {$lr_y1 - 21.3}]
    set cq_bus  [expr {$cq_y + 16.25}]

    # ----- vtap passes below and right of the quiet capacitors
    set vtap_turn [expr {$cq_y - 31.0}]
    set vtap_rx   [expr {$cq_x0 + 3 * $cap_dx + 26.0}]

    # ==========================================================================
    # Supply straps
    # ==========================================================================
    strap vss 0 0 $width 3.0
    strap vdd 0 [expr {$height - 3.0}] $width $height

    # ==========================================================================
    # R3 ladder
    # ==========================================================================
    # Columns from the left: dummy, RU31 .. RU1, dummy, RB1 .. RB16, dummy.
    for {set k 1} {$k <= 31} {incr k} {
        set col [expr {32 - $k}]
        device sky130_fd_pr__res_xhigh_po_5p73 XRU$k [expr {$xl + $col * $pitch}] $yl \
            l $unit_length guard 0
    }
    for {set i 1} {$i <= 16} {incr i} {
        set col [expr {32 + $i}]
        device sky130_fd_pr__res_xhigh_po_5p73 XRB$i [expr {$xl + $col * $pitch}] $yl \
            l $base_length guard 0
    }
    device sky130_fd_pr__res_xhigh_po_5p73 XRD0 $xl $yl l $unit_length guard 0
    device sky130_fd_pr__res_xhigh_po_5p73 XRD1 [expr {$xl + 32 * $pitch}] $yl \
        l $unit_length guard 0
    device sky130_fd_pr__res_xhigh_po_5p73 XRD2 [expr {$xl + 49 * $pitch}] $yl \
        l $base_length guard 0

    # ----- ring round the array
    ring $lr_x0 $lr_y0 $lr_x1 $lr_y1
    set ring_lo [expr {$lr_y0 + 0.145}]
    set ring_hi [expr {$lr_y1 - 0.145}]
    set ring_lx [expr {$lr_x0 + 0.145}]

    # ----- unit junctions, tap k on the boundary left of column 32 - k
    for {set k 1} {$k <= 30} {incr k} {
        set edge [expr {$xl + (32 - $k) * $pitch}]
        set y [expr {$k % 2 ? $unit_hi : $pad_lo}]
        rect metal1 [expr {$edge - 0.5}] [expr {$y - 1.0}] [expr {$edge + 0.02}] [expr {$y + 1.0}]
        set tap_x($k) [expr {$edge - 0.24}]
        set tap_y($k) $y
        via1 $tap_x($k) $y
    }
    set tap_x(0)  [expr {$xl + 31 * $pitch + 5.41}]
    set tap_y(0)  $pad_lo
    via1 $tap_x(0) $pad_lo
    set tap_x(31) [expr {$xl + $pitch + 0.3}]
    set tap_y(31) $unit_hi
    via1 $tap_x(31) $unit_hi

    # ----- tap0 to the top of Rbase, over the dummy
    set rb1_x [expr {$xl + 33 * $pitch + 0.5}]
    hwire metal2 $tap_x(0) $rb1_x $pad_lo 0.32
    via1 $rb1_x $pad_lo

    # ----- Rbase junctions, base i at the top when i is odd
    for {set i 1} {$i <= 15} {incr i} {
        set edge [expr {$xl + (33 + $i) * $pitch}]
        set y [expr {$i % 2 ? $base_hi : $pad_lo}]
        rect metal1 [expr {$edge - 0.5}] [expr {$y - 1.0}] [expr {$edge + 0.02}] [expr {$y + 1.0}]
    }

    # ----- dummies shorted to vss, Rbase foot to vss
    foreach col {0 32 49} top [list $unit_hi $unit_hi $base_hi] {
        set x [expr {$xl + $col * $pitch + 2.865}]
        vwire metal1 $x $pad_lo $top 0.5
        vwire metal1 $x $ring_lo $pad_lo 0.5
        vss_tie $x $ring_lo
    }
    set x [expr {$xl + 48 * $pitch + 2.865}]
    vwire metal1 $x $ring_lo $pad_lo 0.5
    vss_tie $x $ring_lo
    foreach x {60.0 110.0 160.0 250.0 300.0} {
        vss_tie $x $ring_lo
    }

    # ----- tap31 to its port on the left edge
    hwire metal2 1.0 $tap_x(31) $tap_y(31) 0.32
    via2 1.0 $tap_y(31)
    port_square tap31 0 [expr {$tap_y(31) - 1.0}]

    # ==========================================================================
    # Tap tree
    # ==========================================================================
    # Level L selects on trim(L-1); its bar and buf buses run left to the feed
    # lines, which come down from the buffers past the left end of the tree.
    # The switches are W 0.42 um, L 0.5 um: source 0.395 um left of the centre,
    # drain 0.395 um right, gate contact 0.485 um above, ring 1.175 um below.
    # The drain steps out 0.5 um on metal1, clear of the gate riser.
    for {set i 0} {$i < 32} {incr i} {
        set in_x($i) $tap_x($i)
        set in_y($i) $tap_y($i)
    }
    set count 32
    for {set level 1} {$level <= 5} {incr level} {
        set cy      [expr {$row0 + ($level - 1) * $rowstep}]
        set bar_y   [expr {$cy + 2.8}]
        set buf_y   [expr {$cy + 3.5}]
        set merge_y [expr {$cy + 4.2}]
        set right   0.0
        for {set i 0} {$i < $count} {incr i} {
            set cx [expr {$in_x($i) + 0.395}]
            device sky130_fd_pr__nfet_g5v0d10v5 XS${level}_$i \
                [expr {$cx - 1.065}] [expr {$cy - 1.175}] w 0.42 l 0.5 nf 1 guard 1

            # source from below
            via1 $in_x($i) $cy
            vwire metal2 $in_x($i) $in_y($i) $cy 0.32

            # gate to its bus
            set gate_y [expr {$i % 2 ? $buf_y : $bar_y}]
            via1 $cx [expr {$cy + 0.485}]
            vwire metal2 $cx [expr {$cy + 0.485}] $gate_y 0.32
            via1 $cx $gate_y

            # drain to the merge
            set drain_x($i) [expr {$cx + 0.895}]
            hwire metal1 [expr {$cx + 0.395}] $drain_x($i) $cy 0.32
            via1 $drain_x($i) $cy
            vwire metal2 $drain_x($i) $cy $merge_y 0.32
            via1 $drain_x($i) $merge_y
            if {$cx + 1.5 > $right} { set right [expr {$cx + 1.5}] }
        }

        # pairs merge into the next level
        set next [expr {$count / 2}]
        for {set m 0} {$m < $next} {incr m} {
            set xa $drain_x([expr {2 * $m}])
            set xb $drain_x([expr {2 * $m + 1}])
            hwire metal1 $xa $xb $merge_y 0.32
            set out_x($m) [q [expr {($xa + $xb) / 2.0}]]
            via1 $out_x($m) $merge_y
        }
        for {set m 0} {$m < $next} {incr m} {
            set in_x($m) $out_x($m)
            set in_y($m) $merge_y
        }

        # gate buses
        set bit [expr {$level - 1}]
        set feed_bar [expr {$xl + 0.3 + 0.5 * (2 * $bit)}]
        set feed_buf [expr {$xl + 0.3 + 0.5 * (2 * $bit + 1)}]
        hwire metal1 [expr {$feed_bar - 0.16}] $right $bar_y 0.32
        hwire metal1 [expr {$feed_buf - 0.16}] $right $buf_y 0.32
        via1 $feed_bar $bar_y
        via1 $feed_buf $buf_y
        set bus_y(trim${bit}_bar) $bar_y
        set bus_y(trim${bit}_buf) $buf_y
        set feed(trim${bit}_bar) $feed_bar
        set feed(trim${bit}_buf) $feed_buf

        # ring straps to the ladder ring
        hwire locali $ring_lx $right [expr {$cy - 1.175}] 0.17
        set count $next
    }
    # vtap rises to below the quiet capacitors, turns right under them and
    # climbs past their right end to the band, so no quiet wire crosses it.
    set vtap_x $in_x(0)
    vwire metal2 $vtap_x $in_y(0) $vtap_turn 0.32
    via1 $vtap_x $vtap_turn
    hwire metal1 [expr {$vtap_x - 0.16}] [expr {$vtap_rx + 0.16}] $vtap_turn 0.32
    via1 $vtap_rx $vtap_turn
    vwire metal2 $vtap_rx $vtap_turn $vtap_y 0.32
    via1 $vtap_rx $vtap_y

    # ==========================================================================
    # Trim buffers
    # ==========================================================================
    # Bit K uses slots 2K (inverter I) and 2K+1 (buffer B). The slots sit apart
    # to keep the HV n-tip implant of neighbouring NMOS 0.7 um clear, and one
    # n-well on quiet covers the PMOS row.
    for {set bit 0} {$bit <= 4} {incr bit} {
        foreach stage {I B} slot [list [expr {2 * $bit}] [expr {2 * $bit + 1}]] {
            set cx [expr {$slot0 + $slot * $slotw}]
            set stage_x($stage) $cx
            device sky130_fd_pr__pfet_g5v0d10v5 X${stage}${bit}p \
                [expr {$cx - 1.315}] [expr {$prow - 1.51}] w 1 l 1 nf 1 guard 1
            device sky130_fd_pr__nfet_g5v0d10v5 X${stage}${bit}n \
                [expr {$cx - 1.315}] [expr {$nrow - 1.465}] w 1 l 1 nf 1 guard 1

            # sources to their rings
            hwire locali [expr {$cx - 1.315}] [expr {$cx - 0.6}] $prow 0.17
            hwire locali [expr {$cx - 1.315}] [expr {$cx - 0.6}] $nrow 0.17

            # common gate
            vwire metal1 $cx [expr {$nrow + 0.7}] [expr {$prow - 0.75}] 0.4

            # common drain, carried down to the output tracks
            via1 [expr {$cx + 0.645}] $prow
            via1 [expr {$cx + 0.645}] $nrow
        }
        set out(trim${bit}_bar) [expr {$stage_x(I) + 0.645}]
        set out(trim${bit}_buf) [expr {$stage_x(B) + 0.645}]

        # trimK_bar drives the B gate
        via1 $out(trim${bit}_bar) $mid
        hwire metal1 [expr {$out(trim${bit}_bar) - 0.16}] [expr {$stage_x(B) + 0.2}] $mid 0.32

        # trimK from the band
        set band_y [expr {$trim_y0 + $bit * $trim_dy}]
        via1 $stage_x(I) [expr {$mid + 0.8}]
        vwire metal2 $stage_x(I) [expr {$mid + 0.8}] $band_y 0.32
        via1 $stage_x(I) $band_y
        set drop(trim$bit) $stage_x(I)
    }
    set last [expr {$slot0 + 9 * $slotw}]
    rect nwell [expr {$slot0 - 1.79}] [expr {$prow - 1.985}] [expr {$last + 1.79}] [expr {$prow + 1.985}]

    # ----- outputs to the feed lines
    set t 0
    foreach bit {0 1 2 3 4} {
        foreach pol {bar buf} {
            set net trim${bit}_$pol
            set y [expr {$track0 - 0.6 * $t}]
            vwire metal2 $out($net) $y $prow 0.32
            via1 $out($net) $y
            hwire metal1 [expr {$feed($net) - 0.16}] [expr {$out($net) + 0.16}] $y 0.32
            via1 $feed($net) $y
            vwire metal2 $feed($net) $bus_y($net) $y 0.2
            incr t
        }
    }

    # ----- rings joined along the rows, NMOS rings to the ladder ring
    hwire locali $slot0 $last [expr {$prow + 1.51}] 0.17
    hwire locali $slot0 $last [expr {$nrow - 1.465}] 0.17
    hwire locali $ring_lx [expr {$slot0 - 1.315}] $nrow 0.17

    # ==========================================================================
    # Quiet gate level
    # ==========================================================================
    # RQ1 to RQ4 stand in a row at the left edge. RQ1 takes vdd and RQ4 gives
    # quiet_mid, both at the top end. RQ5 to RQ12 lie in eight rows above the
    # trim band, RQ5 at the top, so quiet_mid enters and quiet leaves at their
    # left end. CQ3 and CQ4 on quiet stand next to the buffers, CQ1 and CQ2 on
    # quiet_mid to their right; quiet_mid runs above the rows and comes down
    # past their right end. Neither crosses vtap, a tap or the filter.
    set rq_x0 0.9
    set rq_y0 6.5
    for {set n 0} {$n < 4} {incr n} {
        device sky130_fd_pr__res_xhigh_po_0p35 XRQ[expr {$n + 1}] \
            [expr {$rq_x0 + $n * 1.48}] $rq_y0 l 150 guard 1
        set rq_cx($n) [expr {$rq_x0 + $n * 1.48 + 0.74}]
    }
    set rq_cy  [expr {$rq_y0 + 77.645}]
    set rq_top [expr {$rq_cy + 75.9975}]
    set rq_bot [expr {$rq_cy - 75.9975}]
    foreach {a b y} [list 0 1 $rq_bot 1 2 $rq_top 2 3 $rq_bot] {
        rect metal1 [expr {$rq_cx($a) - 0.125}] [expr {$y - 1.05}] \
            [expr {$rq_cx($b) + 0.125}] [expr {$y + 1.05}]
    }
    vss_tie $rq_cx(0) $rq_y0
    vss_tie $rq_cx(3) $rq_y0

    # vdd from the strap
    vwire metal1 $rq_cx(0) $rq_top [expr {$height - 1.5}] 0.4
    via1 $rq_cx(0) [expr {$height - 1.5}]
    via2 $rq_cx(0) [expr {$height - 1.5}]

    # ----- RQ5 to RQ12, row r holds RQ(12 - r)
    # The generator leaves the new cell selected, and clockwise turns it about
    # its lower left corner, so each row's fixed box starts at (rs_x0, y).
    for {set r 0} {$r < 8} {incr r} {
        device sky130_fd_pr__res_xhigh_po_0p35 XRQ[expr {12 - $r}] \
            $rs_x0 [expr {$rs_y0 + $r * 1.48}] l 150 guard 1
        clockwise 90
        set rs_cy($r) [expr {$rs_y0 + $r * 1.48 + 0.74}]
    }
    set rs_l [expr {$rs_x0 + 1.6475}]
    set rs_r [expr {$rs_x0 + 153.6425}]
    for {set r 0} {$r < 7} {incr r} {
        set x [expr {$r % 2 ? $rs_l : $rs_r}]
        rect metal1 [expr {$x - 1.05}] [expr {$rs_cy($r) - 0.125}] \
            [expr {$x + 1.05}] [expr {$rs_cy([expr {$r + 1}]) + 0.125}]
    }
    # their ring to the ring of RQ1 to RQ4, which is tied to vss
    hwire locali [expr {$rq_x0 + 4 * 1.48}] $rs_x0 [expr {$rs_y0 + 1.48}] 0.17

    # ----- quiet from RQ12 to the PMOS rings and down to CQ3 and CQ4
    set quiet_x [expr {$last + 1.315 + 2.5}]
    via1 $rs_l $rs_cy(0)
    vwire metal2 $rs_l $quiet_y $rs_cy(0) 0.32
    hwire metal2 [expr {$rs_l - 0.16}] [expr {$quiet_x + 0.16}] $quiet_y 0.32
    vwire metal2 $quiet_x $prow $quiet_y 0.32
    hwire locali [expr {$last + 1.3}] $quiet_x $prow 0.17
    mcon $quiet_x $prow
    via1 $quiet_x $prow

    # ----- quiet_mid from RQ4 to RQ5 and over the rows to CQ1 and CQ2
    set mid_x [expr {$cq_x0 + 3 * $cap_dx}]
    via1 $rq_cx(3) $rq_top
    vwire metal2 $rq_cx(3) $rq_top $mid_y 0.32
    via1 $rs_l $rs_cy(7)
    vwire metal2 $rs_l $rs_cy(7) $mid_y 0.32
    hwire metal2 [expr {$rq_cx(3) - 0.16}] [expr {$mid_x + 0.16}] $mid_y 0.32
    set mid_via [expr {$cq_bus + 1.8}]
    vwire metal2 $mid_x $mid_via $mid_y 0.32

    # ----- CQ3, CQ4, CQ1, CQ2 from the left, bottom plates joined on metal3
    foreach name {XCQ3 XCQ4 XCQ1 XCQ2} n {0 1 2 3} {
        set cx [expr {$cq_x0 + $n * $cap_dx}]
        device sky130_fd_pr__cap_mim_m3_1 $name [expr {$cx - 15.93}] [expr {$cq_y - 15.2}] w 30 l 30
        rect metal4 [expr {$cx - 3.0}] [expr {$cq_y + 14.7}] [expr {$cx + 3.0}] $cq_bus
        if {$n < 3} {
            rect metal3 [expr {$cx + 15.9}] [expr {$cq_y - 15.2}] [expr {$cx + $cap_dx - 15.9}] [expr {$cq_y + 15.2}]
        }
    }

    # quiet bus, from the quiet riser; the via stack stands 4 um from CQ3
    hwire metal4 [expr {$quiet_x - 0.25}] [expr {$cq_x0 + $cap_dx + 3.0}] $cq_bus 1.0
    via2 $quiet_x $cq_bus
    via3 $quiet_x $cq_bus

    # quiet_mid bus, its via stack 2.8 um above the capm of CQ2
    hwire metal4 [expr {$cq_x0 + 2 * $cap_dx - 3.0}] [expr {$mid_x + 3.0}] $cq_bus 1.0
    vwire metal4 $mid_x $cq_bus $mid_via 1.0
    via3 $mid_x $mid_via
    via2 $mid_x $mid_via

    # bottom plates to the ladder ring, in the gaps of each pair
    foreach n {0 2} {
        set gap [expr {$cq_x0 + ($n + 0.5) * $cap_dx}]
        via2 $gap [expr {$cq_y + 13.0}]
        via1 $gap [expr {$cq_y + 13.0}]
        vwire metal1 $gap [expr {$cq_y + 13.0}] $ring_hi 0.4
        mcon $gap $ring_hi
    }

    # ==========================================================================
    # Trim inputs
    # ==========================================================================
    for {set bit 0} {$bit <= 4} {incr bit} {
        set y [expr {$trim_y0 + $bit * $trim_dy}]
        hwire metal1 [expr {$drop(trim$bit) - 0.16}] [expr {$width - 1.0}] $y 0.32
        via1 [expr {$width - 1.0}] $y
        via2 [expr {$width - 1.0}] $y
        port_square trim$bit [expr {$width - 2.0}] [expr {$y - 1.0}]
    }

    # ==========================================================================
    # Output filter
    # ==========================================================================
    # Cf fills a 3 by 4 grid and the top right slot holds Rf. The bottom plates
    # are joined on metal3 down to the vss strap. The top plates meet metal4
    # buses in the gaps between rows, above the metal4 stub that each unit has
    # on its bottom plate, so the buses never cross a stub.
    set index 1
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            if {$r == 3 && $c == 2} { continue }
            set cx [expr {$cf_x0 + $c * $cap_dx}]
            set cy [expr {$cf_y0 + $r * $cap_dy}]
            device sky130_fd_pr__cap_mim_m3_1 XCF$index [expr {$cx - 15.93}] [expr {$cy - 15.2}] w 30 l 30
            rect metal4 [expr {$cx - 3.0}] [expr {$cy + 14.7}] [expr {$cx + 3.0}] [expr {$cy + 16.25}]
            incr index
        }
    }

    # bottom plate fill
    set left   [expr {$cf_x0 - 15.93}]
    set right3 [expr {$cf_x0 + 2 * $cap_dx + 15.93}]
    set right2 [expr {$cf_x0 + $cap_dx + 15.93}]
    set top2   [expr {$cf_y0 + 2 * $cap_dy + 15.2}]
    set top3   [expr {$cf_y0 + 3 * $cap_dy + 15.2}]
    rect metal3 $left 0 $right3 [expr {$cf_y0 - 15.2}]
    for {set c 0} {$c < 2} {incr c} {
        set x0 [expr {$cf_x0 + $c * $cap_dx + 15.9}]
        set x1 [expr {$cf_x0 + ($c + 1) * $cap_dx - 15.9}]
        rect metal3 $x0 0 $x1 [expr {$c == 0 ? $top3 : $top2}]
    }
    for {set r 0} {$r < 3} {incr r} {
        set y0 [expr {$cf_y0 + $r * $cap_dy + 15.17}]
        set y1 [expr {$cf_y0 + ($r + 1) * $cap_dy - 15.17}]
        rect metal3 $left $y0 [expr {$r == 2 ? $right2 : $right3}] $y1
    }

    # top plate buses and spine
    set spine [expr {$cf_x0 - 17.1}]
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$cf_y0 + $r * $cap_dy + 16.25}]
        set x1 [expr {$r == 3 ? $width - 0.5 : $cf_x0 + 2 * $cap_dx + 3.0}]
        hwire metal4 [expr {$spine - 0.5}] $x1 $y 1.0
    }
    set top_bus [expr {$cf_y0 + 3 * $cap_dy + 16.25}]
    vwire metal4 $spine [expr {$cf_y0 + 15.75}] [expr {$top_bus + 0.5}] 1.0

    # vref port
    via3 [expr {$width - 1.0}] $top_bus
    port_square vref [expr {$width - 2.0}] [expr {$top_bus - 1.0}]

    # ring
    set cr_x0 [expr {$cf_x0 - 19.5}]
    set cr_x1 [expr {$cf_x0 + 2 * $cap_dx + 17.5}]
    set cr_y0 4.5
    set cr_y1 [expr {$top_bus + 2.0}]
    ring $cr_x0 $cr_y0 $cr_x1 $cr_y1
    foreach x {340.0 380.0 420.0} {
        vss_tie $x [expr {$cr_y0 + 0.145}]
    }

    # ----- Rf in the free slot
    set rf_cy [expr {$cf_y0 + 3 * $cap_dy}]
    set rf_x0 [expr {$cf_x0 + 2 * $cap_dx - 3.64}]
    for {set n 0} {$n < 4} {incr n} {
        device sky130_fd_pr__res_xhigh_po_0p69 XRF[expr {$n + 1}] \
            [expr {$rf_x0 + $n * 1.82}] [expr {$rf_cy - 10.545}] l 15.8 guard 1
        set rf_cx($n) [expr {$rf_x0 + $n * 1.82 + 0.91}]
    }
    set rf_top [expr {$rf_cy + 8.8975}]
    set rf_bot [expr {$rf_cy - 8.8975}]
    foreach {a b y} [list 0 1 $rf_bot 1 2 $rf_top 2 3 $rf_bot] {
        rect metal1 [expr {$rf_cx($a) - 0.295}] [expr {$y - 1.05}] \
            [expr {$rf_cx($b) + 0.295}] [expr {$y + 1.05}]
    }
    hwire locali [expr {$rf_cx(3) + 0.91}] [expr {$cr_x1 - 0.145}] $rf_cy 0.17

    # vtap in at RF1, vref out of RF4
    hwire metal1 [expr {$vtap_rx - 0.16}] [expr {$rf_cx(0) + 0.16}] $vtap_y 0.32
    via1 $rf_cx(0) $vtap_y
    vwire metal2 $rf_cx(0) $rf_top $vtap_y 0.32
    via1 $rf_cx(0) $rf_top
    via1 $rf_cx(3) $rf_top
    vwire metal2 $rf_cx(3) $rf_top $top_bus 0.32
    via2 $rf_cx(3) $top_bus
    via3 $rf_cx(3) $top_bus

    select top cell
    return [list [q $width] [q $height]]
}

proc draw_out_piece {} {
    return [out_piece::draw]
}
