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

diode_rings up $up_x $diode_y $pad_w
diode_rings down $down_x $diode_y $pad_w
set up_well [well_ring $pad_w]

# PAD: via stacks over both diodes, metal5 from the pad down to them
set pad_stack [expr {$pad_w / 2.0 - 0.5}]
pad_drop $up_x $diode_y $pad_stack $pad_y
pad_drop $down_x $diode_y $pad_stack $pad_y

# VSS: both substrate rings up to the shield
shield_tie $up_x $diode_y [outer_ring $pad_w] $pad_y
shield_tie $down_x $diode_y [well_ring $pad_w] $pad_y

# VDD: the n-well ring's west side out to the cell's edge in metal2
set vdd_x [expr {$up_x - $up_well}]
ring_via_v $vdd_x [expr {$diode_y - 7.0}] [expr {$diode_y + 7.0}]
rect m2 0.0 [expr {$diode_y - 7.06}] $vdd_x [expr {$diode_y + 7.06}]

# ---------------------------------------------------------------- label

pad_pin $pad_x $pad_y
pin VDD m2 0.0 [expr {$diode_y - 7.06}] 0.6 [expr {$diode_y + 7.06}]
shield_pin $pad_x $pad_y

close_block bukaro_pad_atb build/layout
quit -noprompt
