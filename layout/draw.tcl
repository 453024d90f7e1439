# ==============================================================================
# draw.tcl    Drawing primitives shared by the layout pieces
# ==============================================================================

namespace eval draw {
    namespace export q rect pad hwire vwire via device
    variable landing
    array set landing {
        viali {locali metal1}
        via1  {metal1 metal2}
        via2  {metal2 metal3}
        via3  {metal3 metal4}
    }
}

# Coordinate on the 5 nm grid, in um
proc draw::q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

# Rectangle w by h (square when h is left out) centred on (x, y)
proc draw::pad {layer x y w {h {}}} {
    if {$h eq {}} { set h $w }
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc draw::hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc draw::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Square cut with its two landings. A landing is a side or a {w h} pair, and
# the upper one is the lower one's size when left out.
proc draw::via {cut x y side lower {upper {}}} {
    variable landing
    if {$upper eq {}} { set upper $lower }
    lassign $landing($cut) below above
    pad $below $x $y {*}$lower
    pad $above $x $y {*}$upper
    pad $cut   $x $y $side
}

# Device from the kit's generator, its fixed box's lower left corner at (x, y)
proc draw::device {cell name x y args} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::$cell $name {*}$args
}
