# Bukaro tank pad (blocks/bukaro_pad_tank.spice)

source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib pad.tcl]
open_block bukaro_pad_tank

# ---------------------------------------------------------------- place

set up_w 13.4
set down_w 12.8
set diode_y 14.5
set up1_x 11.0
set up2_x 32.0
set down_x 52.0
place XDup1 sky130_fd_pr__diode_pd2nw_05v5 $up1_x $diode_y w $up_w l $up_w
place XDup2 sky130_fd_pr__diode_pd2nw_05v5 $up2_x $diode_y w $up_w l $up_w
place XDdown sky130_fd_pr__diode_pw2nd_05v5 $down_x $diode_y w $down_w l $down_w

set pad_x 2.0
set pad_y 31.0
bond_pad $pad_x $pad_y

# ---------------------------------------------------------------- wire

diode_rings up $up1_x $diode_y $up_w
diode_rings up $up2_x $diode_y $up_w
diode_rings down $down_x $diode_y $down_w
set up_well [well_ring $up_w]

# PAD: via stacks over XDup1 and XDdown, metal5 from the pad down to them
# The stacks and metal5 are kept narrow, well inside the rings, since their fringe to the rings
# counts in the pad's capacitance.
set up_stack 3.0
pad_drop $up1_x $diode_y $up_stack $pad_y
pad_drop $down_x $diode_y 3.0 $pad_y

# mid: XDup1's n-well ring to XDup2's diode in metal2
set mid_x [expr {$up1_x + $up_well}]
ring_via_v $mid_x [expr {$diode_y - 5.0}] [expr {$diode_y + 5.0}]
stack [expr {$up2_x - $up_stack}] [expr {$diode_y - $up_stack}] [expr {$up2_x + $up_stack}] [expr {$diode_y + $up_stack}] 1 2
rect m2 $mid_x [expr {$diode_y - 5.06}] $up2_x [expr {$diode_y + 5.06}]

# VDD: XDup2's n-well ring, south side, down to the cell's edge
set vdd_y [expr {$diode_y - $up_well}]
ring_via_h $vdd_y [expr {$up2_x - 5.0}] [expr {$up2_x + 5.0}]
rect m2 [expr {$up2_x - 5.06}] 0.0 [expr {$up2_x + 5.06}] $vdd_y

# VSS: every substrate ring up to the shield
shield_tie $up1_x $diode_y [outer_ring $up_w] $pad_y
shield_tie $up2_x $diode_y [outer_ring $up_w] $pad_y
shield_tie $down_x $diode_y [well_ring $down_w] $pad_y

# ---------------------------------------------------------------- label

pad_pin $pad_x $pad_y
pin VDD m2 [expr {$up2_x - 5.06}] 0.0 [expr {$up2_x + 5.06}] 0.6
shield_pin $pad_x $pad_y

close_block bukaro_pad_tank build/layout
quit -noprompt
