# Bukaro envelope detector and test bus mux (blocks/bukaro_det.spice)

source [file join [file dirname [info script]] lib draw.tcl]
open_block bukaro_det

# ---------------------------------------------------------------- place

# replica and follower row: dummy, rep1, rep2, det, rep3, rep4, dummy, with the guard rings of
# neighbours overlapping so that every unit sees the same surroundings
set row_y 47.0
set row_pitch 1.68
set row_units {dummy_left XMrep1 XMrep2 XMdet XMrep3 XMrep4 dummy_right}
foreach unit $row_units {
    set index [lsearch $row_units $unit]
    set x($unit) [expr {30.0 + ($index - 3) * $row_pitch}]
    place $unit sky130_fd_pr__nfet_01v8 $x($unit) $row_y w 10 l 0.25 nf 1 \
        guard 1 viagl 100 viagr 100
}

# tail and replica resistors: dummy, tail1, tail2, rep, tail3, tail4, dummy
set tails_x 16.0
set tails_y 47.0
place XRtails sky130_fd_pr__res_high_po_0p35 $tails_x $tails_y l 26 nx 7 \
    guard 1 viagt 100 viagb 100

# Rbias: eight 25 um units in series between two dummies
set bias_x 6.0
set bias_y 47.0
place XRbias sky130_fd_pr__res_high_po_0p35 $bias_x $bias_y l 25 nx 10 \
    guard 1 viagt 100 viagb 100

# hold capacitor: eight 0.25 pF units, four columns of two
set hold_x 30.0
set hold_y 14.0
place XChold sky130_fd_pr__cap_mim_m3_1 $hold_x $hold_y w 11.1 l 11.1 nx 4 ny 2

# coupling capacitor
set cc_x 54.0
set cc_y 39.0
place XCc sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y w 9.8 l 9.8

# test bus switches
set atb_x 39.5
set atb_y 46.3
place XMatb sky130_fd_pr__nfet_01v8 $atb_x $atb_y w 2 l 0.15 nf 1 guard 1 viagl 100

set test_x 44.0
set test_y 47.0
place XMtest sky130_fd_pr__pfet_01v8_lvt $test_x $test_y w 10 l 0.35 nf 1 guard 1 viagl 100

# TSEL pull-down: ten devices stacked with shared guard ring sides
set pd_x 35.0
set pd_y 57.1
set pd_pitch 2.12
for {set stage 1} {$stage <= 10} {incr stage} {
    set y_pd($stage) [expr {$pd_y + ($stage - 1) * $pd_pitch}]
    place XMpd$stage sky130_fd_pr__nfet_01v8 $pd_x $y_pd($stage) w 0.55 l 20 nf 1 guard 1 viagl 100
}

# ---------------------------------------------------------------- wire

# Offsets of the generators' terminals for the sizes above, from the device origin: strips at
# +-(l/2 + 0.145), gate pads at +-(w/2 + 0.275) (w/2 + 0.32 for the pfet), guard ring sides at
# +-(l/2 + 0.715), resistor pads centred l/2 + 1.0 off the middle with units 0.83 apart.
set strip 0.27
set ring 0.84

# horizontal tracks in metal2 over the row, and the via stack that takes GATE up to XCc's top plate
set track_ibdet [expr {$row_y + 3.6}]
set track_reps  [expr {$row_y + 1.2}]
set track_hold  [expr {$row_y - 1.2}]
set track_vdd   [expr {$row_y - 3.6}]
set track_gate  [expr {$row_y - 5.34}]
set cc_pad_x [expr {$cc_x - 7.6}]

# Replicas are diodes: both gate pads join the drain strip. The left pair has its drain on the
# left strip and the right pair on the right, so the row is mirror-symmetric about XMdet.
foreach unit {XMrep1 XMrep2 XMrep3 XMrep4} side {-1 -1 1 1} {
    set cx $x($unit)
    set drain [expr {$cx + $side * $strip}]
    set source [expr {$cx - $side * $strip}]
    foreach end {1 -1} {
        rect m1 $cx [expr {$row_y + $end * 5.0}] [expr {$cx + $side * 0.385}] [expr {$row_y + $end * 5.39}]
    }
    via1 $drain $track_ibdet
    via1 $source $track_reps
}

