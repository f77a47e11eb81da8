# Bukaro PTAT bias block (blocks/bukaro_ptat.spice)

source [file join [file dirname [info script]] lib draw.tcl]
open_block bukaro_ptat

# ---------------------------------------------------------------- helpers of this block

# A further copy of a generator cell, drawn once per device and parameter set.
proc place_unit {name device x y params} {
    global unit_cells
    set key "$device $params"
    if {[info exists unit_cells($key)]} {
        getcell $unit_cells($key) child 0 0 parent [um $x] [um $y]
        identify $name
        select clear
    } else {
        place $name $device $x $y {*}$params
        set unit_cells($key) [instance list celldef $name]
    }
}

# Offsets of a finger with its guard ring and its gate contacts on one end only, as the
# generator draws them: strips at +-(l/2 + 0.145), ring sides 0.57 beyond the outer strip,
# ring ends at +-(w/2 + 0.655) (pMOS) or +-(w/2 + 0.63) (nMOS). The diffusion sits 0.18 (0.155)
# away from the contacted end, and the contact row 0.14 (0.12) beyond the diffusion.
proc finger {kind w l end} {
    if {$kind eq "p"} {
        set ring [expr {$w / 2.0 + 0.655}]
        set shift 0.18
        set bar [expr {$w / 2.0 + 0.14}]
    } else {
        set ring [expr {$w / 2.0 + 0.63}]
        set shift 0.155
        set bar [expr {$w / 2.0 + 0.12}]
    }
    if {$end eq "bottom"} {
        set low [expr {-$w / 2.0 + $shift}]
        set high [expr {$w / 2.0 + $shift}]
        set bar [expr {-$bar}]
    } else {
        set low [expr {-$w / 2.0 - $shift}]
        set high [expr {$w / 2.0 - $shift}]
    }
    return [dict create strip [expr {$l / 2.0 + 0.145}] side [expr {$l / 2.0 + 0.715}] \
        ring $ring low $low high $high bar $bar bar_half [expr {$l / 2.0 - 0.02}]]
}

# Columns spread evenly: each owner's k-th column goes where (k + 1/2) / count falls.
# An owner may be a pair, which makes one column of two owners.
proc interleave {counts} {
    set keyed {}
    set order 0
    foreach {owner count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $count}] $order \
                [expr {[llength $owner] == 2 ? $owner : [list $owner $owner]}]]
        }
        incr order
    }
    set columns {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend columns [lindex $item 2]
    }
    return $columns
}

# bus: one vertical metal3 line per net east of the rows, reached by horizontal metal2
set bus_stubs {}
proc bus_x {net} {
    global bus_x0 bus_pitch bus_order
    set index [lsearch -exact $bus_order $net]
    if {$index < 0} {error "no bus line for $net"}
    return [expr {$bus_x0 + $index * $bus_pitch}]
}

proc bus_tap {net x y} {
    global bus_low bus_high bus_stubs
    set line [bus_x $net]
    foreach stub $bus_stubs {
        lassign $stub other y_other x_other line_other
        if {$other ne $net && abs($y_other - $y) < 0.49
                && max(min($x, $line), min($x_other, $line_other)) < min(max($x, $line), max($x_other, $line_other)) + 0.5} {
            error "bus: $net at $y runs into $other at $y_other"
        }
    }
    lappend bus_stubs [list $net $y $x $line]
    hwire m2 $y [expr {min($x, $line) - 0.15}] [expr {max($x, $line) + 0.15}]
    via2 $line $y
    if {![info exists bus_low($net)] || $y < $bus_low($net)} {set bus_low($net) $y}
    if {![info exists bus_high($net)] || $y > $bus_high($net)} {set bus_high($net) $y}
}

