# Drawing helpers shared by the pad cells

# Offsets of the diode generators' rings from the diode's centre, for a square diode of side w:
# the n-well tap of a pd2nw diode at w/2 + 0.425 and its substrate ring at w/2 + 1.115, the
# substrate ring of a pw2nd diode at w/2 + 0.425.
proc well_ring {w} {return [expr {$w / 2.0 + 0.425}]}
proc outer_ring {w} {return [expr {$w / 2.0 + 1.115}]}

# li-to-metal1 contacts along the four sides of a ring, and a closed metal1 loop over them
proc ring_loop {x y half_x half_y {width 0.23}} {
    set margin 0.4
    set half_w [expr {$width / 2.0}]
    foreach side {-1 1} {
        set xs [expr {$x + $side * $half_x}]
        rect mcon [expr {$xs - 0.085}] [expr {$y - $half_y + $margin}] [expr {$xs + 0.085}] [expr {$y + $half_y - $margin}]
        rect m1 [expr {$xs - $half_w}] [expr {$y - $half_y - $half_w}] [expr {$xs + $half_w}] [expr {$y + $half_y + $half_w}]
        set ys [expr {$y + $side * $half_y}]
        rect mcon [expr {$x - $half_x + $margin}] [expr {$ys - 0.085}] [expr {$x + $half_x - $margin}] [expr {$ys + 0.085}]
        rect m1 [expr {$x - $half_x - $half_w}] [expr {$ys - $half_w}] [expr {$x + $half_x + $half_w}] [expr {$ys + $half_w}]
    }
}

# A row of via1 cuts along a vertical metal1 ring side, with metal2 over them
proc ring_via_v {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect m2 [expr {$x - 0.16}] [expr {$y0 - 0.06}] [expr {$x + 0.16}] [expr {$y1 + 0.06}]
}

proc ring_via_h {y x0 x1} {
    rect m1 [expr {$x0 - 0.03}] [expr {$y - 0.13}] [expr {$x1 + 0.03}] [expr {$y + 0.13}]
    rect via1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    rect m2 [expr {$x0 - 0.06}] [expr {$y - 0.16}] [expr {$x1 + 0.06}] [expr {$y + 0.16}]
}

# Bond pad: 60 x 60 um of metal5 with its passivation opening 3 um inside, over a metal1 shield
# 1 um wider on every side. The shield is left to the caller to tie to VSS.
proc bond_pad {x0 y0} {
    rect m5 $x0 $y0 [expr {$x0 + 60.0}] [expr {$y0 + 60.0}]
    rect glass [expr {$x0 + 3.0}] [expr {$y0 + 3.0}] [expr {$x0 + 57.0}] [expr {$y0 + 57.0}]
    rect m1 [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x0 + 61.0}] [expr {$y0 + 61.0}]
}

# Rings of a square pad diode of side w at (x, y): a pd2nw diode ("up") has its n-well tap and a
# substrate ring, a pw2nd diode ("down") its substrate ring only
proc diode_rings {kind x y w} {
    set well [well_ring $w]
    ring_loop $x $y $well $well
    if {$kind eq "up"} {
        set outer [outer_ring $w]
        ring_loop $x $y $outer $outer
    }
}

# via stack of half side HALF over a diode at (x, y), with metal5 from it up to the pad at pad_y
proc pad_drop {x y half pad_y} {
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 1 5
    rect m5 [expr {$x - $half - 0.2}] $y [expr {$x + $half + 0.2}] $pad_y
}

# metal1 from the north side of a diode's outermost ring (RING off its centre) up to the shield
proc shield_tie {x y ring pad_y} {
    rect m1 [expr {$x - 3.0}] [expr {$y + $ring - 0.115}] [expr {$x + 3.0}] [expr {$pad_y - 0.5}]
}

# PAD over the whole bond pad, and VSS on the shield's west edge
proc pad_pin {pad_x pad_y} {
    pin PAD m5 $pad_x $pad_y [expr {$pad_x + 60.0}] [expr {$pad_y + 60.0}]
}

proc shield_pin {pad_x pad_y} {
    pin VSS m1 [expr {$pad_x - 1.0}] [expr {$pad_y + 25.0}] [expr {$pad_x - 0.4}] [expr {$pad_y + 35.0}]
}