# follower: drain to VDD, source to HOLD, gate down to the GATE track
set cx $x(XMdet)
via1 [expr {$cx - $strip}] $track_vdd
via1 [expr {$cx + $strip}] $track_hold
via1 $cx $track_gate h
rect m1 [expr {$cx - 0.145}] [expr {$row_y + 5.16}] [expr {$cx + 0.145}] [expr {$row_y + 5.6}]

# dummies: gate, drain and source on the guard ring
foreach unit {dummy_left dummy_right} {
    set cx $x($unit)
    foreach end {1 -1} {
        rect m1 $cx [expr {$row_y + $end * 5.0}] [expr {$cx + 0.385}] [expr {$row_y + $end * 5.39}]
    }
    rect m1 [expr {$cx - 0.955}] [expr {$row_y - 0.2}] [expr {$cx - 0.155}] [expr {$row_y + 0.2}]
    rect m1 [expr {$cx + 0.155}] [expr {$row_y - 0.2}] [expr {$cx + 0.955}] [expr {$row_y + 0.2}]
}

# row tracks
set row_right [expr {$x(XMrep4) + $strip + 0.16}]
hwire m2 $track_ibdet 23.3 $row_right
hwire m2 $track_reps $tails_x $row_right
hwire m2 $track_hold [expr {$tails_x - 0.83 * 2}] [expr {$atb_x - 0.22}]
hwire m2 $track_vdd [expr {$x(XMdet) - $strip - 0.16}] 37.5
hwire m2 $track_gate 22.5 $cc_pad_x

# resistor unit positions
proc unit_x {centre count index} {
    return [expr {$centre + ($index - ($count - 1) / 2.0) * 0.83}]
}
for {set index 0} {$index < 7} {incr index} {
    set tx($index) [unit_x $tails_x 7 $index]
}
for {set index 0} {$index < 10} {incr index} {
    set bx($index) [unit_x $bias_x 10 $index]
}
set tails_top [expr {$tails_y + 14.0}]
set tails_bottom [expr {$tails_y - 14.0}]
set bias_top [expr {$bias_y + 13.5}]
set bias_bottom [expr {$bias_y - 13.5}]

# Tail chain HOLD - tail1 - TAIL1 - tail2 - TAIL2 - tail3 - TAIL3 - tail4 - VSS, around the replica
# unit in the middle: tail1 and tail2 join at the top, the TAIL2 hop over the replica's VSS end is
# in metal2 at the bottom, tail3 and tail4 join at the top.
proc join_pads {x0 x1 y} {
    rect m1 [expr {$x0 - 0.125}] [expr {$y - 0.3}] [expr {$x1 + 0.125}] [expr {$y + 0.3}]
}
proc pad_to_ring {x y direction length} {
    rect m1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] [expr {$y + $direction * $length}]
}
join_pads $tx(1) $tx(2) $tails_top
via1 $tx(2) $tails_bottom
via1 $tx(4) $tails_bottom
hwire m2 $tails_bottom $tx(2) $tx(4) 0.32
join_pads $tx(4) $tx(5) $tails_top

# VSS ends reach the guard ring's metal1
pad_to_ring $tx(3) $tails_bottom -1 1.7
pad_to_ring $tx(5) $tails_bottom -1 1.7
foreach index {0 6} {
    pad_to_ring $tx($index) $tails_top 1 1.7
    pad_to_ring $tx($index) $tails_bottom -1 1.7
}

# tail1 to HOLD, replica unit to REPS
via1 $tx(1) $tails_bottom
vwire m2 $tx(1) $tails_bottom $track_hold 0.32
via1 $tx(3) $tails_top
vwire m2 $tx(3) $track_reps $tails_top 0.32

# Rbias in series, IB_DET at unit 1 and GATE at unit 8
for {set index 1} {$index < 8} {incr index} {
    if {$index % 2} {
        join_pads $bx($index) $bx([expr {$index + 1}]) $bias_bottom
    } else {
        join_pads $bx($index) $bx([expr {$index + 1}]) $bias_top
    }
}
foreach index {0 9} {
    pad_to_ring $bx($index) $bias_top 1 1.7
    pad_to_ring $bx($index) $bias_bottom -1 1.7
}

