# Bukaro macro top (blocks/bukaro.spice): the drawn leaves and pad cells, wired in straight metal

source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib pad.tcl]

# The leaves are read as drawn and written back unchanged.
gds readonly true
foreach leaf {bukaro_lna bukaro_buf bukaro_det bukaro_ptat bukaro_clamp
              bukaro_pad_rf bukaro_pad_tank bukaro_pad_io bukaro_pad_atb} {
    gds read build/layout/$leaf.gds
}
open_block bukaro

# An instance of a drawn cell with its own origin at (x, y), turned by orient ("" as drawn, 180, h
# mirrors x, v mirrors y).
proc leaf {name cell orient x y} {
    box 0um 0um 0um 0um
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# Bond pad of a supply pin: metal5 and its passivation opening, no devices
proc supply_pad {x0 y0} {
    rect m5 $x0 $y0 [expr {$x0 + 60.0}] [expr {$y0 + 60.0}]
    rect glass [expr {$x0 + 3.0}] [expr {$y0 + 3.0}] [expr {$x0 + 57.0}] [expr {$y0 + 57.0}]
}

# ---------------------------------------------------------------- floorplan

# Die, pad rows and the two supply rings (VSS in metal3 outside, VDD in metal5 inside). Signals
# cross the rings in metal2 and metal4 only.
set die_w 951.0
set south_y 95.0
set north_y 425.0

set ring_w 10.0
set vss_south 100.0
set vdd_south 113.0
set vss_north [expr {$north_y - 15.0}]
set vdd_north [expr {$north_y - 28.0}]
set vss_west 5.0
set vdd_west 18.0
set vss_east [expr {$die_w - 15.0}]
set vdd_east [expr {$die_w - 28.0}]

# Leaves in one row, west to east: detector, follower (mirrored), LNA (mirrored, bias pins east),
# PTAT (its pin bus on its north edge, under the static pads)
set det_x 90.4
set det_y 137.0
set buf_x 217.68
set buf_y 137.0
set lna_x 371.06
set lna_y 140.0
set ptat_x 391.0
set ptat_y 138.0

leaf Xdet bukaro_det "" $det_x $det_y
leaf Xbuf bukaro_buf h $buf_x $buf_y
leaf Xlna bukaro_lna h $lna_x $lna_y
leaf Xptat bukaro_ptat "" $ptat_x $ptat_y

# South pads, turned so that their bond pads face the die edge: the RF pins under their blocks,
# then VDD, the rail clamp and VSS. The slots at 680, 780 and 880 um are kept for the downconverter.
proc south_pad {name cell centre} {
    leaf $name $cell 180 [expr {$centre + 31.5}] $::south_y
}
set rfout_c 40.0
set ltank_c 140.0
set lsrc_c 240.0
set rfin_c 340.0
set vdd_c 440.0
set vss_c 580.0
south_pad Xpad_rfout bukaro_pad_rf $rfout_c
south_pad Xpad_ltank bukaro_pad_tank $ltank_c
south_pad Xpad_lsrc bukaro_pad_rf $lsrc_c
south_pad Xpad_rfin bukaro_pad_rf $rfin_c
supply_pad [expr {$vdd_c - 30.0}] 4.0
supply_pad [expr {$vss_c - 30.0}] 4.0
set clamp_x 473.8
set clamp_y 25.0
leaf Xclamp bukaro_clamp "" $clamp_x $clamp_y

# North pads as drawn: ATB over the detector, the static pins over the PTAT's bus. The slots at
# 40, 240 and 340 um are kept for the downconverter.
proc north_pad {name cell centre} {
    leaf $name $cell "" [expr {$centre - 31.5}] $::north_y
}
set atb_c 140.0
set static_c {trim0 440.0 trim1 540.0 trim2 640.0 tsel 740.0 pd 840.0}
north_pad Xpad_atb bukaro_pad_atb $atb_c
foreach {pin centre} $static_c {
    north_pad Xpad_$pin bukaro_pad_io $centre
}

# ---------------------------------------------------------------- supply rings

rect m3 $vss_west $vss_south [expr {$die_w - 5.0}] [expr {$vss_south + $ring_w}]
rect m3 $vss_west [expr {$vss_north}] [expr {$die_w - 5.0}] [expr {$vss_north + $ring_w}]
rect m3 $vss_west $vss_south [expr {$vss_west + $ring_w}] [expr {$vss_north + $ring_w}]
rect m3 $vss_east $vss_south [expr {$vss_east + $ring_w}] [expr {$vss_north + $ring_w}]

rect m5 $vdd_west $vdd_south [expr {$vdd_east + $ring_w}] [expr {$vdd_south + $ring_w}]
rect m5 $vdd_west $vdd_north [expr {$vdd_east + $ring_w}] [expr {$vdd_north + $ring_w}]
rect m5 $vdd_west $vdd_south [expr {$vdd_west + $ring_w}] [expr {$vdd_north + $ring_w}]
rect m5 $vdd_east $vdd_south [expr {$vdd_east + $ring_w}] [expr {$vdd_north + $ring_w}]

# pad cells to the rings: VSS from the shield in metal1, VDD in metal2, both in the gap beside the pad
foreach {centre cell} [list $rfout_c rf $ltank_c tank $lsrc_c rf $rfin_c rf] {
    set east [expr {$centre + 31.5}]
    rect m1 [expr {$east - 1.6}] 30.0 [expr {$east + 8.0}] 40.0
    rect m1 [expr {$east + 2.0}] 30.0 [expr {$east + 8.0}] [expr {$vss_south + 8.0}]
    stack [expr {$east + 2.0}] [expr {$vss_south + 2.0}] [expr {$east + 8.0}] [expr {$vss_south + 8.0}] 1 3
    if {$cell eq "rf"} {
        rect m2 [expr {$east - 10.0}] 76.0 [expr {$east + 16.0}] 85.0
        set vdd_x0 [expr {$east + 10.0}]
        set vdd_x1 [expr {$east + 16.0}]
        set vdd_from 76.0
    } else {
        set vdd_x0 [expr {$centre - 5.56}]
        set vdd_x1 [expr {$centre + 4.56}]
        set vdd_from 88.0
    }
    rect m2 $vdd_x0 $vdd_from $vdd_x1 [expr {$vdd_south + 8.0}]
    stack $vdd_x0 [expr {$vdd_south + 2.0}] $vdd_x1 [expr {$vdd_south + 8.0}] 2 5
}

foreach centre [concat $atb_c [dict values $static_c]] {
    set west [expr {$centre - 31.5}]
    rect m1 [expr {$west - 8.0}] [expr {$north_y + 40.0}] [expr {$west + 1.6}] [expr {$north_y + 50.0}]
    rect m1 [expr {$west - 8.0}] [expr {$vss_north + 2.0}] [expr {$west - 2.0}] [expr {$north_y + 50.0}]
    stack [expr {$west - 8.0}] [expr {$vss_north + 2.0}] [expr {$west - 2.0}] [expr {$vss_north + 8.0}] 1 3
    if {$centre == $atb_c} {
        # the test bus pad has its VDD on its west side
        rect m2 [expr {$west - 16.0}] [expr {$north_y + 9.0}] [expr {$west + 1.0}] [expr {$north_y + 23.0}]
        rect m2 [expr {$west - 16.0}] [expr {$vdd_north + 2.0}] [expr {$west - 10.0}] [expr {$north_y + 23.0}]
    } else {
        rect m2 [expr {$west - 16.0}] [expr {$north_y - 4.0}] [expr {$west + 20.0}] [expr {$north_y + 1.0}]
        rect m2 [expr {$west - 16.0}] [expr {$vdd_north + 2.0}] [expr {$west - 10.0}] [expr {$north_y + 1.0}]
    }
    stack [expr {$west - 16.0}] [expr {$vdd_north + 2.0}] [expr {$west - 10.0}] [expr {$vdd_north + 8.0}] 2 5
}

# supply pads: VDD straight into its ring in metal5, VSS down to metal3
rect m5 [expr {$vdd_c - 20.0}] 60.0 [expr {$vdd_c + 20.0}] [expr {$vdd_south + $ring_w}]
rect m5 [expr {$vss_c - 20.0}] 60.0 [expr {$vss_c + 20.0}] 72.0
stack [expr {$vss_c - 20.0}] 64.0 [expr {$vss_c + 20.0}] 71.8 3 5
rect m3 [expr {$vss_c - 20.0}] 64.0 [expr {$vss_c + 20.0}] [expr {$vss_south + 1.0}]

# clamp: its VDD trunk up to metal5, its VSS sheet up to the ring
set trunk_x [expr {$clamp_x + 59.75}]
set clamp_top [expr {$clamp_y + 68.5}]
rect m3 [expr {$trunk_x - 0.75}] [expr {$clamp_top - 1.0}] [expr {$trunk_x + 0.75}] [expr {$clamp_top + 2.0}]
stack [expr {$trunk_x - 1.75}] [expr {$clamp_top + 0.5}] [expr {$trunk_x + 1.75}] [expr {$clamp_top + 4.0}] 3 5
rect m5 [expr {$trunk_x - 1.95}] [expr {$clamp_top + 0.3}] [expr {$trunk_x + 1.95}] [expr {$vdd_south + 1.0}]
rect m3 [expr {$clamp_x + 30.0}] [expr {$clamp_y + 60.0}] [expr {$clamp_x + 50.0}] [expr {$vss_south + 1.0}]

# LNA: VDD from its north edge, VSS from its pin down the east side to the ring
set lna_west [expr {$lna_x - 144.0}]
set lna_top [expr {$lna_y + 245.605}]
rect m5 [expr {$lna_x - 80.0}] [expr {$lna_top - 2.0}] [expr {$lna_x - 40.0}] [expr {$vdd_north + 1.0}]
set lna_vss_x [expr {$lna_x + 3.5}]
rect m3 [expr {$lna_x - 1.0}] [expr {$lna_y + 60.0}] [expr {$lna_vss_x + 1.5}] [expr {$lna_y + 62.0}]
rect m3 [expr {$lna_vss_x - 1.5}] [expr {$vss_south + 1.0}] [expr {$lna_vss_x + 1.5}] [expr {$lna_y + 62.0}]

# follower: VDD over to the LNA's metal5 spine, VSS down to the ring
set buf_east [expr {$buf_x - 0.68}]
rect m2 [expr {$buf_east - 1.0}] [expr {$buf_y + 51.0}] [expr {$buf_east + 2.5}] [expr {$buf_y + 53.0}]
stack [expr {$buf_east + 0.5}] [expr {$buf_y + 51.0}] [expr {$buf_east + 2.5}] [expr {$buf_y + 53.0}] 2 5
rect m5 [expr {$buf_east + 0.3}] [expr {$buf_y + 50.5}] [expr {$lna_west + 2.0}] [expr {$buf_y + 53.5}]
# The VSS strap keeps 1.34 um from the follower's MIM (capm.11).
rect m2 [expr {$buf_east - 1.0}] [expr {$buf_y + 24.0}] [expr {$buf_east + 3.1}] [expr {$buf_y + 26.0}]
stack [expr {$buf_east + 1.6}] [expr {$buf_y + 24.0}] [expr {$buf_east + 3.1}] [expr {$buf_y + 26.0}] 2 3
rect m3 [expr {$buf_east + 1.6}] [expr {$vss_south + 1.0}] [expr {$buf_east + 3.1}] [expr {$buf_y + 26.0}]

# detector: VDD pin up to metal5 and north, VSS sheet west to the ring
set det_top [expr {$det_y + 78.0}]
set det_vdd_x [expr {$det_x + 35.0}]
rect m2 [expr {$det_vdd_x - 0.16}] [expr {$det_top - 0.5}] [expr {$det_vdd_x + 0.16}] [expr {$det_top + 1.2}]
stack [expr {$det_vdd_x - 1.5}] [expr {$det_top + 1.0}] [expr {$det_vdd_x + 1.5}] [expr {$det_top + 4.0}] 2 5
rect m5 [expr {$det_vdd_x - 1.7}] [expr {$det_top + 0.8}] [expr {$det_vdd_x + 1.7}] [expr {$vdd_north + 1.0}]
rect m3 [expr {$vss_west + 1.0}] [expr {$det_y + 58.0}] [expr {$det_x + 1.1}] [expr {$det_y + 68.0}]

# PTAT: VSS from its south band in metal4 down to the ring, VDD from its north band in metal5
set ptat_top [expr {$ptat_y + 224.055}]
foreach x {9.0 229.0 469.0} {
    set x0 [expr {$ptat_x + $x}]
    rect m4 $x0 [expr {$ptat_y - 5.0}] [expr {$x0 + 20.0}] [expr {$ptat_y + 4.2}]
    stack $x0 [expr {$ptat_y - 5.0}] [expr {$x0 + 20.0}] [expr {$ptat_y - 1.0}] 3 4
    rect m3 $x0 [expr {$vss_south + 1.0}] [expr {$x0 + 20.0}] [expr {$ptat_y - 1.0}]
}
foreach x {100.0 250.0 400.0} {
    set x0 [expr {$ptat_x + $x}]
    stack $x0 [expr {$ptat_top - 3.2}] [expr {$x0 + 40.0}] [expr {$ptat_top - 0.4}] 4 5
    rect m5 [expr {$x0 - 0.2}] [expr {$ptat_top - 3.4}] [expr {$x0 + 40.2}] [expr {$vdd_north + 1.0}]
}

# ---------------------------------------------------------------- RF routes

# RFIN: one straight metal4 run from the pad's diode stack to M1's gate plate, over a metal1
# shield on VSS. LSRC in metal2 under the rings, into the source plate in metal3.
set rfin_x [expr {$lna_x - 46.56}]
set rf_stack_y [expr {$south_y - 14.5}]
rect m4 [expr {$rfin_x - 2.0}] $rf_stack_y [expr {$rfin_x + 2.0}] [expr {$lna_y - 0.5}]
rect m1 [expr {$rfin_x - 8.5}] [expr {$south_y + 1.0}] [expr {$rfin_x + 8.5}] [expr {$lna_y - 2.0}]
stack [expr {$rfin_x - 8.5}] [expr {$vss_south + 2.0}] [expr {$rfin_x - 3.0}] [expr {$vss_south + 8.0}] 1 3
stack [expr {$rfin_x + 3.0}] [expr {$vss_south + 2.0}] [expr {$rfin_x + 8.5}] [expr {$vss_south + 8.0}] 1 3

set lsrc_from [expr {$lsrc_c + 14.5}]
set lsrc_x [expr {$lna_x - 72.0}]
set rf_lane_low 126.0
set rf_lane_high 131.0
rect m2 [expr {$lsrc_from - 1.5}] $rf_stack_y [expr {$lsrc_from + 1.5}] [expr {$rf_lane_low + 3.0}]
rect m2 [expr {$lsrc_from - 1.5}] $rf_lane_low [expr {$lsrc_x + 2.0}] [expr {$rf_lane_low + 3.0}]
stack [expr {$lsrc_x - 2.0}] $rf_lane_low [expr {$lsrc_x + 2.0}] [expr {$rf_lane_low + 3.0}] 2 3
rect m3 [expr {$lsrc_x - 2.0}] $rf_lane_low [expr {$lsrc_x + 2.0}] [expr {$lna_y - 0.5}]

# LTANK: from the tank pad along the lower lane to the gap between follower and LNA, where the
# LNA's metal4 pin meets the follower's metal3 gate pin
set ltank_from [expr {$ltank_c - 20.5}]
set ltank_x [expr {$lna_west - 5.0}]
set ltank_y [expr {$lna_y + 43.5}]
rect m4 [expr {$ltank_from - 1.5}] $rf_stack_y [expr {$ltank_from + 1.5}] [expr {$rf_lane_low + 3.0}]
rect m4 [expr {$ltank_from - 1.5}] $rf_lane_low [expr {$ltank_x + 1.5}] [expr {$rf_lane_low + 3.0}]
rect m4 [expr {$ltank_x - 1.5}] $rf_lane_low [expr {$ltank_x + 1.5}] [expr {$ltank_y + 1.5}]
rect m4 [expr {$ltank_x - 2.5}] [expr {$ltank_y - 1.5}] [expr {$lna_west + 1.0}] [expr {$ltank_y + 1.5}]
stack [expr {$ltank_x - 2.5}] [expr {$ltank_y - 1.0}] [expr {$ltank_x - 0.5}] [expr {$ltank_y + 1.0}] 3 4
rect m3 [expr {$buf_east - 1.0}] [expr {$ltank_y - 1.0}] [expr {$ltank_x - 0.5}] [expr {$ltank_y + 1.0}]

# RFOUT: from its pad along the upper lane to the gap between detector and follower, where the
# detector's and the follower's metal3 pins are bridged
set rfout_from [expr {$rfout_c + 14.5}]
set det_east [expr {$det_x + 61.0}]
set buf_west [expr {$buf_x - 50.32}]
set rfout_x [expr {$det_east + 8.6}]
set rfout_y [expr {$det_y + 40.0}]
rect m4 [expr {$rfout_from - 1.5}] $rf_stack_y [expr {$rfout_from + 1.5}] [expr {$rf_lane_high + 3.0}]
rect m4 [expr {$rfout_from - 1.5}] $rf_lane_high [expr {$rfout_x + 1.5}] [expr {$rf_lane_high + 3.0}]
rect m4 [expr {$rfout_x - 1.5}] $rf_lane_high [expr {$rfout_x + 1.5}] [expr {$rfout_y + 1.5}]
stack [expr {$rfout_x - 1.0}] [expr {$rfout_y - 1.0}] [expr {$rfout_x + 1.0}] [expr {$rfout_y + 1.0}] 3 4
rect m3 [expr {$det_east - 1.0}] [expr {$rfout_y - 1.0}] [expr {$buf_west + 1.0}] [expr {$rfout_y + 1.0}]

# ---------------------------------------------------------------- bias and static routes

# Each PTAT pin runs up in metal3 from the bus to its own track, then in metal2 along the channel
# over the PTAT (or over the LNA, for the lines to the west) and down in metal4 to its pin.
set bus_x0 [expr {$ptat_x + 311.5}]
proc bus_x {index} {return [expr {$::bus_x0 + 0.8 * $index}]}
set bus_index {TRIM0 0 TRIM1 1 TRIM2 2 TSEL 3 IB_LNA 4 IB_BUF 5 IB_CAS 6 IB_DET 7 IB_TEST 8 PD 9 IB_MIX 10 PRECHARGE 11}
set track {IB_LNA 364.5 PRECHARGE 366.0 IB_CAS 367.5 TRIM0 369.0 TRIM1 370.5 TRIM2 372.0 PD 373.5
           IB_MIX 375.0 IB_BUF 388.0 IB_DET 389.5 IB_TEST 391.0 TSEL 392.5}

# metal4 down to metal2 through a metal3 landing
proc drop {x y} {
    stack [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}] 2 4
}

