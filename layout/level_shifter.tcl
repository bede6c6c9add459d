# DEVICE CELLS
# Gate contacts on one side only (botc 0), so the other side is free for the source bar.
set out_dir build/layout
set cells [dict create \
    pull_up   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w 0.42 l 1 nf 1 botc 0] \
    pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 3 l 0.5 nf 2 botc 0] \
    inv_p     [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 botc 0] \
    inv_n     [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 botc 0]]
# type, w, l, fingers, thick oxide
set sizes {
    pull_up {p 0.42 1 1 1} pull_down {n 3 0.5 2 1} inv_p {p 0.42 0.15 1 0} inv_n {n 0.42 0.15 1 0}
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
# Thin-oxide devices on VDDL, kept 3.2 um clear of the thick-oxide marker around the pull-downs.
# Their drains face each other and meet on metal1, and the INB line rises between them.
set inv_x 1.2
set inv_bar [expr {$down_y - [dict get $down ring_top] - 0.33 - 3.2 - 0.865 - 0.865}]
set p [geom inv_p]
set n [geom inv_n]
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
ring_bar $inv_bar [expr {-$edge_x + 0.5}] [expr {-$inv_x + [dict get $p ring_x]}]
ring_bar $inv_bar [expr {$inv_x - [dict get $n ring_x]}] $edge_x

# The inverter's VSS bar joins the latch's up the right edge.
vline m1 [expr {$edge_x - 0.2}] $inv_bar $down_bar 0.2

# PORTS
dict set port_at OUT [list m3 [expr {$edge_x - 0.3}] $out_track]
dict set port_at OUTB [list m3 [expr {$edge_x - 0.3}] $outb_track]
dict set port_at IN [list m3 [expr {-$edge_x + 0.3}] $in_track]
dict set port_at VDD [list m1 0 $up_bar]
dict set port_at VSS [list m1 [expr {-$edge_x + 0.3}] $down_bar]
dict set port_at VDDL [list m1 [expr {-$edge_x + 0.8}] $inv_bar]
foreach net {IN OUT OUTB VDDL VDD VSS} {
    lassign [dict get $port_at $net] layer x y
    port_label $net $layer $x $y
}

# OUTPUT
write_cell level_shifter $out_dir
