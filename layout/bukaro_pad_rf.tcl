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

set up_well [well_ring $up_w]
set up_outer [outer_ring $up_w]
set down_ring [well_ring $down_w]
ring_loop $up_x $diode_y $up_well $up_well
ring_loop $up_x $diode_y $up_outer $up_outer
ring_loop $down_x $diode_y $down_ring $down_ring

# PAD: via stacks over both diodes, metal5 from the pad down to them
# The stacks and metal5 are kept narrow, well inside the rings, since their fringe to the rings
# counts in the pad's capacitance.
set up_stack 3.0
set down_stack 3.0
stack [expr {$up_x - $up_stack}] [expr {$diode_y - $up_stack}] [expr {$up_x + $up_stack}] [expr {$diode_y + $up_stack}]
stack [expr {$down_x - $down_stack}] [expr {$diode_y - $down_stack}] [expr {$down_x + $down_stack}] [expr {$diode_y + $down_stack}]
rect m5 [expr {$up_x - $up_stack - 0.2}] $diode_y [expr {$up_x + $up_stack + 0.2}] $pad_y
rect m5 [expr {$down_x - $down_stack - 0.2}] $diode_y [expr {$down_x + $down_stack + 0.2}] $pad_y

# VSS: both substrate rings up to the shield
set shield_y [expr {$pad_y - 1.0}]
rect m1 [expr {$up_x - 3.0}] [expr {$diode_y + $up_outer - 0.115}] [expr {$up_x + 3.0}] [expr {$shield_y + 0.5}]
rect m1 [expr {$down_x - 3.0}] [expr {$diode_y + $down_ring - 0.115}] [expr {$down_x + 3.0}] [expr {$shield_y + 0.5}]

# VDD: the n-well ring's west side out to the cell's edge in metal2
set vdd_x [expr {$up_x - $up_well}]
ring_via_v $vdd_x [expr {$diode_y - 5.0}] [expr {$diode_y + 5.0}]
rect m2 0.0 [expr {$diode_y - 5.06}] $vdd_x [expr {$diode_y + 5.06}]

# ---------------------------------------------------------------- label

pin PAD m5 $pad_x $pad_y [expr {$pad_x + 60.0}] [expr {$pad_y + 60.0}]
pin VDD m2 0.0 [expr {$diode_y - 5.06}] 0.6 [expr {$diode_y + 5.06}]
pin VSS m1 [expr {$pad_x - 1.0}] [expr {$pad_y + 25.0}] [expr {$pad_x - 0.4}] [expr {$pad_y + 35.0}]

close_block bukaro_pad_rf build/layout
quit -noprompt
