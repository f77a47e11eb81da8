# Bukaro cascode LNA (blocks/bukaro_lna.spice)

source [file join [file dirname [info script]] lib draw.tcl]
open_block bukaro_lna

# ---------------------------------------------------------------- input pair

# M1 under M2 at the same finger pitch, so drain1 is a set of straight metal2 straps between
# them, and their guard rings share a side.
set pair_x 60.0
set m1_y 31.5
set m2_y 38.07
set pitch 0.48
set half_row 15.12
place XM1 sky130_fd_pr__nfet_01v8 $pair_x $m1_y w 5 l 0.18 nf 64 min_allc 0
place XM2 sky130_fd_pr__nfet_01v8 $pair_x $m2_y w 5 l 0.15 nf 64 min_allc 0

foreach y [list [expr {$m1_y - 2.775}] [expr {$m1_y + 2.775}] \
        [expr {$m2_y - 2.775}] [expr {$m2_y + 2.775}]] {
    gate_row [expr {$pair_x - $half_row}] [expr {$pair_x + $half_row}] $y
}

# M1: odd strips LSRC down, even strips drain1 up into M2's even strips.
# M2: odd strips LTANK up.
set lsrc_y0 24.0
set lsrc_y1 27.0
set ltank_y0 42.0
set ltank_y1 45.0
for {set k 0} {$k <= 64} {incr k} {
    set x [strip_x $pair_x $pitch 64 $k]
    if {$k % 2} {
        strap $x [expr {$m1_y - 2.2}] [expr {$m1_y + 2.2}] [expr {$lsrc_y0 + 1.0}]
        strap $x [expr {$m2_y - 2.2}] [expr {$m2_y + 2.2}] [expr {$ltank_y0 + 1.5}]
    } else {
        strap $x [expr {$m1_y - 2.2}] [expr {$m1_y + 2.2}] [expr {$m2_y + 2.23}]
        strap $x [expr {$m2_y - 2.2}] [expr {$m2_y + 2.2}] [expr {$m1_y + 2.23}]
    }
}

# The drain1 straps are joined between the devices, where no other strap runs.
rect m2 [expr {$pair_x - 15.5}] [expr {$m1_y + 2.55}] [expr {$pair_x + 15.5}] [expr {$m1_y + 4.05}]

# M1's gate: both rows, each fed from both ends through metal2 and metal3 connectors
set bar_end 18.1
set feed 17.0
rect m1 [expr {$pair_x - $bar_end}] [expr {$m1_y + 2.66}] [expr {$pair_x + $bar_end}] [expr {$m1_y + 3.45}]
rect m1 [expr {$pair_x - $bar_end}] [expr {$m1_y - 3.9}] [expr {$pair_x + $bar_end}] [expr {$m1_y - 2.66}]
set rfin_bar_y0 24.6
set rfin_bar_y1 26.1
foreach side {-1 1} {
    set x0 [expr {$pair_x + $side * $feed - 1.0}]
    set x1 [expr {$pair_x + $side * $feed + 1.0}]
    rect m2 $x0 $rfin_bar_y0 $x1 [expr {$m1_y + 3.45}]
    rect m3 $x0 $rfin_bar_y0 $x1 [expr {$m1_y + 3.45}]
    rect via2 [expr {$x0 + 0.1}] [expr {$rfin_bar_y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$m1_y + 3.35}]
    rect via3 [expr {$x0 + 0.1}] [expr {$rfin_bar_y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$rfin_bar_y1 - 0.1}]
    rect via1 [expr {$x0 + 0.1}] [expr {$m1_y + 2.76}] [expr {$x1 - 0.1}] [expr {$m1_y + 3.35}]
    rect via1 [expr {$x0 + 0.1}] [expr {$m1_y - 3.8}] [expr {$x1 - 0.1}] [expr {$m1_y - 2.76}]
}

# M2's gate: the top row out to the left as IB_CAS
set ibcas_bar_y0 [expr {$m2_y + 2.66}]
set ibcas_bar_y1 [expr {$m2_y + 3.0}]

