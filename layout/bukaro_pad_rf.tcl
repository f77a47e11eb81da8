# Bukaro RF pad (blocks/bukaro_pad_rf.spice)

source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib pad.tcl]
open_block bukaro_pad_rf

# ---------------------------------------------------------------- place

set up_w 13.4
set down_w 12.8
set diode_y 14.5
set up_x 17.0
set down_x 47.0
place XDup sky130_fd_pr__diode_pd2nw_05v5 $up_x $diode_y w $up_w l $up_w
place XDdown sky130_fd_pr__diode_pw2nd_05v5 $down_x $diode_y w $down_w l $down_w

set pad_x 2.0
set pad_y 31.0
bond_pad $pad_x $pad_y

# ---------------------------------------------------------------- wire

diode_rings up $up_x $diode_y $up_w
diode_rings down $down_x $diode_y $down_w

# PAD: via stacks over both diodes, metal5 from the pad down to them
# The stacks and metal5 are kept narrow, well inside the rings, since their fringe to the rings
# counts in the pad's capacitance.
pad_drop $up_x $diode_y 3.0 $pad_y
pad_drop $down_x $diode_y 3.0 $pad_y

# VSS: both substrate rings up to the shield
shield_tie $up_x $diode_y [outer_ring $up_w] $pad_y
shield_tie $down_x $diode_y [well_ring $down_w] $pad_y

# VDD: the n-well ring's west side out to the cell's edge in metal2
set vdd_x [expr {$up_x - [well_ring $up_w]}]
ring_via_v $vdd_x [expr {$diode_y - 5.0}] [expr {$diode_y + 5.0}]
rect m2 0.0 [expr {$diode_y - 5.06}] $vdd_x [expr {$diode_y + 5.06}]

# ---------------------------------------------------------------- label

pad_pin $pad_x $pad_y
pin VDD m2 0.0 [expr {$diode_y - 5.06}] 0.6 [expr {$diode_y + 5.06}]
shield_pin $pad_x $pad_y

close_block bukaro_pad_rf build/layout
quit -noprompt
