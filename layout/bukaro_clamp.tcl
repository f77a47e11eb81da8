# Bukaro rail clamp (blocks/bukaro_clamp.spice)

source [file join [file dirname [info script]] lib draw.tcl]
open_block bukaro_clamp

# A finger row: strips of one parity strapped to one y, the others to another, gate bars at both ends.
proc finger_row {x y pitch fingers gate even_end odd_end} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [strip_x $x $pitch $fingers $k]
        strap $strip [expr {$y - 2.2}] [expr {$y + 2.2}] [expr {$k % 2 ? $odd_end : $even_end}]
    }
    set first [strip_x $x $pitch $fingers 0.5]
    set last [strip_x $x $pitch $fingers [expr {$fingers - 0.5}]]
    gate_row $first $last [expr {$y - $gate}]
    gate_row $first $last [expr {$y + $gate}]
}

# ---------------------------------------------------------------- clamp nMOS

# Six rows of 100 fingers, mirrored in pairs, so that the metal2 buses between rows alternate VSS
# and VDD and each carries the straps of both rows beside it.
set clamp_x 30.0
set row_y0 5.0
set row_pitch 8.2
set clamp_pitch 0.48
set nmos_gate 2.775
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$row_y0 + $row * $row_pitch}]
    set row_y($row) $y
    place XMclamp[expr {$row + 1}] sky130_fd_pr__nfet_01v8 $clamp_x $y w 5 l 0.18 nf 100 min_allc 0
    set below [expr {$y - $row_pitch / 2.0}]
    set above [expr {$y + $row_pitch / 2.0}]
    if {$row % 2} {
        finger_row $clamp_x $y $clamp_pitch 100 $nmos_gate $above $below
    } else {
        finger_row $clamp_x $y $clamp_pitch 100 $nmos_gate $below $above
    }
}

# buses: even ones VSS, odd ones VDD
set bus_west 5.7
set bus_east 61.0
set vss_trunk_x0 56.0
set vss_trunk_x1 57.5
set vdd_trunk_x0 59.0
set vdd_trunk_x1 60.5
for {set bus 0} {$bus <= 6} {incr bus} {
    set y [expr {$row_y0 + ($bus - 0.5) * $row_pitch}]
    rect m2 $bus_west [expr {$y - 1.3}] $bus_east [expr {$y + 1.3}]
    if {$bus % 2} {
        rect via2 [expr {$vdd_trunk_x0 + 0.1}] [expr {$y - 1.1}] [expr {$vdd_trunk_x1 - 0.1}] [expr {$y + 1.1}]
    } else {
        rect via2 [expr {$vss_trunk_x0 + 0.1}] [expr {$y - 1.1}] [expr {$vss_trunk_x1 - 0.1}] [expr {$y + 1.1}]
    }
}
set bottom_edge [expr {$row_y0 - 0.5 * $row_pitch - 1.3}]
set top_edge 68.5
rect m3 $vss_trunk_x0 $bottom_edge $vss_trunk_x1 66.3
rect m3 $vdd_trunk_x0 $bottom_edge $vdd_trunk_x1 $top_edge

# guard rings to the VSS trunk at each row's middle
set ring_side 24.57
for {set row 0} {$row < 6} {incr row} {
    set y $row_y($row)
    ring_tie [expr {$clamp_x + $ring_side}] [expr {$y - 1.5}] [expr {$y + 1.5}]
    rect m1 [expr {$clamp_x + $ring_side - 0.115}] [expr {$y - 0.5}] [expr {$vss_trunk_x1 - 0.2}] [expr {$y + 0.5}]
    stack [expr {$vss_trunk_x0 + 0.2}] [expr {$y - 0.45}] [expr {$vss_trunk_x1 - 0.2}] [expr {$y + 0.45}] 1 3
}