# ring ties at mid-height on both sides of both devices, out to VSS verticals in metal2
set ring_side 15.93
set vss_offset 19.5
foreach side {-1 1} {
    foreach y [list $m1_y $m2_y] {
        ring_tie [expr {$pair_x + $side * $ring_side}] [expr {$y - 1.5}] [expr {$y + 1.5}]
        rect m1 [expr {$pair_x + $side * ($ring_side - 0.115)}] [expr {$y - 1.0}] \
            [expr {$pair_x + $side * ($vss_offset + 0.5)}] [expr {$y + 1.0}]
        rect via1 [expr {$pair_x + $side * ($vss_offset - 0.3)}] [expr {$y - 0.8}] \
            [expr {$pair_x + $side * ($vss_offset + 0.3)}] [expr {$y + 0.8}]
    }
    set x [expr {$pair_x + $side * $vss_offset}]
    rect m2 [expr {$x - 0.5}] 28.0 [expr {$x + 0.5}] 46.5
    rect m3 [expr {$x - 0.5}] 45.5 [expr {$x + 0.5}] 46.7
    rect via2 [expr {$x - 0.3}] 45.7 [expr {$x + 0.3}] 46.3
}

# ---------------------------------------------------------------- buses

# LSRC: metal2 under the straps, metal3 down into XCex's bottom plates
rect m2 [expr {$pair_x - 15.6}] $lsrc_y0 [expr {$pair_x + 15.6}] $lsrc_y1
rect m3 [expr {$pair_x - 15.6}] 22.0 [expr {$pair_x + 15.6}] $lsrc_y1
rect via2 [expr {$pair_x - 15.4}] [expr {$lsrc_y0 + 0.2}] [expr {$pair_x + 15.4}] [expr {$lsrc_y1 - 0.2}]

# LTANK: metal2 over the straps, up through metal3 to a metal4 bus that runs to the right edge
rect m2 [expr {$pair_x - 15.6}] $ltank_y0 [expr {$pair_x + 15.6}] $ltank_y1
rect m3 [expr {$pair_x - 15.6}] $ltank_y0 [expr {$pair_x + 15.6}] 44.9
rect via2 [expr {$pair_x - 15.4}] [expr {$ltank_y0 + 0.2}] [expr {$pair_x + 15.4}] 44.7
rect via3 [expr {$pair_x - 15.4}] [expr {$ltank_y0 + 0.2}] [expr {$pair_x + 15.4}] 44.7

# ---------------------------------------------------------------- input capacitor

# XCex under M1: bottom plates on LSRC, top plates up to the RFIN bar in metal4
set cex_x $pair_x
set cex_y 12.0
place XCex sky130_fd_pr__cap_mim_m3_1 $cex_x $cex_y w 22.36 l 22.36 nx 2
rect m3 [expr {$cex_x - 24.82}] [expr {$cex_y - 11.38}] [expr {$cex_x + 24.82}] [expr {$cex_y + 11.38}]
foreach plate [list [expr {$cex_x - 13.44}] [expr {$cex_x + 11.98}]] {
    rect m4 [expr {$plate - 2.0}] [expr {$cex_y + 10.9}] [expr {$plate + 2.0}] $rfin_bar_y1
}
rect m4 27.7 $rfin_bar_y0 [expr {$pair_x + $feed + 1.0}] $rfin_bar_y1

# ---------------------------------------------------------------- bias mirror

# XMdiode beside M1 and XMcasrep beside M2, with their fingers: XMdiode's middle strip (dref)
# feeds XMcasrep's outer strips, XMcasrep's middle strip is IB_LNA.
set mirror_x 35.0
place XMdiode sky130_fd_pr__nfet_01v8 $mirror_x $m1_y w 3.2 l 0.18 nf 2 min_allc 0
place XMcasrep sky130_fd_pr__nfet_01v8 $mirror_x $m2_y w 3.2 l 0.15 nf 2 min_allc 0
foreach y [list $m1_y $m2_y] {
    gate_row [expr {$mirror_x - 0.24}] [expr {$mirror_x + 0.24}] [expr {$y - 1.875}]
    gate_row [expr {$mirror_x - 0.24}] [expr {$mirror_x + 0.24}] [expr {$y + 1.875}]
}