foreach {net index} $bus_index {
    set x [bus_x $index]
    set y [dict get $track $net]
    vwire m3 $x $ptat_top $y 0.3
    square m3 $x $y 0.15 0.25
    via2 $x $y
}

# a track in metal2 from x0 to x1
proc track_wire {net x0 x1} {
    hwire m2 [dict get $::track $net] $x0 $x1 0.4
}

# LNA bias: down the gap between the LNA and the PTAT, then west into the pins
set lna_bias {IB_LNA {379.0 7.0} PRECHARGE {382.0 21.5} IB_CAS {385.0 44.2}}
foreach {net place} $lna_bias {
    lassign $place x pin_y
    set y [dict get $track $net]
    set bus [bus_x [dict get $bus_index $net]]
    track_wire $net $x $bus
    drop $x $y
    vwire m4 $x [expr {$lna_y + $pin_y}] $y 0.6
    drop $x [expr {$lna_y + $pin_y}]
    hwire m2 [expr {$lna_y + $pin_y}] [expr {$lna_x - 1.0}] $x 0.3
}

# follower and detector lines: west over the LNA, down the gap between detector and follower
set west_lines [list IB_BUF [list [expr {$buf_west - 4.9}] [expr {$buf_y + 46.5}] east] \
                     IB_TEST [list [expr {$det_east + 3.6}] [expr {$det_y + 50.5}] west] \
                     TSEL [list [expr {$det_east + 1.6}] [expr {$det_y + 53.8}] west]]