# One matched group of self-cascode devices. Each column holds one or two bottom fingers (long,
# gate contact below) over as many top fingers (short and wide, gate contact above), and each
# bottom finger's drain drops straight onto its own top finger's source. The top fingers carry
# the owners' mid nodes on metal3 tracks and their drains on metal2 tracks. Owners "dummy"
# (a whole column) and "fill" (the upper slot of the last active column) have every terminal
# on the ring.
proc cascode_group {args} {
    global finger_count
    set options [dict merge {slots 2 gate_column -1 source_lanes {} track_first 0 mids {} \
        mid_slots -1 join_x {} track_top {}} $args]
    dict with options {}
    if {$mid_slots < 0} {set mid_slots [llength $mids]}
    set b [finger $kind [dict get $bottom w] [dict get $bottom l] bottom]
    set t [finger $kind [dict get $top w] [dict get $top l] top]
    set device [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8"}]
    set strip_b [dict get $b strip]
    set side_b [dict get $b side]
    set strip_t [dict get $t strip]
    set ring_b [dict get $b ring]
    set ring_t [dict get $t ring]
    set pitch [expr {2 * $side_b}]
    set dx [expr {$strip_b - $strip_t}]
    set x [expr {$left + $side_b}]
    set y_u $y
    set y_l [expr {$y - 2 * $ring_b}]
    set y_low [expr {$slots == 2 ? $y_l : $y_u}]
    set y_t [expr {$y_low - $ring_b - $ring_t}]
    set bottom_params [list w [dict get $bottom w] l [dict get $bottom l] nf 1 topc 0 botc 1 \
        viagl 100 viagr 100 guard 1]
    set top_params [list w [dict get $top w] l [dict get $top l] nf 1 topc 1 botc 0 viagb 60 \
        gtc 0 guard 1]
    set via_d [dict get $b low]
    set via_s [expr {$y_t + [dict get $t high] - 0.55}]
    if {$track_top eq {}} {
        set track_top [expr {$via_s - max($mid_slots - 1, 0) * 0.72 - 0.65}]
    }
    set line_y [expr {$y_t + [dict get $t bar]}]

    set count [llength $columns]
    set first_active -1
    set last_active -1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $columns $index 0] ne "dummy"} {
            if {$first_active < 0} {set first_active $index}
            set last_active $index
        }
    }
    set last_fill [expr {[lindex $columns $last_active 0] eq "fill"}]

    set index 0
    foreach column $columns {
        set xc [expr {$x + $index * $pitch}]
        for {set slot 0} {$slot < $slots} {incr slot} {
            set owner [lindex $column $slot]
            set s [expr {$slot == 0 ? 1 : -1}]
            set yb [expr {$slot == 0 ? $y_u : $y_l}]
            if {$owner in {dummy fill}} {
                if {$owner eq "fill" && ($slot != 0 || $index != $last_active)} {
                    error "$name: a fill may only stand in the upper slot of the last active column"
                }
                set bottom_name "${name}_${owner}_b${index}_$slot"
                set top_name "${name}_${owner}_t${index}_$slot"
            } else {
                set info [dict get $owners $owner]
                dict incr finger_count [dict get $info bottom]
                set number [dict get $finger_count [dict get $info bottom]]
                set bottom_name "[dict get $info bottom]_$number"
                set top_name "[dict get $info top]_$number"
            }
            place_unit $bottom_name $device $xc $yb $bottom_params
            set xt [expr {$xc + $s * $dx}]
            place_unit $top_name $device $xt $y_t $top_params

            set s_b [expr {$xc - $s * $strip_b}]
            set d_b [expr {$xc + $s * $strip_b}]
            set s_t [expr {$xt + $s * $strip_t}]
            set d_t [expr {$xt - $s * $strip_t}]
            set jump_y [expr {$yb + [dict get $b high] - 0.45}]
            if {$owner in {dummy fill}} {
                foreach strip [list $s_b $d_b] {
                    set ring_x [expr {$strip + ($strip > $xc ? 0.57 : -0.57)}]
                    rect m1 $strip [expr {$jump_y - 0.2}] $ring_x [expr {$jump_y + 0.2}]
                }
                foreach strip [list $s_t $d_t] {
                    set ring_x [expr {$strip + ($strip > $xt ? 0.57 : -0.57)}]
                    rect li $strip [expr {$y_t - 0.15}] $ring_x [expr {$y_t + 0.15}]
                }
                set bar_b [expr {$yb + [dict get $b bar]}]
                set bar_t [expr {$y_t + [dict get $t bar]}]
                rect li [expr {$xc - 0.1}] $bar_b [expr {$xc + 0.1}] [expr {$yb - $ring_b}]
                rect li [expr {$xt - 0.1}] $bar_t [expr {$xt + 0.1}] [expr {$y_t + $ring_t}]
                # a lone contact pad is under metal1's minimum area
                set half [dict get $t bar_half]
                rect m1 [expr {$xt - $half}] [expr {$bar_t - 0.115}] [expr {$xt + $half}] [expr {$bar_t + 0.22}]
                continue
            }

            # source on the ring, or up to its own lane
            set source [dict get $info source]
            if {$source eq $rail} {
                rect m1 $s_b [expr {$jump_y - 0.2}] [expr {$s_b - $s * 0.57}] [expr {$jump_y + 0.2}]
            } else {
                set lane_y [expr {$y_u + $ring_b + 0.67 + [lsearch -exact $source_lanes $source] * 0.8}]
                vwire m1 $s_b [expr {$yb + [dict get $b high] - 0.1}] [expr {$lane_y + 0.16}] 0.23
                via1 $s_b $lane_y
                lappend source_used($source) $s_b
            }

            # bottom drain straight down onto the top source, then the owner's mid track
            set mid [lsearch -exact $mids $owner]
            set drop [expr {$mid < 0 ? $via_s : $via_s - $mid * 0.72}]
            set via_y [expr {$yb + $via_d + 0.37}]
            via1 $d_b $via_y
            via1 $s_t $drop
            vwire m2 $d_b $drop $via_y 0.26
            if {$mid >= 0} {
                via2 $s_t $drop
                lappend mid_used($owner) $s_t
            }

            # top drain onto its track
            set net [dict get $info out]
            set track_y [expr {$track_top - ([lsearch -exact $tracks $net] + $track_first) * 0.5}]
            via1 $d_t $track_y
            lappend track_used($net) $d_t
        }
        incr index
    }

    # gate: a spine down every active column onto one line along the top fingers' contacts
    set x_first [expr {$x + $first_active * $pitch}]
    set x_last [expr {$x + $last_active * $pitch}]
    for {set index $first_active} {$index <= $last_active} {incr index} {
        set xc [expr {$x + $index * $pitch}]
        set spine_top [expr {($index == $last_active && $last_fill ? $y_l : $y_u) + [dict get $b bar]}]
        vwire m1 $xc $line_y $spine_top 0.23
    }
    set line_x0 [expr {$x_first - ($slots == 2 ? $dx + [dict get $t bar_half] : 0.115)}]
    set line_x1 [expr {$x_last + ($last_fill ? 0.115 : $dx + [dict get $t bar_half])}]
    rect m1 $line_x0 [expr {$line_y - 0.115}] $line_x1 [expr {$line_y + 0.115}]

    # Stacked rings leave notches between their metal1 sides, so each side is drawn whole.
    # The two outer sides run on down to the tie line under the top fingers.
    set right [expr {$left + $count * $pitch}]
    set rail_y [expr {$y_u + $ring_b}]
    set tie_y [expr {$y_t - $ring_t}]
    set ring_top [expr {[llength $source_lanes] ? $rail_y + 0.67 : $rail_y}]
    for {set index 0} {$index <= $count} {incr index} {
        set xs [expr {$left + $index * $pitch}]
        set low [expr {($index == 0 || $index == $count) ? $tie_y : $y_low - $ring_b}]
        vwire m1 $xs $low $ring_top 0.23
    }
    hwire m1 $tie_y $left $right 0.3
    if {![llength $source_lanes]} {
        hwire m1 $rail_y $left $right 0.6
    }
    if {$kind eq "p"} {
        rect nwell [expr {$left - 0.3}] [expr {$tie_y - 0.3}] [expr {$right + 0.3}] [expr {$rail_y + 0.3}]
    }

    # mid tracks, carried east to the joiners of a group split over two rows
    set joins {}
    foreach owner $mids {
        set mid [lsearch -exact $mids $owner]
        set mid_y [expr {$via_s - $mid * 0.72}]
        set xs [lsort -real $mid_used($owner)]
        set x1 [lindex $xs end]
        if {$join_x ne {}} {
            set x1 [expr {$join_x + $mid * 0.9}]
            via3 $x1 $mid_y
            dict set joins $owner [list $x1 $mid_y]
        }
        hwire m3 $mid_y [expr {[lindex $xs 0] - 0.25}] [expr {$x1 + 0.25}]
    }

    foreach net $tracks {
        set track_y [expr {$track_top - ([lsearch -exact $tracks $net] + $track_first) * 0.5}]
        bus_tap $net [expr {[lindex [lsort -real $track_used($net)] 0] - 0.16}] $track_y
    }

    foreach net $source_lanes {
        set lane_y [expr {$y_u + $ring_b + 0.67 + [lsearch -exact $source_lanes $net] * 0.8}]
        if {$net eq $rail} {
            for {set index 0} {$index <= $count} {incr index} {
                via1 [expr {$left + $index * $pitch}] $lane_y
            }
            set start $left
        } else {
            set start [lindex [lsort -real $source_used($net)] 0]
        }
        bus_tap $net [expr {$start - 0.16}] $lane_y
    }

    # gate out through a metal3 riser to its lane above the rail
    set xg [expr {$x + $gate_column * $pitch}]
    via1 $xg $line_y h
    via2 $xg $line_y
    vwire m3 $xg $line_y $gate_lane 0.3
    via2 $xg $gate_lane
    bus_tap $gate $xg $gate_lane

    return [dict create left $left right $right rail_y $rail_y tie_y $tie_y y_t $y_t joins $joins]
}