set dref_y0 34.4
set dref_y1 34.9
foreach k {0 1 2} {
    set x [strip_x $mirror_x $pitch 2 $k]
    if {$k == 1} {
        strap $x [expr {$m1_y - 1.3}] [expr {$m1_y + 1.3}] $dref_y1
        strap $x [expr {$m2_y - 1.3}] [expr {$m2_y + 1.3}] 42.2
    } else {
        strap $x [expr {$m1_y - 1.3}] [expr {$m1_y + 1.3}] 28.5
        strap $x [expr {$m2_y - 1.3}] [expr {$m2_y + 1.3}] $dref_y0
    }
}
rect m2 [expr {$mirror_x - 0.61}] $dref_y0 [expr {$mirror_x + 0.61}] $dref_y1

# XMdiode's sources to the VSS vertical beside M1
rect m2 [expr {$mirror_x - 0.61}] 28.0 [expr {$pair_x - $vss_offset + 0.5}] 29.0

# rings of the mirror tied with those of M1 and M2
foreach y [list $m1_y $m2_y] {
    ring_tie [expr {$mirror_x + 1.05}] [expr {$y - 1.0}] [expr {$y + 1.0}]
    rect m1 [expr {$mirror_x + 0.935}] [expr {$y - 1.0}] [expr {$pair_x - $vss_offset}] [expr {$y + 1.0}]
}

# IB_CAS: M2's top gate row out to the left, XMcasrep's gate row up into it
set ibcas_x 29.0
rect m1 [expr {$ibcas_x - 0.4}] $ibcas_bar_y0 [expr {$pair_x - 15.0}] $ibcas_bar_y1
rect m1 [expr {$mirror_x - 0.39}] [expr {$m2_y + 1.76}] [expr {$mirror_x + 0.39}] $ibcas_bar_y1
via1 $ibcas_x [expr {($ibcas_bar_y0 + $ibcas_bar_y1) / 2.0}] h

# IB_LNA: XMcasrep's drain and XMdiode's gate row to a metal3 vertical
set iblna_x 31.0
rect m2 [expr {$iblna_x - 0.4}] 41.6 [expr {$mirror_x + 0.13}] 42.4
stack [expr {$iblna_x - 0.4}] 41.6 [expr {$iblna_x + 0.4}] 42.4 2 3
rect m1 [expr {$iblna_x - 0.4}] [expr {$m1_y - 1.99}] [expr {$mirror_x - 0.3}] [expr {$m1_y - 1.76}]
stack [expr {$iblna_x - 0.4}] [expr {$m1_y - 2.3}] [expr {$iblna_x + 0.4}] [expr {$m1_y - 1.5}] 1 3
rect m3 [expr {$iblna_x - 0.4}] 6.3 [expr {$iblna_x + 0.4}] 42.4

# ---------------------------------------------------------------- bias resistors

# XRb from IB_LNA up to the RFIN bar
set rb_x 28.0
set rb_y 10.0
place XRb sky130_fd_pr__res_high_po_0p69 $rb_x $rb_y l 4
stack [expr {$rb_x - 0.3}] [expr {$rb_y + 2.5}] [expr {$rb_x + 0.3}] [expr {$rb_y + 3.7}] 1 4
rect m4 [expr {$rb_x - 0.3}] [expr {$rb_y + 2.5}] [expr {$rb_x + 0.3}] $rfin_bar_y1
via1 $rb_x [expr {$rb_y - 3.0}]

# XRcas in two units in series, joined at the bottom
set rcas_x 18.0
set rcas_y 12.0
place XRcas sky130_fd_pr__res_high_po_0p35 $rcas_x $rcas_y l 16.5 nx 2
set rcas_a [expr {$rcas_x - 0.415}]
set rcas_b [expr {$rcas_x + 0.415}]
rect m1 [expr {$rcas_a - 0.125}] [expr {$rcas_y - 9.5}] [expr {$rcas_b + 0.125}] [expr {$rcas_y - 8.9}]

# XMcasdiode above XRcas: its drain and bottom gate contact on XRcas's vcas_low end
set casdiode_x 18.6
set casdiode_y 26.5
place XMcasdiode sky130_fd_pr__nfet_01v8 $casdiode_x $casdiode_y w 1 l 0.18 nf 1
rect m1 [expr {$casdiode_x - 0.145}] [expr {$casdiode_y + 0.66}] [expr {$casdiode_x + 0.145}] [expr {$casdiode_y + 1.0}]
rect m1 [expr {$rcas_b - 0.125}] [expr {$rcas_y + 10.0}] [expr {$rcas_b + 0.125}] [expr {$casdiode_y - 0.5}]
rect m1 [expr {$casdiode_x + 0.12}] [expr {$casdiode_y - 0.2}] [expr {$casdiode_x + 0.85}] [expr {$casdiode_y + 0.2}]
ring_tie [expr {$casdiode_x + 0.805}] [expr {$casdiode_y - 0.5}] [expr {$casdiode_y + 0.5}]
ring_tie [expr {$casdiode_x - 0.805}] [expr {$casdiode_y - 0.3}] [expr {$casdiode_y + 0.3}]

