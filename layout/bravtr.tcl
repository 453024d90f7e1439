# ==============================================================================
# bravtr.tcl    Bravtr core, three pieces placed and wired
# ==============================================================================

source layout/draw.tcl
source layout/vtp_piece.tcl
source layout/ptat_piece.tcl
source layout/out_piece.tcl

namespace eval top {
    namespace import ::draw::*
    variable place
}

# A port of a placed piece, in core coordinates: llx lly urx ury
proc top::where {piece net} {
    variable place
    lassign $::piece_port($piece,$net) x1 y1 x2 y2
    set dx $place($piece)
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

proc top::centre_y {piece net} {
    lassign [where $piece $net] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Metal3 from the right edge of one piece's port, across a gap, to the left
# edge of another's: out along the first port, up or down at x, then in.
proc top::join {from to net x} {
    lassign [where $from $net] fx1 fy1 fx2 fy2
    lassign [where $to $net] tx1 ty1 tx2 ty2
    set fy [expr {($fy1 + $fy2) / 2.0}]
    set ty [expr {($ty1 + $ty2) / 2.0}]
    rect metal3 $fx1 [expr {$fy - 0.5}] [expr {$x + 0.5}] [expr {$fy + 0.5}]
    rect metal3 [expr {$x - 0.5}] [expr {min($fy, $ty) - 0.5}] [expr {$x + 0.5}] [expr {max($fy, $ty) + 0.5}]
    rect metal3 [expr {$x - 0.5}] [expr {$ty - 0.5}] $tx2 [expr {$ty + 0.5}]
}

proc top::pin {net x1 y1 x2 y2 index class use} {
    rect metal3 $x1 $y1 $x2 $y2
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c metal3
    port make $index
    port class $class
    port use $use
}

# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------
set vtp_size  [draw_vtp_piece]
draw_ptat_piece
set out_size  [draw_out_piece]

load bravtr
snap internal

# vtp_piece, ptat_piece and out_piece from left to right, bottoms on y = 0
set gap_left   14.0
set gap_right  12.0
set top::place(vtp_piece)  0.0
set top::place(ptat_piece) [expr {[lindex $piece_port(vtp_piece,vss) 2] + $gap_left}]
set top::place(out_piece)  [expr {$top::place(ptat_piece) + [lindex $piece_port(ptat_piece,vss) 2] + $gap_right}]

foreach piece {vtp_piece ptat_piece out_piece} {
    box 0um 0um 0um 0um
    getcell $piece
    move to [q $top::place($piece)]um 0um
    select clear
}

set width [expr {$top::place(out_piece) + [lindex $piece_port(out_piece,vss) 2]}]
set height 0.0
foreach piece {vtp_piece ptat_piece out_piece} {
    set height [expr {max($height, [lindex $piece_port($piece,vdd) 3])}]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# vss straps meet across the gaps at the bottom. vdd straps rise to one bus
# above the tallest piece, only over the empty ground above each outline.
set vss_top 2.0
top::rect metal3 0 0 $width $vss_top

set bus_low  [expr {$height + 2.0}]
set bus_high [expr {$height + 5.0}]
top::rect metal3 0 $bus_low $width $bus_high
foreach piece {vtp_piece ptat_piece out_piece} {
    lassign [top::where $piece vdd] x1 y1 x2 y2
    foreach share {0.0 0.5 1.0} {
        set x [expr {$x1 + 3.0 + $share * ($x2 - $x1 - 6.0)}]
        top::rect metal3 [expr {$x - 3.0}] $y1 [expr {$x + 3.0}] $bus_high
    }
}

# ------------------------------------------------------------------------------
# Signals between pieces
# ------------------------------------------------------------------------------
# In the left gap src1 takes the leftmost track and xs the rightmost, so the
# two wires do not cross.
set gap_x [lindex $piece_port(vtp_piece,vss) 2]
top::join vtp_piece ptat_piece src1 [expr {$gap_x + 3.0}]
top::join vtp_piece ptat_piece xs   [expr {$gap_x + 10.0}]

# ------------------------------------------------------------------------------
# Summing and PTAT gate capacitors
# ------------------------------------------------------------------------------
# XCP (pg) and XCS1 to XCS3 (sum) stand in two rows above vtp_piece, between
# its middle and right vdd risers, with their bottom plates tied to the right
# riser. pg and sum leave ptat_piece on metal4, over the gap and the riser.
proc top::mim {name x y} {
    device sky130_fd_pr__cap_mim_m3_1 $name [expr {$x - 15.93}] [expr {$y - 15.2}] w 30 l 30
}

proc top::via3 {x y} { via via3 $x $y 0.4 0.8 }

set riser [expr {$gap_x - 6.0}]
set cap_east [expr {$riser - 21.0}]
set cap_west [expr {$cap_east - 33.0}]
set cap_low  146.0
set cap_high [expr {$cap_low + 32.5}]
top::mim xcs1 $cap_east $cap_low
top::mim xcp1 $cap_west $cap_low
top::mim xcs2 $cap_east $cap_high
top::mim xcs3 $cap_west $cap_high

# Bottom plates to the riser. Each plate's own metal4 contact strip lies on
# its east side, so top plates are joined only along the columns and above.
foreach y [list $cap_low $cap_high] {
    top::rect metal3 [expr {$cap_west + 15.9}] [expr {$y - 15.2}] [expr {$cap_east - 15.9}] [expr {$y + 15.2}]
    top::rect metal3 [expr {$cap_east + 15.0}] [expr {$y - 1.0}] [expr {$riser + 0.5}] [expr {$y + 1.0}]
}

# sum top plates: XCS1 to XCS2 up the east column, XCS3 over the top
top::rect metal4 [expr {$cap_east - 1.0}] [expr {$cap_low + 14.0}] [expr {$cap_east + 1.0}] [expr {$cap_high - 14.0}]
set bus [expr {$cap_high + 16.25}]
foreach x [list $cap_west $cap_east] {
    top::rect metal4 [expr {$x - 1.0}] [expr {$cap_high + 14.7}] [expr {$x + 1.0}] [expr {$bus + 0.5}]
}
top::rect metal4 [expr {$cap_west - 1.0}] [expr {$bus - 0.5}] [expr {$cap_east + 1.0}] [expr {$bus + 0.5}]

# XCP2 and XCP3 beside them, between the left and middle vdd risers. pg leaves
# XCP1 by its west edge and enters them from below.
set riser_mid [expr {$riser - 105.0}]
set pg_east [expr {$riser_mid - 21.0}]
set pg_west [expr {$pg_east - 33.0}]
top::mim xcp2 $pg_east $cap_low
top::mim xcp3 $pg_west $cap_low
top::rect metal3 [expr {$pg_west + 15.9}] [expr {$cap_low - 15.2}] [expr {$pg_east - 15.9}] [expr {$cap_low + 15.2}]
top::rect metal3 [expr {$pg_east + 15.0}] [expr {$cap_low - 1.0}] [expr {$riser_mid + 0.5}] [expr {$cap_low + 1.0}]
set pg_x [expr {$riser_mid + 12.0}]
set pg_y [expr {$cap_low - 18.0}]
top::rect metal4 $pg_x [expr {$cap_low - 0.5}] [expr {$cap_west - 15.3}] [expr {$cap_low + 0.5}]
top::rect metal4 [expr {$pg_x - 0.5}] $pg_y [expr {$pg_x + 0.5}] [expr {$cap_low + 0.5}]
top::rect metal4 [expr {$pg_west - 0.5}] [expr {$pg_y - 0.5}] [expr {$pg_x + 0.5}] [expr {$pg_y + 0.5}]
foreach x [list $pg_west $pg_east] {
    top::rect metal4 [expr {$x - 0.5}] $pg_y [expr {$x + 0.5}] [expr {$cap_low - 14.0}]
}

# sum and pg from the ptat_piece ports, up into the south edges
foreach {net x} [list sum $cap_east pg $cap_west] {
    lassign [top::where ptat_piece $net] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set xp [expr {($x1 + $x2) / 2.0}]
    top::via3 $xp $y
    top::rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$xp + 0.4}] [expr {$y + 0.5}]
    top::rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$cap_low - 14.0}]
}