foreach {net place} $west_lines {
    lassign $place x pin_y side
    set y [dict get $track $net]
    track_wire $net $x [bus_x [dict get $bus_index $net]]
    drop $x $y
    vwire m4 $x $pin_y $y 0.6
    drop $x $pin_y
    if {$side eq "east"} {
        hwire m2 $pin_y $x [expr {$buf_west + 1.0}] 0.3
    } else {
        hwire m2 $pin_y [expr {$det_east - 1.0}] $x 0.3
    }
}

# IB_DET: down onto the detector's north edge
set ibdet_x [expr {$det_x + 3.095}]
set y [dict get $track IB_DET]
track_wire IB_DET $ibdet_x [bus_x [dict get $bus_index IB_DET]]
drop $ibdet_x $y
vwire m4 $ibdet_x [expr {$det_top + 1.5}] $y 0.6
stack [expr {$ibdet_x - 0.35}] [expr {$det_top + 1.15}] [expr {$ibdet_x + 0.35}] [expr {$det_top + 1.85}] 3 4
vwire m3 $ibdet_x [expr {$det_top - 0.5}] [expr {$det_top + 1.5}] 0.4

# IB_MIX: east along its track to a pin on the die's east edge
track_wire IB_MIX [bus_x [dict get $bus_index IB_MIX]] $die_w