# XRcas's IB_CAS end up a metal3 vertical to the IB_CAS horizontal
set ibcas_h0 43.6
set ibcas_h1 44.8
rect m1 [expr {$rcas_a - 0.39}] [expr {$rcas_y + 9.5}] [expr {$rcas_a + 0.125}] [expr {$rcas_y + 12.0}]
stack [expr {$rcas_a - 0.7}] [expr {$rcas_y + 11.2}] [expr {$rcas_a + 0.1}] [expr {$rcas_y + 12.0}] 1 3
rect m3 [expr {$rcas_a - 0.7}] [expr {$rcas_y + 11.2}] [expr {$rcas_a + 0.1}] $ibcas_h1
stack [expr {$rcas_a - 0.7}] $ibcas_h0 [expr {$rcas_a + 0.1}] $ibcas_h1 2 3
rect m2 5.0 $ibcas_h0 [expr {$ibcas_x + 0.3}] $ibcas_h1
rect m2 [expr {$ibcas_x - 0.3}] $ibcas_bar_y0 [expr {$ibcas_x + 0.3}] $ibcas_h1

# VSS trunk in metal3 up the left side, with the resistor and diode rings on it
set trunk_x 11.5
rect m3 [expr {$trunk_x - 0.5}] 11.0 [expr {$trunk_x + 0.5}] 74.0
ring_tie [expr {$rcas_x - 1.155}] [expr {$rcas_y - 4.0}] [expr {$rcas_y + 4.0}]
ring_tie [expr {$rb_x - 0.91}] [expr {$rb_y - 3.0}] [expr {$rb_y + 3.0}]
rect m1 [expr {$trunk_x - 0.5}] [expr {$rb_y - 0.5}] [expr {$rb_x - 0.85}] [expr {$rb_y + 0.5}]
stack [expr {$trunk_x - 0.5}] [expr {$rb_y - 0.5}] [expr {$trunk_x + 0.5}] [expr {$rb_y + 0.5}] 1 3
rect m1 [expr {$trunk_x - 0.5}] [expr {$casdiode_y - 0.25}] [expr {$casdiode_x - 0.75}] [expr {$casdiode_y + 0.25}]
stack [expr {$trunk_x - 0.5}] [expr {$casdiode_y - 0.4}] [expr {$trunk_x + 0.5}] [expr {$casdiode_y + 0.4}] 1 3

# IB_LNA along the bottom from the left edge to XRb and the metal3 vertical
rect m2 0.0 6.3 [expr {$iblna_x + 0.4}] 7.7
stack [expr {$iblna_x - 0.4}] 6.3 [expr {$iblna_x + 0.4}] 7.7 2 3