# channel above the resistors
set channel_ibdet 64.5
set channel_gate 65.5
set top_edge 78.0
via12 $bx(1) $bias_top
vwire m3 $bx(1) $bias_top $top_edge 0.4
via2 $bx(1) $channel_ibdet
hwire m2 $channel_ibdet $bx(1) 23.3
via2 23.3 $channel_ibdet
vwire m3 23.3 $track_ibdet $channel_ibdet 0.4
via2 23.3 $track_ibdet

via12 $bx(8) $bias_top
vwire m3 $bx(8) $bias_top $channel_gate 0.4
via2 $bx(8) $channel_gate
hwire m2 $channel_gate $bx(8) 22.5
via2 22.5 $channel_gate
vwire m3 22.5 $track_gate $channel_gate 0.4
via2 22.5 $track_gate

# GATE to the top plate of XCc, brought out west of its bottom plate
via2 $cc_pad_x $track_gate
via3 $cc_pad_x $track_gate
hwire m4 $track_gate $cc_pad_x [expr {$cc_x - 5.0}] 0.4

# RFOUT on the bottom plate
set right_edge 61.0
rect m3 [expr {$cc_x + 5.8}] [expr {$cc_y - 2.0}] $right_edge [expr {$cc_y + 2.0}]

# HOLD to the hold capacitor: top plates strapped in metal4 above the array
set strap_y 27.6
foreach column {-21.97 -7.81 6.35 20.51} {
    set column_x [expr {$hold_x + $column}]
    rect m4 [expr {$column_x - 0.26}] [expr {$hold_y + 12.6}] [expr {$column_x + 0.26}] [expr {$strap_y + 0.3}]
}
hwire m4 $strap_y [expr {$hold_x - 21.97 - 0.26}] [expr {$hold_x + 20.51 + 0.26}] 0.6
via2 21.5 $track_hold
vwire m3 21.5 $strap_y $track_hold 0.4
via3 21.5 $strap_y

# bottom plates joined in metal3 across the columns
foreach gap {-14.16 0.0 14.16} {
    rect m3 [expr {$hold_x + $gap - 0.7}] [expr {$hold_y - 12.1}] [expr {$hold_x + $gap + 0.7}] [expr {$hold_y + 12.1}]
}

# XMatb: drain on HOLD, source on ATB, gate on TSEL
set track_atb 47.0
set track_ibtest 50.5
set track_tsel 53.8
via1 [expr {$atb_x - 0.22}] $track_hold
via1 [expr {$atb_x + 0.22}] $track_atb
via1 $atb_x [expr {$atb_y + 1.3}] h
vwire m2 $atb_x [expr {$atb_y + 1.3}] $track_tsel 0.32
rect m1 [expr {$atb_x - 0.145}] [expr {$atb_y - 1.6}] [expr {$atb_x + 0.145}] [expr {$atb_y - 1.19}]

# XMtest: source and n-well on IB_TEST, drain on ATB, gate on TSEL
rect m1 [expr {$test_x - 0.955}] [expr {$test_y - 0.2}] [expr {$test_x - 0.435}] [expr {$test_y + 0.2}]
via1 [expr {$test_x + 0.32}] $track_atb
via1 [expr {$test_x - 0.89}] $track_ibtest
via1 $test_x [expr {$test_y + 5.34}] h
vwire m2 $test_x [expr {$test_y + 5.34}] $track_tsel 0.32
rect m1 [expr {$test_x - 0.155}] [expr {$test_y - 5.6}] [expr {$test_x + 0.155}] [expr {$test_y - 5.205}]

hwire m2 $track_atb [expr {$atb_x + 0.22}] $right_edge
hwire m2 $track_ibtest [expr {$test_x - 0.89}] $right_edge
hwire m2 $track_tsel [expr {$pd_x - 10.145}] $right_edge

