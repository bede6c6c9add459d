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

# DEVICE GEOMETRY
# Offsets of the generator's devices from the cell origin: diffusion centre, gate contact row,
# and the guard ring's top and bottom li centre lines. Thick and thin rings sit at other distances.
proc geom {cell} {
    global sizes
    lassign [dict get $sizes $cell] type w l nf thick
    set p [expr {$l + 0.29}]
    if {$thick} {
        lassign [list [expr {$type eq "p" ? 1.015 : 0.965}] 0.655 0.525] top bottom side
    } else {
        lassign [list [expr {$type eq "p" ? 0.835 : 0.785}] 0.475 0.425] top bottom side
    }
    set yc [expr {($bottom - $top) / 2.0}]
    # A thin device's gate contact is moved up off its strips.
    set gate [expr {$yc + $w / 2.0 + ($type eq "p" ? 0.32 : 0.275) + ($thick ? 0 : 0.04)}]
    return [dict create w $w l $l nf $nf p $p yc $yc gate $gate \
        ring_top [expr {$yc + $w / 2.0 + $top}] ring_bottom [expr {$yc - $w / 2.0 - $bottom}] \
        ring_x [expr {$nf * $p / 2.0 + 0.145 + $side}]]
}

# Places a device by its origin, flipped upside down when flip is -1, and returns its geometry.
proc device {cell name x y {flip 1}} {
    global cells
    place [dict get $cells $cell] $name $x $y [expr {$flip > 0 ? 0 : "v"}]
    set g [geom $cell]
    dict set g x $x
    dict set g y $y
    dict set g flip $flip
    return $g
}

proc strip_x {g k} {
    expr {[dict get $g x] + ($k - [dict get $g nf] / 2.0) * [dict get $g p]}
}

proc finger_x {g k} {
    expr {[dict get $g x] + ($k + 0.5 - [dict get $g nf] / 2.0) * [dict get $g p]}
}

proc abs_y {g key} {
    expr {[dict get $g y] + [dict get $g flip] * [dict get $g $key]}
}

# Contacts are cut on a fixed grid, so the metal around them is drawn wider than the rules.
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via via1 $x $y 0.13
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y
}

proc vline {layer x y1 y2 {half 0.16}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {half 0.16}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Metal1 bar with contacts along a guard ring's li line, from x1 to x2.
proc ring_bar {y x1 x2} {
    hline m1 $y $x1 $x2
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Joins the gate contacts of all fingers and returns the y of the gate row.
proc gate_row {g} {
    set y [abs_y $g gate]
    set nf [dict get $g nf]
    if {$nf > 1} {
        hline m1 $y [finger_x $g 0] [finger_x $g [expr {$nf - 1}]] 0.115
    }
    return $y
}

# Source strip to the bar on the guard ring's free side.
proc strip_to_bar {g k} {
    set edge [expr {[dict get $g yc] - [dict get $g w] / 2.0}]
    vline m1 [strip_x $g $k] [abs_y $g ring_bottom] [expr {[dict get $g y] + [dict get $g flip] * $edge}] 0.115
}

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