# XMprecharge between XRcas and XRb: IB_LNA down to the IB_LNA bus, RFIN across and up to the
# RFIN bar in metal4, PRECHARGE out to the left edge in metal2
# The generator puts the diffusion from -w/2 - 0.155 to w/2 - 0.155 about the origin, the gate
# contact 0.12 above it and the ring ends 0.63 beyond it.
set pre_x 23.5
set pre_y 18.0
set pre_w 4.0
place XMprecharge sky130_fd_pr__nfet_01v8 $pre_x $pre_y w $pre_w l 0.15 nf 1 topc 1 botc 0 guard 1 viagl 100 viagr 100
set pre_low [expr {$pre_y - $pre_w / 2.0 - 0.155}]
set pre_ring [expr {$pre_y - $pre_w / 2.0 - 0.63}]
set pre_drain [expr {$pre_x - 0.22}]
set pre_source [expr {$pre_x + 0.22}]
vwire m1 $pre_drain [expr {$pre_ring - 0.76}] [expr {$pre_low + 0.1}] 0.23
via1 $pre_drain [expr {$pre_ring - 0.6}]
vwire m2 $pre_drain 7.5 [expr {$pre_ring - 0.6}] 0.26
vwire m1 $pre_source [expr {$pre_ring - 1.46}] [expr {$pre_low + 0.1}] 0.23
via1 $pre_source [expr {$pre_ring - 1.3}]
set pre_stack 25.6
hwire m2 [expr {$pre_ring - 1.3}] $pre_source [expr {$pre_stack + 0.3}] 0.3
stack [expr {$pre_stack - 0.3}] [expr {$pre_ring - 1.6}] [expr {$pre_stack + 0.3}] [expr {$pre_ring - 1.0}] 2 4
rect m4 [expr {$pre_stack - 0.3}] [expr {$pre_ring - 1.6}] [expr {$pre_stack + 0.3}] $rfin_bar_y1
rect m4 [expr {$pre_stack - 0.3}] $rfin_bar_y0 27.7 $rfin_bar_y1
set precharge_y [expr {$pre_y + $pre_w / 2.0 + 1.5}]
vwire m1 $pre_x [expr {$pre_y + $pre_w / 2.0}] [expr {$precharge_y + 0.16}] 0.23
via1 $pre_x $precharge_y
hwire m2 $precharge_y 0.0 [expr {$pre_x + 0.16}] 0.3

# ---------------------------------------------------------------- tank, cascode, bias and supply capacitors

set array_x 76.0
set tank_x 88.71
set tank_y 58.0
set cas_y 83.96
set bias_y 121.9
set dec_y 195.78
place XCtank sky130_fd_pr__cap_mim_m3_1 $tank_x $tank_y w 22.36 l 22.36 nx 4
place XCcas sky130_fd_pr__cap_mim_m3_1 $array_x $cas_y w 22.36 l 22.36 nx 5
place XCbias sky130_fd_pr__cap_mim_m3_1 $array_x $bias_y w 22.36 l 22.36 nx 5 ny 2
place XCdec sky130_fd_pr__cap_mim_m3_1 $array_x $dec_y w 22.36 l 22.36 nx 5 ny 4

# bottom plates: one VSS sheet under the tank, cascode and bias arrays, one damp sheet under XCdec
rect m3 38.47 46.62 138.95 145.26
rect m3 13.05 72.58 38.47 145.26
rect m3 13.05 148.46 138.95 243.1
rect m3 [expr {$trunk_x - 0.5}] 72.6 14.0 74.0

# tank top plates down to the LTANK bus
for {set unit 0} {$unit < 4} {incr unit} {
    set plate [expr {$tank_x + ($unit - 1.5) * 25.42 - 0.73}]
    rect m4 [expr {$plate - 2.0}] 44.5 [expr {$plate + 2.0}] [expr {$tank_y - 10.9}]
}
rect m4 [expr {$pair_x - 15.6}] $ltank_y0 144.0 $ltank_y1

# The other top plates are joined in metal5 along one side of each array. Each plate is brought
# out in metal4 past its edge first, since Magic refuses a via4 over the generator's via3 array.
proc plate_bar {edge direction x0 x1} {
    set outer [expr {$edge + $direction * 2.9}]
    rect m5 $x0 $outer $x1 [expr {$outer - $direction * 2.2}]
    for {set unit 0} {$unit < 5} {incr unit} {
        set plate [expr {76.0 + ($unit - 2) * 25.42 - 0.73}]
        rect m4 [expr {$plate - 1.0}] [expr {$edge - $direction * 0.1}] [expr {$plate + 1.0}] $outer
        rect via4 [expr {$plate - 0.8}] [expr {$outer - $direction * 0.3}] \
            [expr {$plate + 0.8}] [expr {$outer - $direction * 1.9}]
    }
}
plate_bar [expr {$cas_y - 10.985}] -1 5.0 128.0
plate_bar [expr {$bias_y - 11.98 - 10.985}] -1 1.0 128.0
plate_bar [expr {$dec_y + 35.94 + 10.985}] 1 22.0 144.0

