# DEVICE CELLS
# Gate contacts on one side only (botc 0), so the other side is free for the source bar.
set out_dir build/layout
set cells [dict create \
    pull_up   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w 0.42 l 1 nf 1 botc 0] \
    pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 3 l 0.5 nf 2 botc 0] \
    inv_p     [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 botc 0] \
    inv_n     [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 botc 0] \
    mos_cap   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 1 nf 1 botc 0]]
# type, w, l, fingers, thick oxide
set sizes {
    pull_up {p 0.42 1 1 1} pull_down {n 3 0.5 2 1} inv_p {p 0.42 0.15 1 0} inv_n {n 0.42 0.15 1 0}
    mos_cap {p 2 1 1 0}
}

cellname create level_shifter
load level_shifter
units microns
source layout/common.tcl

# LATCH
# Pull-ups on top, pull-downs flipped below them, each pair mirrored about x = 0 with OUTB on the
# left. A pull-up's drain strip sits over its pull-down's middle strip, so one metal2 line joins
# them and rises to the cross-coupled gates' tracks. The source bars (VDD above, VSS below) lie
# between the two rows and leave 2.2 um from the n-well to the pull-downs' taps.
set drain_x 2.2
set up_bar 0.0
set down_bar [expr {$up_bar - 0.475 - 2.2 - 0.145}]
set edge_x 5.6
set up [geom pull_up]
set down [geom pull_down]
set up_y [expr {$up_bar - [dict get $up ring_bottom]}]
set down_y [expr {$down_bar + [dict get $down ring_bottom]}]
set out_track [expr {$up_y + 3.0}]
set outb_track [expr {$up_y + 2.0}]
set in_track [expr {$down_y - [dict get $down ring_top] - 1.0}]
set inb_track [expr {$in_track - 1.5}]
foreach {net y} [list OUT $out_track OUTB $outb_track IN $in_track INB $inb_track] {
    dict set track_y $net $y
}
hline m3 $out_track -$edge_x $edge_x 0.25
hline m3 $outb_track -$edge_x $edge_x 0.25

# IN and INB overlap for 1.7 um only, since every femtofarad between them kicks INB beyond VDDL
# at each input edge.
hline m3 $in_track -$edge_x 1.45 0.25
hline m3 $inb_track -0.25 2.85 0.25

foreach side {-1 1} drain {OUTB OUT} gate_up {OUT OUTB} gate_down {IN INB} {
    set u [device pull_up XPU$drain [expr {$side * ($drain_x + [dict get $up p] / 2.0)}] $up_y]
    set d [device pull_down XPD$drain [expr {$side * $drain_x}] $down_y -1]
    set x [expr {$side * $drain_x}]

    # drains
    via1 $x [abs_y $d yc]
    via1 $x [abs_y $u yc]
    vline m2 $x [abs_y $d yc] [dict get $track_y $drain]
    via2 $x [dict get $track_y $drain]

    # sources
    strip_to_bar $u [expr {$side < 0 ? 0 : 1}]
    strip_to_bar $d 0
    strip_to_bar $d 2

    # gates, the pull-downs' from their outer finger
    set yg [gate_row $u]
    via1 [dict get $u x] $yg
    vline m2 [dict get $u x] $yg [dict get $track_y $gate_up]
    via2 [dict get $u x] [dict get $track_y $gate_up]
    set yg [gate_row $d]
    set xg [finger_x $d [expr {$side < 0 ? 0 : 1}]]
    via1 $xg $yg
    vline m2 $xg [dict get $track_y $gate_down] $yg
    via2 $xg [dict get $track_y $gate_down]
}
set up_edge [expr {$drain_x + [dict get $up p] / 2.0 + [dict get $up ring_x]}]
ring_bar $up_bar -$up_edge $up_edge
ring_bar $down_bar -$edge_x $edge_x
rect nwell [expr {-$up_edge - 0.475}] [expr {$up_bar - 0.475}] [expr {$up_edge + 0.475}] \
    [expr {$up_y + [dict get $up ring_top] + 0.475}]