# A single device with its gate contacts on top: every strip runs down in metal1 to its
# net's lane below, the gate up to its lane above, and the ring's sides down to the rail lane.
proc single {name device x bottom w l nf strips gate} {
    global lower_lanes upper_lanes lower_used upper_used
    set kind [expr {[string match *pfet* $device] ? "p" : "n"}]
    set f [finger $kind $w $l top]
    set y [expr {$bottom + [dict get $f ring]}]
    place $name $device $x $y w $w l $l nf $nf topc 1 botc 0 guard 1 viagl 100 viagr 100
    set pitch [expr {$l + 0.29}]
    set low [expr {$y + [dict get $f low]}]
    for {set index 0} {$index <= $nf} {incr index} {
        set net [lindex $strips $index]
        set xs [expr {$x + ($index - $nf / 2.0) * $pitch}]
        set lane_y [lane_y lower $net]
        vwire m1 $xs [expr {$lane_y - 0.16}] [expr {$low + 0.1}] 0.23
        via1 $xs $lane_y
        lappend lower_used($net) $xs
    }
    set bar_y [expr {$y + [dict get $f bar]}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    if {$nf > 1} {
        hwire m1 $bar_y [expr {$first - 0.2}] [expr {$x + ($nf / 2.0 - 0.5) * $pitch + 0.2}] 0.23
    }
    set lane_y [lane_y upper $gate]
    vwire m1 $first $bar_y [expr {$lane_y + 0.16}] 0.23
    via1 $first $lane_y
    lappend upper_used($gate) $first
    set side [expr {$nf / 2.0 * $pitch + 0.57}]
    set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set lane_y [lane_y lower $rail]
    foreach xs [list [expr {$x - $side}] [expr {$x + $side}]] {
        vwire m1 $xs [expr {$lane_y - 0.16}] [expr {$y + [dict get $f ring]}] 0.23
        via1 $xs $lane_y
        lappend lower_used($rail) $xs
    }
    return [expr {$x + $side + 0.115}]
}

proc lane_y {field net} {
    global lower_lanes upper_lanes lower_y0 upper_y0
    set lanes [set ${field}_lanes]
    set index [lsearch -exact $lanes $net]
    if {$index < 0} {error "no $field lane for $net"}
    return [expr {[set ${field}_y0] + $index * 0.5}]
}

# ---------------------------------------------------------------- floorplan

# West edge: VDD and VSS rails in metal3. Rows of matched groups from x_rows, the bus east of
# them, the two resistors east of the bus. Metal4 rails run along the south (VSS) and north
# (VDD) edges.
set vdd_x 2.0
set vss_x 5.5
set x_rows 10.0
set bus_x0 311.5
set bus_pitch 0.8
set bus_order {TRIM0 TRIM1 TRIM2 TSEL IB_LNA IB_BUF IB_CAS IB_DET IB_TEST PD IB_MIX PRECHARGE pb nb nc pi2 pq
    po vcn ds st hold pull sinksum sink sink0 sink1 sink2 source source0 source1 source2 no_cas
    trim0_n trim1_n trim2_n tsel_n det test VDD VSS g2 ns}
set pitch 5.43
set joins_gap 1.0

set band_y(ptat) 52.0
set band_y(sink_b) 90.0
set band_y(sink_a) 107.0
set band_y(mirror_b) 135.0
set band_y(mirror_a) 162.6
set band_y(out_b) 190.2
set band_y(out_a) 217.8

set pmos_bottom {w 2 l 4}
set pmos_top {w 16 l 0.35}
set nmos_bottom {w 1 l 4}
set nmos_top {w 8 l 1}

proc gate_lane {band lane} {
    global band_rail
    return [expr {$band_rail($band) + 0.9 + $lane * 0.8}]
}
foreach band {sink_b sink_a} {set band_rail($band) [expr {$band_y($band) + 1.13}]}
foreach band {mirror_b mirror_a out_b out_a} {set band_rail($band) [expr {$band_y($band) + 1.655}]}

# ---------------------------------------------------------------- output mirrors on po

# Two rows of 52 columns with the reference spread through both. LNA and buffer floors
# alternate, so the two 84 uA copies see the same gradients.
set out_owners {
    XMPo {bottom XMPoa top XMPob out po source VDD}
    lna {bottom XMlna_floora top XMlna_floorb out IB_LNA source VDD}
    buf {bottom XMbuf_floora top XMbuf_floorb out IB_BUF source VDD}
    cas {bottom XMcasa top XMcasb out IB_CAS source VDD}
    det {bottom XMdeta top XMdetb out det source VDD}
    test {bottom XMtesta top XMtestb out test source VDD}
}
set out_mids {XMPo lna buf cas det test}
set out_tracks {po IB_LNA IB_BUF IB_CAS det test}
set out_join [expr {$x_rows + 54 * $pitch + $joins_gap}]
set rows(out_a) [cascode_group name out_a kind p rail VDD gate po bottom $pmos_bottom top $pmos_top \
    left $x_rows y $band_y(out_a) owners $out_owners mids $out_mids tracks $out_tracks \
    columns [concat {{dummy dummy}} [interleave {lna 21 buf 21 XMPo 3 cas 3 det 2 test 2}] {{dummy dummy}}] \
    gate_column 26 gate_lane [gate_lane out_a 0] join_x $out_join]
set rows(out_b) [cascode_group name out_b kind p rail VDD gate po bottom $pmos_bottom top $pmos_top \
    left $x_rows y $band_y(out_b) owners $out_owners mids $out_mids tracks $out_tracks \
    columns [concat {{dummy dummy}} [interleave {lna 21 buf 21 XMPo 2 cas 2 det 3 test 3}] {{dummy dummy}}] \
    gate_column 26 gate_lane [gate_lane out_b 0] join_x $out_join]

# ---------------------------------------------------------------- I2 mirror and DAC sources

# XMPd and the DAC's sources share one unit finger and are spread through two rows.
# 31 and 11 are odd, so one column carries an XMsource finger over a source0 finger.
set source_owners {
    XMPd {bottom XMPda top XMPdb out pi2 source VDD}
    XMsource {bottom XMsourcea top XMsourceb out source source VDD}
    source0 {bottom XMsource0a top XMsource0b out source0 source VDD}
    source1 {bottom XMsource1a top XMsource1b out source1 source VDD}
    source2 {bottom XMsource2a top XMsource2b out source2 source VDD}
}
set source_mids {XMPd XMsource source0 source1 source2}
set source_tracks {pi2 source source0 source1 source2}
set source_join [expr {$x_rows + 32 * $pitch + $joins_gap}]
set rows(mirror_a) [cascode_group name sources_a kind p rail VDD gate pi2 bottom $pmos_bottom top $pmos_top \
    left $x_rows y $band_y(mirror_a) owners $source_owners mids $source_mids mid_slots 5 \
    tracks $source_tracks join_x $source_join \
    columns [concat {{dummy dummy}} [interleave {source2 11 XMsource 7 source1 6 XMPd 3 source0 2 {XMsource source0} 1}] {{dummy dummy}}] \
    gate_column 15 gate_lane [gate_lane mirror_a 0]]
set rows(mirror_b) [cascode_group name sources_b kind p rail VDD gate pi2 bottom $pmos_bottom top $pmos_top \
    left [expr {$x_rows + $pitch}] y $band_y(mirror_b) owners $source_owners mids $source_mids mid_slots 5 \
    tracks $source_tracks join_x $source_join \
    columns [concat {{dummy dummy}} [interleave {source2 11 XMsource 8 source1 5 source0 3 XMPd 2}] {{dummy dummy}}] \
    gate_column 15 gate_lane [gate_lane mirror_b 0]]

# ---------------------------------------------------------------- steered outputs on pq

set east [expr {$source_join + 5 * 0.9 + 1.5}]
cascode_group name steer kind p rail VDD gate pq bottom $pmos_bottom top $pmos_top \
    left $east y $band_y(mirror_a) mid_slots 5 track_first 5 \
    owners {
        XMPq {bottom XMPqa top XMPqb out pq source VDD}
        lna {bottom XMlna_steera top XMlna_steerb out IB_LNA source VDD}
        buf {bottom XMbuf_steera top XMbuf_steerb out IB_BUF source VDD}
    } mids {XMPq lna buf} tracks {pq IB_LNA IB_BUF} \
    columns [concat {{dummy dummy}} [interleave {lna 8 buf 8 XMPq 3}] {{dummy dummy}}] \
    gate_column 10 gate_lane [gate_lane mirror_a 1]

# ---------------------------------------------------------------- core pMOS mirror

# XMP1, XMP2 and XMPc interleaved; XMPcn is the one odd finger, at the east end.
set core [cascode_group name core kind p rail VDD gate pb bottom $pmos_bottom top $pmos_top \
    left $east y $band_y(mirror_b) mid_slots 5 track_first 5 \
    owners {
        XMP1 {bottom XMP1a top XMP1b out nb source VDD}
        XMP2 {bottom XMP2a top XMP2b out pb source VDD}
        XMPc {bottom XMPca top XMPcb out nc source VDD}
        XMPcn {bottom XMPcn_a top XMPcn_b out vcn source VDD}
    } mids {XMP1 XMP2 XMPc} tracks {nb pb nc vcn} \
    columns [concat {{dummy dummy}} [interleave {XMP1 5 XMP2 5 XMPc 5}] {{fill XMPcn} {dummy dummy}}] \
    gate_column 8 gate_lane [gate_lane mirror_b 1]]

# XMPb, the half finger that feeds XMsense, on the same rail
set b_bottom [finger p 1 4 bottom]
set b_y [expr {$band_rail(mirror_b) - [dict get $b_bottom ring]}]
set b_top_y [expr {$b_y - [dict get $b_bottom ring] - 4.655}]
cascode_group name feed kind p rail VDD gate pb bottom {w 1 l 4} top {w 8 l 0.35} slots 1 \
    left [expr {[dict get $core right] + 2.5}] y $b_y \
    owners {XMPb {bottom XMPba top XMPbb out ds source VDD}} tracks {ds} \
    track_top [expr {$b_top_y + 2.5}] columns {XMPb} gate_column 0 gate_lane [gate_lane mirror_b 2]

# ---------------------------------------------------------------- DAC sinks and nMOS copies on nc

set sink_owners {
    XMNc {bottom XMNca top XMNcb out nc source VSS}
    XMsink {bottom XMsinka top XMsinkb out sink source VSS}
    sink0 {bottom XMsink0a top XMsink0b out sink0 source VSS}
    sink1 {bottom XMsink1a top XMsink1b out sink1 source VSS}
    sink2 {bottom XMsink2a top XMsink2b out sink2 source VSS}
    XMNo {bottom XMNoa top XMNob out no_cas source VSS}
}
set sink_mids {XMNc XMsink sink0 sink1 sink2 XMNo}
set sink_tracks {nc sink sink0 sink1 sink2 no_cas}
set sink_join [expr {$x_rows + 36 * $pitch + $joins_gap}]
set rows(sink_a) [cascode_group name sinks_a kind n rail VSS gate nc bottom $nmos_bottom top $nmos_top \
    left $x_rows y $band_y(sink_a) owners $sink_owners mids $sink_mids tracks $sink_tracks \
    join_x $sink_join \
    columns [concat {{dummy dummy}} [interleave {sink2 11 XMsink 9 sink1 6 XMNc 3 sink0 2 XMNo 2 {XMsink sink0} 1}] {{dummy dummy}}] \
    gate_column 17 gate_lane [gate_lane sink_a 0]]
set rows(sink_b) [cascode_group name sinks_b kind n rail VSS gate nc bottom $nmos_bottom top $nmos_top \
    left [expr {$x_rows + $pitch}] y $band_y(sink_b) owners $sink_owners mids $sink_mids tracks $sink_tracks \
    join_x $sink_join \
    columns [concat {{dummy dummy}} [interleave {sink2 11 XMsink 9 sink1 5 XMNc 2 sink0 3 XMNo 3}] {{dummy dummy}}] \
    gate_column 17 gate_lane [gate_lane sink_b 0]]

# code pin pull-downs, half fingers on nc
set pull_bottom [finger n 0.5 4 bottom]
set pull_y [expr {$band_rail(sink_b) - [dict get $pull_bottom ring]}]
set pull_top_y [expr {$pull_y - 3 * [dict get $pull_bottom ring] - 2.63}]
cascode_group name pulls kind n rail VSS gate nc bottom {w 0.5 l 4} top {w 4 l 1} \
    left [expr {$sink_join + 6 * 0.9 + 2.0}] y $pull_y \
    owners {
        pull0 {bottom XMpull0a top XMpull0b out TRIM0 source VSS}
        pull1 {bottom XMpull1a top XMpull1b out TRIM1 source VSS}
        pull2 {bottom XMpull2a top XMpull2b out TRIM2 source VSS}
    } tracks {TRIM0 TRIM1 TRIM2} track_top [expr {$pull_top_y + 0.6}] \
    columns {{pull0 pull1} {fill pull2}} gate_column 0 gate_lane [gate_lane sink_b 1]

# ---------------------------------------------------------------- PTAT pair

# XMN1 and XMN2 (1:8) in one row of single-finger columns, XMN1 at columns 5, 14, 23 and 32
# of 36, so both centroids sit on the middle. XMN2's sources go up to ns.
set ptat_columns {dummy}
for {set index 1} {$index <= 36} {incr index} {
    lappend ptat_columns [expr {$index in {5 14 23 32} ? "XMN1" : "XMN2"}]
}
lappend ptat_columns dummy
set ptat [cascode_group name ptat kind n rail VSS gate nb bottom {w 5 l 2} top {w 40 l 1} slots 1 \
    left $x_rows y $band_y(ptat) source_lanes {VSS ns} \
    owners {
        XMN1 {bottom XMN1a top XMN1b out nb source VSS}
        XMN2 {bottom XMN2a top XMN2b out pb source ns}
    } mids {XMN1 XMN2} tracks {nb pb} columns $ptat_columns \
    gate_column 18 gate_lane [expr {$band_y(ptat) + 3.13 + 2.27}]]

# ---------------------------------------------------------------- single devices

# East of the PTAT pair: every device stands on one line, its strips drop to the lower lanes
# and its gate rises to the upper lanes. The PTAT row's metal2 crosses over their bodies.
set lower_y0 6.3
set lower_lanes {VSS VDD pq source source0 source1 source2 sinksum sink sink0 sink1 sink2
    pull st trim0_n trim1_n trim2_n tsel_n det IB_DET test IB_TEST vcn po no_cas ds pi2 g2 pb}
set device_bottom [expr {$lower_y0 + [llength $lower_lanes] * 0.5 + 0.6}]
set upper_y0 [expr {$device_bottom + 46.2}]
set upper_lanes {VSS VDD TRIM0 TRIM1 TRIM2 TSEL trim0_n trim1_n trim2_n tsel_n vcn g2 ds nb st hold}

# pMOS: DAC source switches, start-up pull-up, inverters, test-bus switches
set x [expr {[dict get $ptat right] + 6.0}]
set pmos_left [expr {$x - 1.5}]
foreach {name w gate source} {
    XMsource_sw 31 VSS source XMsource0_sw 11 trim0_n source0
    XMsource1_sw 22 trim1_n source1 XMsource2_sw 44 TRIM2 source2
} {
    set x [expr {[single $name sky130_fd_pr__pfet_01v8_lvt [expr {$x + 0.9}] $device_bottom $w 0.35 1 [list pq $source] $gate] + 0.6}]
}
set x [expr {[single XMstartup_pull1 sky130_fd_pr__pfet_01v8_lvt [expr {$x + 5.9}] $device_bottom 0.42 10 1 {VDD pull} hold] + 0.6}]
set x [expr {[single XMstartup_pull2 sky130_fd_pr__pfet_01v8_lvt [expr {$x + 5.9}] $device_bottom 0.42 10 1 {pull st} hold] + 0.6}]
foreach {name output input} {XMinvp0 trim0_n TRIM0 XMinvp1 trim1_n TRIM1 XMinvp2 trim2_n TRIM2 XMinvp_tsel tsel_n TSEL} {
    set x [expr {[single $name sky130_fd_pr__pfet_01v8 [expr {$x + 0.8}] $device_bottom 0.84 0.15 1 [list VDD $output] $input] + 0.6}]
}
set x [expr {[single XMdet_swp sky130_fd_pr__pfet_01v8 [expr {$x + 0.8}] $device_bottom 10 0.15 1 {det IB_DET} tsel_n] + 0.6}]
set x [expr {[single XMtest_swp sky130_fd_pr__pfet_01v8 [expr {$x + 0.8}] $device_bottom 10 0.15 1 {test IB_TEST} TSEL] + 0.6}]
set pmos_right [expr {$x + 0.9}]
rect nwell $pmos_left [expr {$device_bottom - 0.3}] $pmos_right [expr {$device_bottom + 46.0}]

# nMOS: DAC sink switches and cascode, cascode bias, output reference cascode, Vgs/R pair,
# start-up sense and injector, inverters, test-bus switches
set x [expr {$pmos_right + 3.0}]
foreach {name w gate source} {
    XMsink_sw 18.5 VDD sink XMsink0_sw 5.5 TRIM0 sink0 XMsink1_sw 11 TRIM1 sink1 XMsink2_sw 22 trim2_n sink2
} {
    set x [expr {[single $name sky130_fd_pr__nfet_01v8 [expr {$x + 0.8}] $device_bottom $w 0.15 1 [list $source sinksum] $gate] + 0.6}]
}
set x [expr {[single XMsink_cas sky130_fd_pr__nfet_01v8 [expr {$x + 2.2}] $device_bottom 10 0.5 4 {sinksum pq sinksum pq sinksum} vcn] + 0.6}]
set x [expr {[single XMNcn sky130_fd_pr__nfet_01v8 [expr {$x + 4.8}] $device_bottom 0.42 8 1 {VSS vcn} vcn] + 0.6}]
set x [expr {[single XMNo_cas sky130_fd_pr__nfet_01v8 [expr {$x + 1.0}] $device_bottom 10 0.5 1 {no_cas po} vcn] + 0.6}]
set x [expr {[single XMsense sky130_fd_pr__nfet_01v8 [expr {$x + 2.2}] $device_bottom 10 0.5 4 {VSS ds VSS ds VSS} g2] + 0.6}]
set x [expr {[single XMfollow sky130_fd_pr__nfet_01v8 [expr {$x + 1.4}] $device_bottom 10 0.5 2 {g2 pi2 g2} ds] + 0.6}]
set x [expr {[single XMstartup_sense sky130_fd_pr__nfet_01v8 [expr {$x + 5.2}] $device_bottom 5 2 4 {VSS st VSS st VSS} nb] + 0.6}]
set x [expr {[single XMstartup_inject sky130_fd_pr__nfet_01v8 [expr {$x + 1.3}] $device_bottom 1 1 1 {VSS pb} st] + 0.6}]
foreach {name output input} {XMinvn0 trim0_n TRIM0 XMinvn1 trim1_n TRIM1 XMinvn2 trim2_n TRIM2 XMinvn_tsel tsel_n TSEL} {
    set x [expr {[single $name sky130_fd_pr__nfet_01v8 [expr {$x + 0.8}] $device_bottom 0.42 0.15 1 [list VSS $output] $input] + 0.6}]
}
set x [expr {[single XMdet_swn sky130_fd_pr__nfet_01v8_lvt [expr {$x + 0.8}] $device_bottom 10 0.15 1 {IB_DET det} TSEL] + 0.6}]
set x [expr {[single XMtest_swn sky130_fd_pr__nfet_01v8_lvt [expr {$x + 0.8}] $device_bottom 10 0.15 1 {IB_TEST test} tsel_n] + 0.6}]

foreach field {lower upper} {
    foreach net [set ${field}_lanes] {
        if {[info exists ${field}_used($net)]} {
            bus_tap $net [expr {[lindex [lsort -real [set ${field}_used($net)]] 0] - 0.16}] [lane_y $field $net]
        }
    }
}

# ---------------------------------------------------------------- resistors

# XR2 and XR1 side by side in the same orientation, each between two dummies, their VSS ends
# on one line, so the ratio that sets the DAC's balance sees one poly.
set res_bottom 5.0
set unit 1.89
set xr2_x [expr {$bus_x0 + [llength $bus_order] * $bus_pitch + 5.0}]
set xr1_x [expr {$xr2_x + 7.5}]
foreach {name x l net} [list XR2 $xr2_x 197 g2 XR1 $xr1_x 35.12 ns] {
    set yc [expr {$res_bottom + $l / 2.0 + 2.645}]
    place $name sky130_fd_pr__res_high_po_1p41 $x $yc l $l nx 3 guard 1 viagt 100 viagb 100
    set pad [expr {$l / 2.0 + 1.0}]
    foreach unit_x [list [expr {$x - $unit}] $x [expr {$x + $unit}]] {
        rect m1 [expr {$unit_x - 0.3}] [expr {$yc - $l / 2.0 - 2.7}] [expr {$unit_x + 0.3}] [expr {$yc - $pad}]
        if {$unit_x != $x} {
            rect m1 [expr {$unit_x - 0.3}] [expr {$yc + $pad}] [expr {$unit_x + 0.3}] [expr {$yc + $l / 2.0 + 2.7}]
        }
    }
    via1 $x [expr {$yc + $pad}]
    bus_tap $net $x [expr {$yc + $pad}]
    foreach stack_x [list [expr {$x - 2.4}] [expr {$x + 2.4}]] {
        vwire m1 $stack_x 2.0 $res_bottom 0.4
        via12 $stack_x 2.4
        via3 $stack_x 2.4
    }
}

# ---------------------------------------------------------------- power-down and precharge, east of XR1

# A row of single devices as above, with its own lanes between the first row's lanes and XR1's
# bus stub. Nets with both a gate and a strip on the row are joined by metal3 risers at its east end.
set east_left [expr {$xr1_x + 6.5}]
set lower_y0 28.0
set lower_lanes {VSS VDD pb pi2 pq po nb nc vcn ds st IB_LNA IB_BUF IB_CAS IB_MIX mix xmmix_mid
    run hold late late_n pulse_n nand_mid PRECHARGE PD early_n early}
set device_bottom [expr {$lower_y0 + [llength $lower_lanes] * 0.5 + 0.6}]
set upper_y0 [expr {$device_bottom + 18.5}]
set upper_lanes {PD run hold late late_n pulse_n po early_n early}
array unset lower_used
array unset upper_used

proc east_device {name device w l nf strips gate} {
    global x device_bottom
    set half [expr {$nf / 2.0 * ($l + 0.29) + 0.57}]
    set x [expr {[single $name $device [expr {$x + $half + 0.23}] $device_bottom $w $l $nf $strips $gate] + 0.6}]
}

# pMOS: power-down pull-ups, wake switches, gates' pMOS halves, mixer copy
set x [expr {$east_left + 1.5}]
set pmos_left $east_left
foreach {name node} {XMoff_pb pb XMoff_i2 pi2 XMoff_pq pq XMoff_po po} {
    east_device $name sky130_fd_pr__pfet_01v8 0.84 0.15 1 [list VDD $node] run
}
east_device XMwake_po sky130_fd_pr__pfet_01v8 2 0.15 1 {po pb} early
east_device XMwake_i2 sky130_fd_pr__pfet_01v8 2 0.15 1 {pi2 pb} early
east_device XMrun_p sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDD run} PD
east_device XMhold_p sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDD hold} run
east_device XMlate_p sky130_fd_pr__pfet_01v8 2 0.15 1 {VDD late_n} late
east_device XMnand_p1 sky130_fd_pr__pfet_01v8 0.42 0.15 1 {VDD pulse_n} run
east_device XMnand_p2 sky130_fd_pr__pfet_01v8 0.42 0.15 1 {VDD pulse_n} late_n
east_device XMpre_p sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDD PRECHARGE} pulse_n
east_device XMearly_p sky130_fd_pr__pfet_01v8 0.42 1 1 {VDD early_n} late
east_device XMearly2_p sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDD early} early_n
east_device XMmixa sky130_fd_pr__pfet_01v8_lvt 4 4 10 {VDD xmmix_mid VDD xmmix_mid VDD xmmix_mid VDD xmmix_mid VDD xmmix_mid VDD} po
set mixb_strips {}
for {set index 0} {$index <= 20} {incr index} {
    lappend mixb_strips [expr {$index % 2 ? "mix" : "xmmix_mid"}]
}
east_device XMmixb sky130_fd_pr__pfet_01v8_lvt 16 0.35 20 $mixb_strips po
set pmos_right [expr {$x + 0.9}]
rect nwell $pmos_left [expr {$device_bottom - 0.3}] $pmos_right [expr {$device_bottom + 18.0}]