# gate bars west across the rings to the GATE line
set gate_x0 3.8
set gate_x1 4.6
set gate_bus_y 53.8
foreach row [array names row_y] {
    foreach side {-1 1} {
        set y [expr {$row_y($row) + $side * $nmos_gate}]
        rect m1 $gate_x0 [expr {$y - 0.115}] [expr {$clamp_x - 23.7}] [expr {$y + 0.115}]
    }
}
rect m1 $gate_x0 [expr {$row_y0 - $nmos_gate - 0.115}] $gate_x1 [expr {$gate_bus_y + 0.5}]
rect via1 [expr {$gate_x0 + 0.1}] [expr {$gate_bus_y - 0.4}] [expr {$gate_x1 - 0.1}] [expr {$gate_bus_y + 0.4}]
rect m2 [expr {$gate_x0 - 0.1}] [expr {$gate_bus_y - 0.5}] 28.2 [expr {$gate_bus_y + 0.5}]

# ---------------------------------------------------------------- trigger capacitor

# XCtrig1 and XCtrig2 sit over the clamp rows: bottom plates joined in metal3 and taken east to
# the VSS trunk, top plates taken north in metal4 to the TRIG strap.
set cap_x 30.0
set cap_y 25.0
place XCtrig sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 22.2 l 22.2 nx 2
rect m3 [expr {$cap_x - 0.7}] [expr {$cap_y - 5.0}] [expr {$cap_x + 0.7}] [expr {$cap_y + 5.0}]
rect m3 [expr {$cap_x + 24.6}] [expr {$cap_y - 5.0}] [expr {$vss_trunk_x0 + 0.1}] [expr {$cap_y + 5.0}]
set trig_y 39.0
foreach column {-13.4 11.9} {
    set x [expr {$cap_x + $column}]
    rect m4 [expr {$x - 0.5}] [expr {$cap_y + 10.8}] [expr {$x + 0.5}] [expr {$trig_y + 0.4}]
}

# ---------------------------------------------------------------- trigger resistor

# four 0.35 x 26 um units in series: VDD at unit 0's north end, TRIG at unit 3's
set res_x 64.5
set res_y 25.0
place XRtrig sky130_fd_pr__res_high_po_0p35 $res_x $res_y l 26 nx 4 guard 1 viagt 100 viagb 100
for {set unit 0} {$unit < 4} {incr unit} {
    set ux($unit) [expr {$res_x + ($unit - 1.5) * 0.83}]
}
set res_north [expr {$res_y + 14.0}]
set res_south [expr {$res_y - 14.0}]
proc join_pads {x0 x1 y} {
    rect m1 [expr {$x0 - 0.125}] [expr {$y - 0.3}] [expr {$x1 + 0.125}] [expr {$y + 0.3}]
}
join_pads $ux(0) $ux(1) $res_south
join_pads $ux(1) $ux(2) $res_north
join_pads $ux(2) $ux(3) $res_south

via1 $ux(0) $res_north
rect m2 [expr {$vdd_trunk_x0 + 0.2}] [expr {$res_north - 0.3}] [expr {$ux(0) + 0.16}] [expr {$res_north + 0.3}]
stack [expr {$vdd_trunk_x0 + 0.2}] [expr {$res_north - 0.4}] [expr {$vdd_trunk_x1 - 0.2}] [expr {$res_north + 0.4}] 2 3

# The ring's west side joins row 2's tie to the VSS trunk.
ring_tie [expr {$res_x - 1.985}] [expr {$row_y(2) - 2.0}] [expr {$row_y(2) + 2.0}]
rect m1 [expr {$vss_trunk_x1 - 0.3}] [expr {$row_y(2) - 0.4}] [expr {$res_x - 1.985 + 0.115}] [expr {$row_y(2) + 0.4}]

# TRIG: unit 3's north pad east to a stack, the strap west to the capacitor's columns
set trig_stack_x 68.2
via1 $ux(3) $res_north
rect m2 [expr {$ux(3) - 0.16}] [expr {$res_north - 0.3}] [expr {$trig_stack_x + 0.4}] [expr {$res_north + 0.3}]
stack [expr {$trig_stack_x - 0.4}] [expr {$trig_y - 0.4}] [expr {$trig_stack_x + 0.4}] [expr {$trig_y + 0.4}] 2 4
rect m4 [expr {$cap_x - 13.9}] [expr {$trig_y - 0.4}] [expr {$trig_stack_x + 0.4}] [expr {$trig_y + 0.4}]