# TSEL pull-down in series, snaking right and left: TSEL at the left end of the first device,
# VSS at the left end of the last
set pd_strip 10.145
via1 [expr {$pd_x - $pd_strip}] $y_pd(1)
vwire m2 [expr {$pd_x - $pd_strip}] $track_tsel $y_pd(1) 0.32
for {set stage 1} {$stage < 10} {incr stage} {
    set side [expr {$stage % 2 ? 1 : -1}]
    set column [expr {$pd_x + $side * $pd_strip}]
    set next [expr {$stage + 1}]
    via1 $column $y_pd($stage)
    via1 $column $y_pd($next)
    vwire m2 $column $y_pd($stage) $y_pd($next) 0.32
}
rect m1 [expr {$pd_x - 10.83}] [expr {$y_pd(10) - 0.15}] [expr {$pd_x - 10.03}] [expr {$y_pd(10) + 0.15}]

# pull-down gates to VDD, and VDD from the follower's drain
for {set stage 1} {$stage <= 10} {incr stage} {
    via1 $pd_x [expr {$y_pd($stage) - 0.55}] h
    via1 $pd_x [expr {$y_pd($stage) + 0.55}] h
}
vwire m2 $pd_x 55.34 $top_edge 0.32
via2 37.5 $track_vdd
vwire m3 37.5 $track_vdd 55.5 0.4
via2 37.5 55.5
hwire m2 55.5 $pd_x 37.5 0.32

# VSS: a metal2 rail under the resistors and the row, a metal3 spine on the left edge
set rail_y 29.0
set spine_x 0.8
hwire m2 $rail_y $spine_x 59.0 0.6
vwire m3 $spine_x [expr {$rail_y - 0.3}] $top_edge 0.6
via2 $spine_x $rail_y

proc drop_to_rail {x y_from rail} {
    vwire m1 $x $rail $y_from 0.23
    via1 $x $rail
}
drop_to_rail [expr {$x(dummy_left) - $ring}] [expr {$row_y - 5.0}] $rail_y
drop_to_rail [expr {$atb_x - 0.79}] [expr {$atb_y - 1.0}] $rail_y
drop_to_rail [expr {$tails_x - 2.5}] [expr {$tails_y - 15.6}] $rail_y
drop_to_rail [expr {$tails_x + 2.5}] [expr {$tails_y - 15.6}] $rail_y
drop_to_rail [expr {$bias_x - 3.5}] [expr {$bias_y - 15.1}] $rail_y
drop_to_rail [expr {$bias_x + 3.5}] [expr {$bias_y - 15.1}] $rail_y
foreach stub_x {12.0 40.0 56.0} {
    vwire m3 $stub_x [expr {$hold_y + 12.0}] $rail_y 0.5
    via2 $stub_x $rail_y
}

# The stacked rings leave notches in their metal1 sides, so the left side is drawn whole.
set pd_ring_x [expr {$pd_x - 10.715}]
vwire m1 $pd_ring_x [expr {$y_pd(1) - 1.145}] [expr {$y_pd(10) + 1.145}] 0.23
via1 $pd_ring_x 70.0
hwire m2 70.0 $spine_x $pd_ring_x 0.32
via2 $spine_x 70.0

# ---------------------------------------------------------------- label

pin VSS m3 [expr {$spine_x - 0.3}] [expr {$top_edge - 0.6}] [expr {$spine_x + 0.3}] $top_edge
pin IB_DET m3 [expr {$bx(1) - 0.2}] [expr {$top_edge - 0.6}] [expr {$bx(1) + 0.2}] $top_edge
pin VDD m2 [expr {$pd_x - 0.16}] [expr {$top_edge - 0.6}] [expr {$pd_x + 0.16}] $top_edge
pin RFOUT m3 [expr {$right_edge - 0.6}] [expr {$cc_y - 2.0}] $right_edge [expr {$cc_y + 2.0}]
pin ATB m2 [expr {$right_edge - 0.6}] [expr {$track_atb - 0.15}] $right_edge [expr {$track_atb + 0.15}]
pin IB_TEST m2 [expr {$right_edge - 0.6}] [expr {$track_ibtest - 0.15}] $right_edge [expr {$track_ibtest + 0.15}]
pin TSEL m2 [expr {$right_edge - 0.6}] [expr {$track_tsel - 0.15}] $right_edge [expr {$track_tsel + 0.15}]

close_block bukaro_det build/layout
quit -noprompt