# nMOS: power-down pull-downs, gates' nMOS halves, mixer switch
set x [expr {$pmos_right + 3.0}]
foreach {name node} {XMoff_nb nb XMoff_nc nc XMoff_vcn vcn XMoff_ds ds XMoff_st st XMoff_lna IB_LNA
        XMoff_buf IB_BUF XMoff_cas IB_CAS XMoff_mix IB_MIX XMreset late} {
    east_device $name sky130_fd_pr__nfet_01v8 0.42 0.15 1 [list VSS $node] hold
}
east_device XMrun_n sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSS run} PD
east_device XMhold_n sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSS hold} run
east_device XMlate_n sky130_fd_pr__nfet_01v8 0.42 4 1 {VSS late_n} late
east_device XMnand_n1 sky130_fd_pr__nfet_01v8 0.42 0.15 1 {pulse_n nand_mid} run
east_device XMnand_n2 sky130_fd_pr__nfet_01v8 0.42 0.15 1 {nand_mid VSS} late_n
east_device XMpre_n sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSS PRECHARGE} pulse_n
east_device XMearly_n sky130_fd_pr__nfet_01v8 2 0.15 1 {VSS early_n} late
east_device XMearly2_n sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSS early} early_n
east_device XMmix_sw sky130_fd_pr__nfet_01v8 4 0.15 1 {mix IB_MIX} run