# ---------------------------------------------------------------- inverters

set inv_y 60.0
set pmos_gate 2.82
set rail_y 68.0

# XMp3 and XMn3: GATE straps south to the GATE bus, rail straps north
set p3_x 14.0
set n3_x 27.0
set p3_pitch 0.64
place XMp3 sky130_fd_pr__pfet_01v8 $p3_x $inv_y w 5 l 0.35 nf 20 min_allc 0
finger_row $p3_x $inv_y $p3_pitch 20 $pmos_gate 65.8 $gate_bus_y
place XMn3 sky130_fd_pr__nfet_01v8 $n3_x $inv_y w 5 l 0.15 nf 4 min_allc 0 guard 0
finger_row $n3_x $inv_y $clamp_pitch 4 $nmos_gate 65.8 $gate_bus_y

# XMp3's n-well ring: north side up to the VDD plate
set p3_ring_y [expr {$inv_y + 3.33}]
rect mcon [expr {$p3_x - 6.0}] [expr {$p3_ring_y - 0.085}] [expr {$p3_x + 5.5}] [expr {$p3_ring_y + 0.085}]
rect m1 [expr {$p3_x - 6.03}] [expr {$p3_ring_y - 0.13}] [expr {$p3_x + 5.53}] [expr {$p3_ring_y + 0.13}]
rect via1 [expr {$p3_x - 6.0}] [expr {$p3_ring_y - 0.13}] [expr {$p3_x + 5.5}] [expr {$p3_ring_y + 0.13}]
rect m2 [expr {$p3_x - 6.6}] [expr {$p3_ring_y - 0.16}] [expr {$p3_x + 6.6}] [expr {$rail_y + 0.5}]

# XMn3's VSS straps to the VSS line in metal3
set vss_line_y 65.8
rect m2 [expr {$n3_x - 1.2}] [expr {$vss_line_y - 0.5}] [expr {$n3_x + 1.2}] [expr {$vss_line_y + 0.5}]
stack [expr {$n3_x - 0.5}] [expr {$vss_line_y - 0.5}] [expr {$n3_x + 0.5}] [expr {$vss_line_y + 0.5}] 2 3
rect m3 [expr {$n3_x - 0.5}] [expr {$vss_line_y - 0.5}] $vss_trunk_x1 [expr {$vss_line_y + 0.5}]

# N2: both north gate bars and XMp2's drain in metal1, XMn2's drain in metal2
set p2_x 33.0
set n2_x 37.0
place XMp2 sky130_fd_pr__pfet_01v8 $p2_x $inv_y w 8 l 0.35 nf 1
place XMn2 sky130_fd_pr__nfet_01v8 $n2_x $inv_y w 4 l 0.15 nf 1 guard 0
set gate_north [expr {$inv_y + $pmos_gate}]
rect m1 [expr {$p3_x + 6.0}] [expr {$inv_y + $nmos_gate - 0.115}] [expr {$p2_x - 0.205}] [expr {$gate_north + 0.115}]
via1 [expr {$p2_x - 0.32}] 59.0
via1 [expr {$n2_x - 0.22}] 59.0
rect m2 [expr {$p2_x - 0.48}] 58.84 [expr {$n2_x - 0.06}] 59.16

# XMp2: source and ring to the VDD rail
via1 [expr {$p2_x + 0.32}] 62.0
rect m2 [expr {$p2_x + 0.16}] 61.84 [expr {$p2_x + 0.48}] [expr {$rail_y + 0.5}]
ring_tie [expr {$p2_x + 0.89}] 60.5 61.5
rect m1 [expr {$p2_x + 0.32}] 60.8 [expr {$p2_x + 0.89}] 61.2

# XMn2: source to the VSS line
via1 [expr {$n2_x + 0.22}] 61.5
rect m2 [expr {$n2_x + 0.06}] 61.34 [expr {$n2_x + 0.38}] [expr {$vss_line_y + 0.5}]
stack [expr {$n2_x - 0.1}] [expr {$vss_line_y - 0.5}] [expr {$n2_x + 0.6}] [expr {$vss_line_y + 0.5}] 2 3