set gap_x [expr {$top::place(ptat_piece) + [lindex $piece_port(ptat_piece,vss) 2]}]
top::join ptat_piece out_piece tap31 [expr {$gap_x + 6.0}]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
top::pin vdd 0 $bus_low 4.0 $bus_high 1 inout power
top::pin vss 0 0 4.0 $vss_top 2 inout ground
set index 3
foreach {net class} {trim4 input trim3 input trim2 input trim1 input trim0 input vref output} {
    lassign [top::where out_piece $net] x1 y1 x2 y2
    top::pin $net $x1 $y1 [expr {$x2 + 4.0}] $y2 $index $class signal
    incr index
}

# PTAT mirror gate and cascode gate, for the brown-out comparator's tail. Each
# is labelled on its own metal1 track in ptat_piece, where the track meets its
# riser, on a shape of the top cell that adds nothing to the track.
foreach net {ptat_gate ptat_cas} {
    set x [expr {$top::place(ptat_piece) + $ptat::riser_at($net)}]
    set y $ptat::chan(c1,$net)
    top::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    box [q [expr {$x - 0.16}]]um [q [expr {$y - 0.16}]]um [q [expr {$x + 0.16}]]um [q [expr {$y + 0.16}]]um
    label $net c metal1
    port make $index
    port class output
    port use signal
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The GDS is written before any full DRC style is loaded, because that style
# changes the output style and drops the res_xhigh_po implant layer.
select top cell
puts "bravtr: [q $width] um by [q $bus_high] um"
file mkdir build/gds
gds write build/gds/bravtr.gds

# Only the labelled pads are written as pins, and the rest of each net goes
# under OBS. Without -pinonly Magic makes a net's whole tree its PIN, wells too.
file mkdir build/lef
lef write build/lef/bravtr.lef -pinonly
quit -noprompt