# risers joining the gate lanes to the strip lanes
set riser_x [expr {$x + 1.0}]
foreach net $upper_lanes {
    via2 $riser_x [lane_y upper $net]
    via2 $riser_x [lane_y lower $net]
    vwire m3 $riser_x [lane_y lower $net] [lane_y upper $net] 0.3
    lappend upper_used($net) $riser_x
    lappend lower_used($net) $riser_x
    set riser_x [expr {$riser_x + 0.8}]
}
set east_row_right [expr {$riser_x + 0.5}]

# PD pull-down under the row: ten devices stacked with shared guard ring sides, in series
# snaking right and left, PD at the left end of the lowest, VSS at the left end of the highest.
set stack_x [expr {$east_left + 13.0}]
set stack_pitch 2.12
for {set stage 1} {$stage <= 10} {incr stage} {
    set stack_y($stage) [expr {5.6 + ($stage - 1) * $stack_pitch}]
    place XMpdpull$stage sky130_fd_pr__nfet_01v8 $stack_x $stack_y($stage) w 0.55 l 20 nf 1 guard 1 viagl 100
}
set stack_strip 10.145
for {set stage 1} {$stage < 10} {incr stage} {
    set column [expr {$stack_x + ($stage % 2 ? 1 : -1) * $stack_strip}]
    set next [expr {$stage + 1}]
    via1 $column $stack_y($stage)
    via1 $column $stack_y($next)
    vwire m2 $column $stack_y($stage) $stack_y($next) 0.32
}
rect m1 [expr {$stack_x - 10.83}] [expr {$stack_y(10) - 0.15}] [expr {$stack_x - 10.03}] [expr {$stack_y(10) + 0.15}]
set stack_ring [expr {$stack_x - 10.715}]
vwire m1 $stack_ring 2.0 [expr {$stack_y(10) + 1.145}] 0.23
via12 $stack_ring 2.4
via3 $stack_ring 2.4