# Static pins: each pad's CORE pin up to metal4 under the pad, down across the rings to its track
foreach {pin centre} $static_c {
    set net [string toupper $pin]
    set x [expr {$centre + 0.9}]
    set y [dict get $track $net]
    rect m3 [expr {$x - 1.0}] [expr {$north_y - 3.5}] [expr {$x + 1.0}] [expr {$north_y + 1.0}]
    stack [expr {$x - 1.0}] [expr {$north_y - 3.5}] [expr {$x + 1.0}] [expr {$north_y - 1.5}] 3 4
    vwire m4 $x $y [expr {$north_y - 2.0}] 1.0
    drop $x $y
    track_wire $net $x [bus_x [dict get $bus_index $net]]
}

# ATB: straight down from the pad's diode stack into the gap, west into the detector's pin
set atb_x [expr {$det_east + 6.1}]
set atb_pin_y [expr {$det_y + 47.0}]
vwire m4 $atb_x $atb_pin_y [expr {$north_y + 8.0}] 1.0
drop $atb_x $atb_pin_y
hwire m2 $atb_pin_y [expr {$det_east - 1.0}] $atb_x 0.3

# ---------------------------------------------------------------- label

foreach {net centre} [list RFOUT $rfout_c LTANK $ltank_c LSRC $lsrc_c RFIN $rfin_c] {
    pin $net m5 [expr {$centre - 5.0}] 29.0 [expr {$centre + 5.0}] 39.0
}
pin ATB m5 [expr {$atb_c - 5.0}] [expr {$north_y + 56.0}] [expr {$atb_c + 5.0}] [expr {$north_y + 66.0}]
foreach {pin centre} $static_c {
    set net [string toupper $pin]
    pin $net m5 [expr {$centre - 5.0}] [expr {$north_y + 56.0}] [expr {$centre + 5.0}] [expr {$north_y + 66.0}]
}
pin VDD m5 [expr {$vdd_c - 5.0}] 29.0 [expr {$vdd_c + 5.0}] 39.0
pin VSS m5 [expr {$vss_c - 5.0}] 29.0 [expr {$vss_c + 5.0}] 39.0
pin IB_MIX m2 [expr {$die_w - 1.0}] [expr {[dict get $track IB_MIX] - 0.2}] $die_w [expr {[dict get $track IB_MIX] + 0.2}]

close_block bukaro build/layout
quit -noprompt