# INPUT INVERTER
# Thin-oxide devices on VDDL. The MOS capacitors, the tallest of them, are kept 3.2 um clear of the
# thick-oxide marker around the pull-downs, and the inverter sits on the same bar. Its drains face
# each other and meet on metal1, and the INB line rises between them.
set inv_x 1.2
set p [geom inv_p]
set n [geom inv_n]
set c [geom mos_cap]
set inv_bar [expr {$down_y - [dict get $down ring_top] - 0.33 - 3.2 \
    - [dict get $c ring_top] + [dict get $c ring_bottom]}]
set gp [device inv_p XINVP -$inv_x [expr {$inv_bar - [dict get $p ring_bottom]}]]
set gn [device inv_n XINVN $inv_x [expr {$inv_bar - [dict get $n ring_bottom]}]]
set yd [abs_y $gp yc]
hline m1 $yd [strip_x $gp 1] [strip_x $gn 0]
via1 0 $yd
vline m2 0 $yd $inb_track
via2 0 $inb_track
strip_to_bar $gp 0
strip_to_bar $gn 1
foreach g [list $gp $gn] {
    set yg [gate_row $g]
    via1 [dict get $g x] $yg
    vline m2 [dict get $g x] $yg $in_track
    via2 [dict get $g x] $in_track
}

# MOS CAPACITORS
# West of the inverter's PMOS, in one n-well with it. INB's capacitor is the nearer, reached by a
# metal2 line at the drains' height, and IN's lies further out under the IN track, so that IN and
# INB do not run side by side. The generated wells reach 0.265 um past their rings, and the gaps
# between them are filled.
set cap_gap 0.5
set cap_y [expr {$inv_bar - [dict get $c ring_bottom]}]
set capb_x [expr {-$inv_x - [dict get $p ring_x] - $cap_gap - [dict get $c ring_x]}]
set cap_x [expr {$capb_x - 2 * [dict get $c ring_x] - $cap_gap}]
set gcb [device mos_cap XCAPINB $capb_x $cap_y]
set gc [device mos_cap XCAPIN $cap_x $cap_y]
foreach g [list $gcb $gc] {
    strip_to_bar $g 0
    strip_to_bar $g 1
}
set yg [gate_row $gcb]
hline m2 $yd $capb_x 0
vline m2 $capb_x $yd $yg
via1 $capb_x $yg
set yg [gate_row $gc]
via1 $cap_x $yg
vline m2 $cap_x $yg $in_track
via2 $cap_x $in_track
set cap_edge [expr {$cap_x - [dict get $c ring_x]}]
hline m3 $in_track [expr {$cap_x - 0.25}] -$edge_x 0.25
set well_bottom [expr {$inv_bar - 0.265}]
rect nwell $cap_x $well_bottom -$inv_x [expr {$inv_bar + [dict get $p ring_top] - [dict get $p ring_bottom] + 0.265}]
rect nwell $cap_x $well_bottom $capb_x [expr {$cap_y + [dict get $c ring_top] + 0.265}]
ring_bar $inv_bar $cap_edge [expr {-$inv_x + [dict get $p ring_x]}]
ring_bar $inv_bar [expr {$inv_x - [dict get $n ring_x]}] $edge_x

# The inverter's VSS bar joins the latch's up the right edge.
vline m1 [expr {$edge_x - 0.2}] $inv_bar $down_bar 0.2

# PORTS
dict set port_at OUT [list m3 [expr {$edge_x - 0.3}] $out_track]
dict set port_at OUTB [list m3 [expr {$edge_x - 0.3}] $outb_track]
dict set port_at IN [list m3 [expr {-$edge_x + 0.3}] $in_track]
dict set port_at VDD [list m1 0 $up_bar]
dict set port_at VSS [list m1 [expr {-$edge_x + 0.3}] $down_bar]
dict set port_at VDDL [list m1 [expr {$cap_edge + 0.3}] $inv_bar]
foreach net {IN OUT OUTB VDDL VDD VSS} {
    lassign [dict get $port_at $net] layer x y
    port_label $net $layer $x $y
}

# OUTPUT
write_cell level_shifter $out_dir