# PD out to the left and up to its lane
set pd_riser [expr {$stack_x - 11.6}]
via1 [expr {$stack_x - $stack_strip}] $stack_y(1)
hwire m2 $stack_y(1) [expr {$pd_riser - 0.15}] [expr {$stack_x - $stack_strip}] 0.32
via2 $pd_riser $stack_y(1)
vwire m3 $pd_riser $stack_y(1) [lane_y lower PD] 0.3
via2 $pd_riser [lane_y lower PD]
lappend lower_used(PD) $pd_riser

# gates up to the VDD lane
for {set stage 1} {$stage <= 10} {incr stage} {
    via1 $stack_x [expr {$stack_y($stage) - 0.55}] h
    via1 $stack_x [expr {$stack_y($stage) + 0.55}] h
}
# The riser lands on the lane west of the row, clear of the row's own vias.
set gate_top [expr {$stack_y(10) + 1.6}]
set gate_riser [expr {$east_left + 0.6}]
vwire m2 $stack_x [expr {$stack_y(1) - 0.7}] $gate_top 0.32
hwire m2 $gate_top $gate_riser $stack_x 0.32
via2 $gate_riser $gate_top
vwire m3 $gate_riser $gate_top [lane_y lower VDD] 0.3
via2 $gate_riser [lane_y lower VDD]
lappend lower_used(VDD) $gate_riser