# IB_CAS and IB_LNA spines in metal5 down the left side, VDD down the right
rect m5 5.0 $ibcas_h0 7.0 [expr {$cas_y - 12.0}]
stack 5.0 [expr {$ibcas_h0 - 0.2}] 7.0 [expr {$ibcas_h1 + 0.2}] 2 5
rect m5 1.0 6.3 3.0 [expr {$bias_y - 24.0}]
stack 1.0 6.3 3.0 7.7 2 5
rect m5 141.0 30.5 144.0 [expr {$dec_y + 49.8}]

# ---------------------------------------------------------------- tank resistor

# XRp beside the pair: LTANK end up to the metal4 bus, VDD end across to the spine in metal5
set rp_x 100.0
set rp_y 33.0
place XRp sky130_fd_pr__res_high_po_5p73 $rp_x $rp_y l 1
stack [expr {$rp_x - 2.5}] [expr {$rp_y + 1.0}] [expr {$rp_x + 2.5}] [expr {$rp_y + 2.3}] 1 4
rect m4 [expr {$rp_x - 2.5}] [expr {$rp_y + 1.0}] [expr {$rp_x + 2.5}] $ltank_y0
stack [expr {$rp_x - 2.5}] [expr {$rp_y - 2.3}] [expr {$rp_x + 2.5}] [expr {$rp_y - 0.7}] 1 5
rect m5 [expr {$rp_x - 2.5}] [expr {$rp_y - 2.5}] 144.0 [expr {$rp_y - 0.5}]
ring_tie [expr {$rp_x - 3.43}] [expr {$rp_y - 0.3}] [expr {$rp_y + 0.3}]
rect m1 [expr {$pair_x + $vss_offset - 0.5}] [expr {$rp_y - 0.25}] [expr {$rp_x - 3.3}] [expr {$rp_y + 0.25}]
rect via1 [expr {$pair_x + $vss_offset - 0.3}] [expr {$rp_y - 0.15}] [expr {$pair_x + $vss_offset + 0.3}] [expr {$rp_y + 0.15}]

# ---------------------------------------------------------------- damping resistor

# XRdamp left of XCdec: the upper end on the damp sheet, the lower end down to the VSS sheet
set damp_x 6.5
set damp_y 150.0
place XRdamp sky130_fd_pr__res_generic_po $damp_x $damp_y w 8.25 l 1.65
stack [expr {$damp_x - 3.9}] [expr {$damp_y + 1.1}] [expr {$damp_x + 3.9}] [expr {$damp_y + 2.7}] 1 3
rect m3 [expr {$damp_x - 3.9}] [expr {$damp_y + 1.1}] 14.0 [expr {$damp_y + 2.7}]
stack [expr {$damp_x - 3.9}] [expr {$damp_y - 2.7}] [expr {$damp_x + 3.9}] [expr {$damp_y - 1.1}] 1 3
rect m3 [expr {$damp_x - 3.9}] 143.0 [expr {$damp_x + 3.9}] [expr {$damp_y - 1.1}]
rect m3 [expr {$damp_x - 3.9}] 143.0 20.0 145.26
ring_tie [expr {$damp_x - 4.69}] [expr {$damp_y - 0.5}] [expr {$damp_y + 0.5}]

# ---------------------------------------------------------------- label

rect m4 [expr {$cex_x - 15.44}] -1.0 [expr {$cex_x - 11.44}] [expr {$cex_y - 10.9}]
rect m3 [expr {$cex_x + 10.0}] -1.0 [expr {$cex_x + 14.0}] 1.0
rect m3 0.0 60.0 [expr {$trunk_x + 0.5}] 62.0
rect m2 0.0 $ibcas_h0 5.0 $ibcas_h1

pin RFIN m4 [expr {$cex_x - 15.44}] -1.0 [expr {$cex_x - 11.44}] 0.0
pin LSRC m3 [expr {$cex_x + 10.0}] -1.0 [expr {$cex_x + 14.0}] 0.0
pin LTANK m4 142.0 $ltank_y0 144.0 $ltank_y1
pin VDD m5 141.0 243.4 144.0 245.6
pin VSS m3 0.0 60.0 2.0 62.0
pin IB_LNA m2 0.0 6.3 1.0 7.7
pin IB_CAS m2 0.0 $ibcas_h0 1.0 $ibcas_h1
pin PRECHARGE m2 0.0 [expr {$precharge_y - 0.15}] 1.0 [expr {$precharge_y + 0.15}]

close_block bukaro_lna build/layout
quit -noprompt
