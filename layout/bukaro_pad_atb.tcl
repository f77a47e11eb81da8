# Bukaro test bus pad (blocks/bukaro_pad_atb.spice)

source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib pad.tcl]
open_block bukaro_pad_atb

# ---------------------------------------------------------------- place

set pad_w 20.0
set diode_y 16.0
set up_x 14.0
set down_x 50.0
place XDup sky130_fd_pr__diode_pd2nw_05v5 $up_x $diode_y w $pad_w l $pad_w
place XDdown sky130_fd_pr__diode_pw2nd_05v5 $down_x $diode_y w $pad_w l $pad_w

set pad_x 2.0
set pad_y 32.0
bond_pad $pad_x $pad_y

# ---------------------------------------------------------------- wire

set up_well [well_ring $pad_w]
set up_outer [outer_ring $pad_w]
set down_ring [well_ring $pad_w]
ring_loop $up_x $diode_y $up_well $up_well
ring_loop $up_x $diode_y $up_outer $up_outer
ring_loop $down_x $diode_y $down_ring $down_ring

# PAD: via stacks over both diodes, metal5 from the pad down to them
set pad_stack [expr {$pad_w / 2.0 - 0.5}]
foreach x [list $up_x $down_x] {
    stack [expr {$x - $pad_stack}] [expr {$diode_y - $pad_stack}] [expr {$x + $pad_stack}] [expr {$diode_y + $pad_stack}]
    rect m5 [expr {$x - $pad_stack - 0.2}] $diode_y [expr {$x + $pad_stack + 0.2}] $pad_y
}

# VSS: both substrate rings up to the shield
set shield_y [expr {$pad_y - 1.0}]
rect m1 [expr {$up_x - 3.0}] [expr {$diode_y + $up_outer - 0.115}] [expr {$up_x + 3.0}] [expr {$shield_y + 0.5}]
rect m1 [expr {$down_x - 3.0}] [expr {$diode_y + $down_ring - 0.115}] [expr {$down_x + 3.0}] [expr {$shield_y + 0.5}]

# VDD: the n-well ring's west side out to the cell's edge in metal2
set vdd_x [expr {$up_x - $up_well}]
ring_via_v $vdd_x [expr {$diode_y - 7.0}] [expr {$diode_y + 7.0}]
rect m2 0.0 [expr {$diode_y - 7.06}] $vdd_x [expr {$diode_y + 7.06}]

# ---------------------------------------------------------------- label

pin PAD m5 $pad_x $pad_y [expr {$pad_x + 60.0}] [expr {$pad_y + 60.0}]
pin VDD m2 0.0 [expr {$diode_y - 7.06}] 0.6 [expr {$diode_y + 7.06}]
pin VSS m1 [expr {$pad_x - 1.0}] [expr {$pad_y + 25.0}] [expr {$pad_x - 0.4}] [expr {$pad_y + 35.0}]

close_block bukaro_pad_atb build/layout
quit -noprompt