# delay resistor above the row: eight 130 um strips in series between two dummies, both ends
# at the bottom (run at strip 1, late at strip 8)
set delay_length 130.0
set delay_x [expr {$east_left + 6.0}]
set delay_y [expr {[lane_y upper po] + 4.5 + $delay_length / 2.0 + 2.6}]
place XRdelay sky130_fd_pr__res_high_po_0p35 $delay_x $delay_y l $delay_length nx 10 \
    guard 1 viagt 100 viagb 100
for {set index 0} {$index < 10} {incr index} {
    set dx($index) [expr {$delay_x + ($index - 4.5) * 0.83}]
}
set delay_top [expr {$delay_y + $delay_length / 2.0 + 1.0}]
set delay_bottom [expr {$delay_y - $delay_length / 2.0 - 1.0}]
proc join_pads {x0 x1 y} {
    rect m1 [expr {$x0 - 0.125}] [expr {$y - 0.3}] [expr {$x1 + 0.125}] [expr {$y + 0.3}]
}
proc pad_to_ring {x y direction length} {
    rect m1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] [expr {$y + $direction * $length}]
}
for {set index 1} {$index < 8} {incr index} {
    join_pads $dx($index) $dx([expr {$index + 1}]) [expr {$index % 2 ? $delay_top : $delay_bottom}]
}
foreach index {0 9} {
    pad_to_ring $dx($index) $delay_top 1 1.7
    pad_to_ring $dx($index) $delay_bottom -1 1.7
}
foreach {index net} {1 run 8 late} {
    via12 $dx($index) $delay_bottom
    vwire m3 $dx($index) [lane_y lower $net] $delay_bottom 0.4
    via2 $dx($index) [lane_y lower $net]
    lappend lower_used($net) $dx($index)
}
# ring to VSS through the bottom edge, down a metal3 line to the VSS lane
set delay_ring_y [expr {$delay_y - $delay_length / 2.0 - 2.6}]
set delay_tie $delay_x
via12 $delay_tie [expr {$delay_ring_y + 0.0}]
vwire m3 $delay_tie [lane_y lower VSS] $delay_ring_y 0.4
via2 $delay_tie [lane_y lower VSS]
lappend lower_used(VSS) $delay_tie

