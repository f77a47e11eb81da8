# Drawing helpers shared by the block scripts under layout/

units microns
snap internal

# Every coordinate is in um in the block's own frame.
proc um {value} {
    return [format %.3fum $value]
}

proc open_block {name} {
    cellname rename (UNNAMED) $name
    load $name
}

# Kit device generator, with the device's own origin put at (x, y).
# magic::gencell places a new device by its corner, so it is moved by its origin afterwards.
proc place {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half_x {half_y {}}} {
    if {$half_y eq {}} {set half_y $half_x}
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# wires by centre line and width
proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Contacts and vias, centred at (x, y). The landing pads meet the enclosure rules: "v" keeps the
# lower pad 0.26 um wide for a vertical device strip, "h" keeps it 0.26 um tall for a horizontal bar.
proc mcon {x y} {
    square li $x $y 0.085
    square m1 $x $y 0.145
    square mcon $x $y 0.085
}

proc via1 {x y {along v}} {
    if {$along eq "v"} {
        square m1 $x $y 0.13 0.16
    } else {
        square m1 $x $y 0.16 0.13
    }
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

# m3 pads of a via that lands alone must meet the 0.24 um2 minimum area of metal3
proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
}

proc via12 {x y {along v}} {
    via1 $x $y $along
    via2 $x $y
}

# A port: its metal, a label on that metal, and the port flag.
# A source or drain strip of a finger array taken up to metal2: the strip is widened to 0.26 um
# over the vias, and the metal2 runs on from the vias to y_end.
proc strap {x y0 y1 y_end} {
    vwire m1 $x [expr {$y0 - 0.03}] [expr {$y1 + 0.03}] 0.26
    vwire via1 $x $y0 $y1 0.26
    vwire m2 $x [expr {min($y0 - 0.03, $y_end)}] [expr {max($y1 + 0.03, $y_end)}] 0.26
}

proc strip_x {centre pitch fingers index} {
    return [expr {$centre + ($index - $fingers / 2.0) * $pitch}]
}

# Generated with min_allc 0, every finger has a poly contact at both ends, too close to its
# neighbours' for the spacing rules, so each row of them is filled into one bar.
proc gate_row {x_first x_last y} {
    rect poly [expr {$x_first - 0.165}] [expr {$y - 0.165}] [expr {$x_last + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$x_first - 0.165}] [expr {$y - 0.085}] [expr {$x_last + 0.165}] [expr {$y + 0.085}]
    rect m1 [expr {$x_first - 0.145}] [expr {$y - 0.115}] [expr {$x_last + 0.145}] [expr {$y + 0.115}]
}

# li-to-metal1 contacts on a vertical side of a guard ring
proc ring_tie {x y0 y1} {
    rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.06}]
}

# stacked vias over an area, from metal FROM up to metal TO; metal5 is drawn 0.2 um wider
proc stack {x0 y0 x1 y1 {from 1} {to 4}} {
    set layers {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $layers [expr {$level - 1}]] $x0 $y0 $x1 $y1
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] \
            [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
    rect [lindex $layers [expr {$to - 1}]] $x0 $y0 $x1 $y1
    if {$to == 5} {
        rect m5 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name c $layer
    port make
}

proc close_block {name folder} {
    select top cell
    file mkdir $folder
    gds write $folder/$name.gds
    puts "wrote $folder/$name.gds"
}
