# Bukaro static pad (blocks/bukaro_pad_io.spice)

source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib pad.tcl]
open_block bukaro_pad_io

# ---------------------------------------------------------------- place

set pad_w 20.0
set core_w 4.0
set diode_y 16.0
set up_x 13.0
set down_x 51.0
place XDup sky130_fd_pr__diode_pd2nw_05v5 $up_x $diode_y w $pad_w l $pad_w
place XDdown sky130_fd_pr__diode_pw2nd_05v5 $down_x $diode_y w $pad_w l $pad_w

# series resistor and core diodes in a column between the pad diodes
set column_x 32.4
set res_y 22.0
set core_up_y 12.2
set core_down_y 4.6
place XRseries sky130_fd_pr__res_high_po_2p85 $column_x $res_y l 2 guard 1
place XDcoreup sky130_fd_pr__diode_pd2nw_05v5 $column_x $core_up_y w $core_w l $core_w
place XDcoredown sky130_fd_pr__diode_pw2nd_05v5 $column_x $core_down_y w $core_w l $core_w

set pad_x 2.0
set pad_y 32.0
bond_pad $pad_x $pad_y

# ---------------------------------------------------------------- wire

# Resistor terminals for l = 2: end pads 0.975 to 3.02 um off the middle, ring sides at 1.99 and 3.645.
set res_pad_in 0.975
set res_pad_out 3.02
ring_loop $column_x $res_y 1.99 3.645

diode_rings up $up_x $diode_y $pad_w
diode_rings down $down_x $diode_y $pad_w
set up_well [well_ring $pad_w]
diode_rings up $column_x $core_up_y $core_w
diode_rings down $column_x $core_down_y $core_w
set core_well [well_ring $core_w]
set core_outer [outer_ring $core_w]

# PAD: via stacks over the pad diodes, metal5 from the pad down to them, metal2 to the resistor
set pad_stack [expr {$pad_w / 2.0 - 0.5}]
pad_drop $up_x $diode_y $pad_stack $pad_y
pad_drop $down_x $diode_y $pad_stack $pad_y
set res_top [expr {$res_y + $res_pad_in}]
stack [expr {$column_x - 1.2}] [expr {$res_top + 0.2}] [expr {$column_x + 1.2}] [expr {$res_y + $res_pad_out - 0.2}] 1 2
rect m2 [expr {$up_x + $pad_stack - 0.5}] [expr {$res_top + 0.2}] [expr {$column_x + 1.2}] [expr {$res_y + $res_pad_out - 0.2}]

# CORE: the resistor's south pad down the column to both core diodes, out in metal3
set res_bottom [expr {$res_y - $res_pad_in}]
stack [expr {$column_x - 1.2}] [expr {$res_y - $res_pad_out + 0.2}] [expr {$column_x + 1.2}] [expr {$res_bottom - 0.2}] 1 2
set core_stack 1.5
stack [expr {$column_x - $core_stack}] [expr {$core_up_y - $core_stack}] [expr {$column_x + $core_stack}] [expr {$core_up_y + $core_stack}] 1 2
stack [expr {$column_x - $core_stack}] [expr {$core_down_y - $core_stack}] [expr {$column_x + $core_stack}] [expr {$core_down_y + $core_stack}] 1 3
vwire m2 $column_x $core_down_y [expr {$res_bottom - 0.2}] 1.0
vwire m3 $column_x 0.0 $core_down_y 1.0

# VDD: a metal2 bus along the south edge, fed from the south side of XDup's n-well ring and the
# east side of XDcoreup's
set bus_top 1.0
set bus_east 37.0
rect m2 0.0 0.0 $bus_east $bus_top
set up_south [expr {$diode_y - $up_well}]
ring_via_h $up_south [expr {$up_x - 5.0}] [expr {$up_x + 5.0}]
rect m2 [expr {$up_x - 5.06}] 0.0 [expr {$up_x + 5.06}] $up_south
set core_east [expr {$column_x + $core_well}]
ring_via_v $core_east [expr {$core_up_y - 1.5}] [expr {$core_up_y + 1.5}]
rect m2 $core_east [expr {$core_up_y - 1.56}] $bus_east [expr {$core_up_y + 1.56}]
rect m2 [expr {$bus_east - 1.0}] 0.0 $bus_east [expr {$core_up_y + 1.56}]

# VSS: the pad diodes' and resistor's rings up to the shield, the core diodes' rings east to XDdown's
shield_tie $up_x $diode_y [outer_ring $pad_w] $pad_y
shield_tie $down_x $diode_y [well_ring $pad_w] $pad_y
rect m1 [expr {$column_x - 1.0}] [expr {$res_y + 3.645 - 0.115}] [expr {$column_x + 1.0}] [expr {$pad_y - 0.5}]
set down_west [expr {$down_x - [well_ring $pad_w]}]
rect m1 [expr {$column_x + $core_outer - 0.115}] [expr {$core_up_y - 0.5}] $down_west [expr {$core_up_y + 0.5}]
rect m1 [expr {$column_x + $core_well - 0.115}] [expr {$core_down_y - 0.5}] $down_west [expr {$core_down_y + 0.5}]

# ---------------------------------------------------------------- label

pad_pin $pad_x $pad_y
pin VDD m2 0.0 0.0 0.6 $bus_top
shield_pin $pad_x $pad_y
pin CORE m3 [expr {$column_x - 0.5}] 0.0 [expr {$column_x + 0.5}] 0.6

close_block bukaro_pad_io build/layout
quit -noprompt
