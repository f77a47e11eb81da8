# Bukaro output buffer (blocks/bukaro_buf.spice)

source [file join [file dirname [info script]] lib draw.tcl]
open_block bukaro_buf

# ---------------------------------------------------------------- place

# filter capacitor, two 1 pF units side by side
set cap_x 25.5
set cap_y 12.0
place XCfilt sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 22.36 l 22.36 nx 2

# sink M4 under the follower M3, RFOUT between them
set m4_x 10.0
set m4_y 32.5
place XM4 sky130_fd_pr__nfet_01v8 $m4_x $m4_y w 10 l 0.5 nf 18 viagb 100

set m3_x 10.0
set m3_y 46.5
place XM3 sky130_fd_pr__nfet_01v8 $m3_x $m3_y w 6 l 0.15 nf 11

set rfilt_x 21.0
set rfilt_y 39.5
place XRfilt sky130_fd_pr__res_high_po_0p35 $rfilt_x $rfilt_y l 20 viagb 100

set diode_x 26.0
set diode_y 46.5
place XMdiode sky130_fd_pr__nfet_01v8 $diode_x $diode_y w 6 l 0.5 nf 1 viagr 100

# ---------------------------------------------------------------- rails and buses

set left_edge 0.68
set right_edge 50.32

set vss_y0 24.0
set vss_y1 26.0
rect m2 $left_edge $vss_y0 $right_edge $vss_y1

set vdd_y0 51.0
set vdd_y1 53.0
rect m2 $left_edge $vdd_y0 24.0 $vdd_y1

# RFOUT in metal2 and metal3 between the two arrays, out to the right edge
set rfout_y0 39.0
set rfout_y1 42.0
rect m2 2.3 $rfout_y0 $right_edge $rfout_y1
rect m3 2.3 $rfout_y0 $right_edge $rfout_y1
rect via2 2.5 [expr {$rfout_y0 + 0.2}] 16.0 [expr {$rfout_y1 - 0.2}]
rect via2 23.0 [expr {$rfout_y0 + 0.2}] [expr {$right_edge - 0.2}] [expr {$rfout_y1 - 0.2}]

# ---------------------------------------------------------------- sink M4

# even strips VSS down to the rail, odd strips RFOUT up to the bus
for {set k 0} {$k <= 18} {incr k} {
    set x [strip_x $m4_x 0.79 18 $k]
    if {$k % 2 == 0} {
        strap $x [expr {$m4_y - 4.7}] [expr {$m4_y + 4.7}] [expr {$vss_y0 + 1.0}]
        via1 $x [expr {$m4_y - 5.785}] h
    } else {
        strap $x [expr {$m4_y - 4.7}] [expr {$m4_y + 4.7}] [expr {$rfout_y0 + 1.5}]
    }
}

# gate row to sinkg, then down beside the array to XRfilt and the capacitor plates
set sink_x 19.0
rect m1 3.0 [expr {$m4_y + 5.16}] [expr {$sink_x + 0.2}] [expr {$m4_y + 5.5}]
vwire m1 $sink_x 27.0 [expr {$m4_y + 5.5}] 0.4
hwire m1 28.4 [expr {$sink_x - 0.2}] [expr {$rfilt_x + 0.125}] 0.4
via1 $sink_x 27.2
via2 $sink_x 27.2
vwire m3 $sink_x 24.75 27.45 0.5
via3 $sink_x 25.0

# ---------------------------------------------------------------- follower M3

# even strips RFOUT down to the bus, odd strips VDD up to the rail
for {set k 0} {$k <= 11} {incr k} {
    set x [strip_x $m3_x 0.48 11 $k]
    if {$k % 2 == 0} {
        strap $x [expr {$m3_y - 2.7}] [expr {$m3_y + 2.7}] [expr {$rfout_y1 - 1.0}]
    } else {
        strap $x [expr {$m3_y - 2.7}] [expr {$m3_y + 2.7}] [expr {$vdd_y1 - 1.0}]
    }
}