# N1: both north gate pads in metal1, XMp1's and XMn1's drains in metal2
set p1_x 41.0
set n1_x 45.0
place XMp1 sky130_fd_pr__pfet_01v8 $p1_x $inv_y w 2 l 0.35 nf 1
place XMn1 sky130_fd_pr__nfet_01v8 $n1_x $inv_y w 1 l 0.15 nf 1 guard 0
set n1_y 66.65
rect m1 [expr {$p2_x - 0.145}] [expr {$inv_y + 4.2}] [expr {$p2_x + 0.145}] [expr {$n1_y + 0.15}]
rect m1 [expr {$n2_x - 0.145}] [expr {$inv_y + 2.16}] [expr {$n2_x + 0.145}] [expr {$n1_y + 0.15}]
rect m1 [expr {$p2_x - 0.145}] [expr {$n1_y - 0.15}] 40.46 [expr {$n1_y + 0.15}]
via1 40.3 $n1_y h
rect m2 40.14 59.84 40.46 [expr {$n1_y + 0.16}]
via1 [expr {$p1_x - 0.32}] 60.0
via1 [expr {$n1_x - 0.22}] 60.0
rect m2 40.14 59.84 [expr {$n1_x - 0.06}] 60.16

# XMp1: source and ring to the VDD rail
via1 [expr {$p1_x + 0.32}] 60.6
rect m2 [expr {$p1_x + 0.16}] 60.44 [expr {$p1_x + 0.48}] [expr {$rail_y + 0.5}]
ring_tie [expr {$p1_x + 0.89}] 59.2 60.8
rect m1 [expr {$p1_x + 0.32}] 59.3 [expr {$p1_x + 0.89}] 59.6

# XMn1: source east, then to the VSS line
rect m1 [expr {$n1_x + 0.22}] 59.9 46.5 60.1
via1 46.3 60.0
rect m2 46.14 59.84 46.46 [expr {$vss_line_y + 0.5}]
stack 45.95 [expr {$vss_line_y - 0.5}] 46.65 [expr {$vss_line_y + 0.5}] 2 3

# TRIG: both south gate pads, then up to metal4 and round to the strap
rect m1 [expr {$p1_x - 0.145}] 58.3 48.3 58.65
rect m1 [expr {$n1_x - 0.145}] 58.3 [expr {$n1_x + 0.145}] 59.34
stack 47.3 58.0 48.3 59.0 1 4
rect m4 47.3 58.0 [expr {$trig_stack_x + 0.4}] 59.0
rect m4 [expr {$trig_stack_x - 0.4}] [expr {$trig_y - 0.4}] [expr {$trig_stack_x + 0.4}] 59.0

# The gate pads left unused are widened to metal1's minimum area.
rect m1 [expr {$p2_x - 0.145}] [expr {$inv_y - 4.8}] [expr {$p2_x + 0.145}] [expr {$inv_y - 4.2}]
rect m1 [expr {$n2_x - 0.145}] [expr {$inv_y - 2.64}] [expr {$n2_x + 0.145}] [expr {$inv_y - 2.16}]
rect m1 [expr {$p1_x - 0.145}] [expr {$inv_y + 1.2}] [expr {$p1_x + 0.145}] [expr {$inv_y + 1.68}]
rect m1 [expr {$n1_x - 0.145}] [expr {$inv_y + 0.66}] [expr {$n1_x + 0.145}] [expr {$inv_y + 1.14}]

# VDD rail
rect m2 $gate_x0 [expr {$rail_y - 0.5}] $bus_east [expr {$rail_y + 0.5}]
rect via2 [expr {$vdd_trunk_x0 + 0.1}] [expr {$rail_y - 0.4}] [expr {$vdd_trunk_x1 - 0.1}] [expr {$rail_y + 0.4}]

# ---------------------------------------------------------------- label

pin VDD m2 $gate_x0 [expr {$rail_y - 0.5}] [expr {$gate_x0 + 0.6}] [expr {$rail_y + 0.5}]
pin VSS m3 $vss_trunk_x0 $bottom_edge $vss_trunk_x1 [expr {$bottom_edge + 0.6}]

close_block bukaro_clamp build/layout
quit -noprompt