# delay capacitor: one 30 um MIM unit, top plate up to the VDD rail in metal4, bottom plate
# (late) down a metal3 strap to its lane
set cap_x [expr {$delay_x + 45.0}]
set cap_y [expr {$delay_y - $delay_length / 2.0 + 16.0}]
place XCdelay sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 30 l 30
foreach unit {0} {
    set plate [expr {$cap_x - 0.73}]
    rect m4 [expr {$plate - 2.0}] [expr {$cap_y + 14.5}] [expr {$plate + 2.0}] [expr {[dict get $rows(out_a) rail_y] + 1.0}]
}
set cap_strap [expr {$cap_x + 10.0}]
vwire m3 $cap_strap [lane_y lower late] [expr {$cap_y - 15.0}] 1.0
via2 $cap_strap [lane_y lower late]
lappend lower_used(late) $cap_strap

# lanes: bus nets out to their line, the others across their users
set east_bus {VSS VDD pb pi2 pq po nb nc vcn ds st IB_LNA IB_BUF IB_CAS IB_MIX hold PRECHARGE PD}
foreach field {lower upper} {
    foreach net [set ${field}_lanes] {
        if {![info exists ${field}_used($net)]} {continue}
        set xs [lsort -real [set ${field}_used($net)]]
        set y [lane_y $field $net]
        if {$field eq "lower" && $net in $east_bus} {
            bus_tap $net [expr {[lindex $xs end] + 0.16}] $y
        } else {
            hwire m2 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
        }
    }
}
set east_edge [expr {max($east_row_right, $cap_x + 18.0) + 1.0}]

# ---------------------------------------------------------------- supply rails

set north_edge [expr {[dict get $rows(out_a) rail_y] + 4.6}]
set vss_south 0.6
set vss_north 4.2
set vdd_south [expr {$north_edge - 3.6}]

rect m4 0 $vss_south $east_edge $vss_north
rect m4 0 $vdd_south $east_edge $north_edge
vwire m3 $vdd_x $vss_south $north_edge 3.0
vwire m3 $vss_x $vss_south $vdd_south 3.0
foreach offset {-1.0 0 1.0} {
    via3 [expr {$vdd_x + $offset}] [expr {$north_edge - 1.8}]
    via3 [expr {$vss_x + $offset}] 2.4
}

# row rails and tie lines to the west rails
proc west_rail {y net} {
    global vdd_x vss_x x_rows
    set rail_x [expr {$net eq "VDD" ? $vdd_x : $vss_x}]
    hwire m1 $y [expr {$rail_x - 1.3}] [expr {$x_rows + 0.3}] 0.6
    foreach offset {-0.8 0 0.8} {
        via1 [expr {$rail_x + $offset}] $y h
        via2 [expr {$rail_x + $offset}] $y
    }
}
foreach band {out_a out_b mirror_a mirror_b} {
    west_rail $band_rail($band) VDD
}
foreach band {sink_a sink_b} {
    west_rail $band_rail($band) VSS
}
# rails across the gaps between the groups of a band
hwire m1 $band_rail(mirror_a) $x_rows [expr {$east + 1.0}] 0.6
hwire m1 $band_rail(mirror_b) $x_rows [expr {[dict get $core right] + 8.0}] 0.6
hwire m1 $band_rail(sink_b) $x_rows [expr {$sink_join + 6 * 0.9 + 2.5}] 0.6
set ptat_vss [expr {$band_y(ptat) + 3.13 + 0.67}]
hwire m2 $ptat_vss [expr {$vss_x - 1.3}] $x_rows 0.3
via2 $vss_x $ptat_vss

# bus supply lines to the edge rails
foreach {net y} [list VSS 2.4 VDD [expr {$north_edge - 1.8}]] {
    set bus_x [bus_x $net]
    if {$y < $bus_low($net)} {set bus_low($net) $y}
    if {$y > $bus_high($net)} {set bus_high($net) $y}
    via3 $bus_x $y
}

# ---------------------------------------------------------------- joiners of the split groups

foreach {upper lower} {out_a out_b mirror_a mirror_b sink_a sink_b} {
    dict for {owner point} [dict get $rows($upper) joins] {
        lassign $point x y_high
        set y_low [lindex [dict get $rows($lower) joins $owner] 1]
        vwire m4 $x $y_low $y_high 0.3
    }
}

# ---------------------------------------------------------------- bus and labels

set pins {TRIM0 TRIM1 TRIM2 TSEL IB_LNA IB_BUF IB_CAS IB_DET IB_TEST PD IB_MIX PRECHARGE}
foreach net [array names bus_low] {
    set high $bus_high($net)
    if {$net in $pins} {set high $north_edge}
    vwire m3 [bus_x $net] [expr {$bus_low($net) - 0.25}] [expr {$high + 0.25 * ($net ni $pins)}]
}
foreach net $pins {
    set line [bus_x $net]
    pin $net m3 [expr {$line - 0.15}] [expr {$north_edge - 0.6}] [expr {$line + 0.15}] $north_edge
}
pin VDD m4 0 $vdd_south 3.0 $north_edge
pin VSS m4 0 $vss_south 3.0 $vss_north

close_block bukaro_ptat build/layout
quit -noprompt