# The fingers are contacted at alternate ends, so both gate rows are joined to LTANK.
set ltank_x 4.25
rect m1 [expr {$ltank_x - 0.25}] [expr {$m3_y - 3.5}] [expr {$m3_x + 2.545}] [expr {$m3_y - 3.16}]
rect m1 [expr {$ltank_x - 0.25}] [expr {$m3_y + 3.16}] [expr {$m3_x + 2.065}] [expr {$m3_y + 3.5}]
vwire m1 $ltank_x [expr {$m3_y - 3.5}] [expr {$m3_y + 3.5}] 0.5
via1 $ltank_x $m3_y
rect m2 $left_edge [expr {$m3_y - 1.0}] [expr {$ltank_x + 0.16}] [expr {$m3_y + 1.0}]
rect m3 $left_edge [expr {$m3_y - 1.0}] 3.2 [expr {$m3_y + 1.0}]
rect via2 1.0 [expr {$m3_y - 0.7}] 2.9 [expr {$m3_y + 0.7}]

# substrate tie of M3's ring through M4's, under the RFOUT bus
rect li [expr {$m3_x - 0.5}] [expr {$m4_y + 5.7}] [expr {$m3_x + 0.5}] [expr {$m3_y - 3.7}]

# ---------------------------------------------------------------- sink mirror

# XMdiode: gate row to the left strip (IB_BUF), right strip to the ring (VSS)
set diode_drain [expr {$diode_x - 0.395}]
set diode_source [expr {$diode_x + 0.395}]
rect m1 [expr {$diode_x - 0.51}] [expr {$diode_y + 2.9}] $diode_x [expr {$diode_y + 3.39}]
rect m1 [expr {$diode_x + 0.28}] [expr {$diode_y - 0.2}] [expr {$diode_x + 0.95}] [expr {$diode_y + 0.2}]

# IB_BUF: XRfilt's top end to the diode, and out to the right edge in metal2
set ibbuf_y 50.5
hwire m1 $ibbuf_y [expr {$rfilt_x - 0.125}] $diode_x
rect m1 [expr {$diode_x - 0.51}] [expr {$diode_y + 3.39}] $diode_x [expr {$ibbuf_y + 0.15}]
via1 $diode_drain $diode_y
hwire m2 $diode_y $diode_drain $right_edge

# VSS: the diode's ring and XRfilt's ring to the rail
set tie_x 27.8
rect m1 [expr {$diode_x + 0.95}] [expr {$diode_y - 1.5}] [expr {$tie_x + 0.2}] [expr {$diode_y + 1.5}]
vwire m1 $tie_x [expr {$vss_y0 + 0.8}] [expr {$diode_y + 1.5}] 0.4
via1 $tie_x [expr {$vss_y0 + 1.0}]
vwire m1 $rfilt_x [expr {$vss_y0 + 0.8}] [expr {$rfilt_y - 12.6}] 0.4
via1 $rfilt_x [expr {$vss_y0 + 1.0}]

# ---------------------------------------------------------------- filter capacitor

# Top plates (sinkg) are joined in metal4 above the array, clear of the bottom plate strips.
# The sinkg drop in metal3 keeps 1.34 um from the MIM (capm.11).
set left_plate [expr {$cap_x - 13.44}]
set right_plate [expr {$cap_x + 11.98}]
rect m4 [expr {$left_plate - 1.0}] [expr {$cap_y + 10.9}] [expr {$left_plate + 1.0}] 25.4
rect m4 [expr {$right_plate - 1.0}] [expr {$cap_y + 10.9}] [expr {$right_plate + 1.0}] 25.4
rect m4 [expr {$left_plate - 1.0}] 24.6 [expr {$right_plate + 1.0}] 25.4

# bottom plates up to the VSS rail
foreach stub_x {5.0 45.0} {
    rect m3 [expr {$stub_x - 1.0}] [expr {$cap_y + 11.0}] [expr {$stub_x + 1.0}] $vss_y1
    rect via2 [expr {$stub_x - 0.8}] [expr {$vss_y0 + 0.2}] [expr {$stub_x + 0.8}] [expr {$vss_y1 - 0.2}]
}

# ---------------------------------------------------------------- label

pin VSS m2 $left_edge $vss_y0 [expr {$left_edge + 2.0}] $vss_y1
pin VDD m2 $left_edge $vdd_y0 [expr {$left_edge + 2.0}] $vdd_y1
pin LTANK m3 $left_edge [expr {$m3_y - 1.0}] 3.2 [expr {$m3_y + 1.0}]
pin RFOUT m3 [expr {$right_edge - 2.0}] $rfout_y0 $right_edge $rfout_y1
pin IB_BUF m2 [expr {$right_edge - 2.0}] [expr {$diode_y - 0.15}] $right_edge [expr {$diode_y + 0.15}]

close_block bukaro_buf build/layout
quit -noprompt
