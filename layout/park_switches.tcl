# DEVICE CELLS
# Gate contacts on top only (botc 0), so the bottom of each device is free for its source bar.
set out_dir build/layout
set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
set cells [dict create \
    switch_x [magic::gencell_makecell $pfet w 4 l 0.5 nf 2 botc 0] \
    switch_z [magic::gencell_makecell $pfet w 4 l 0.5 nf 1 botc 0] \
    switch_y [magic::gencell_makecell $pfet w 1 l 0.5 nf 1 botc 0] \
    stack    [magic::gencell_makecell $pfet w 0.42 l 20 nf 1 botc 0] \
    cap      [magic::gencell_makecell $pfet w 2 l 2 nf 1 botc 0] \
    pbuf     [magic::gencell_makecell $pfet w 0.84 l 0.5 nf 1 botc 0] \
    pdrv     [magic::gencell_makecell $pfet w 2 l 0.5 nf 1 botc 0] \
    nsense   [magic::gencell_makecell $nfet w 0.42 l 8 nf 1 botc 0] \
    nsmall   [magic::gencell_makecell $nfet w 0.42 l 0.5 nf 1 botc 0] \
    nwide    [magic::gencell_makecell $nfet w 1 l 0.5 nf 1 botc 0]]
set sizes {
    switch_x {p 4 0.5 2 1} switch_z {p 4 0.5 1 1} switch_y {p 1 0.5 1 1} stack {p 0.42 20 1 1}
    cap {p 2 2 1 1} pbuf {p 0.84 0.5 1 1} pdrv {p 2 0.5 1 1}
    nsense {n 0.42 8 1 1} nsmall {n 0.42 0.5 1 1} nwide {n 1 0.5 1 1}
}

cellname create park_switches
load park_switches
units microns
source layout/common.tcl

# VDDL SENSE PULL-UP
# Four l=20 devices stacked with shared guard-ring edges, so their rings form one n-tap ladder.
# Series links run on metal2 over the ring edges, alternating right, left, right. The gates meet
# a VDDL line on metal2 off the axis.
set stack_pitch 2.09
set stack_gate_x 5.0
set stack {}
for {set i 0} {$i < 4} {incr i} {
    lappend stack [device stack XSENSEP$i 0 [expr {-$i * $stack_pitch}]]
}
foreach {upper lower k} {0 1 1 1 2 0 2 3 1} {
    set a [lindex $stack $upper]
    set b [lindex $stack $lower]
    set x [strip_x $a $k]
    via1 $x [abs_y $a yc]
    via1 $x [abs_y $b yc]
    vline m2 $x [abs_y $b yc] [abs_y $a yc]
}
foreach g $stack {
    set yg [gate_row $g]
    via1 $stack_gate_x $yg
}
set g0 [lindex $stack 0]
set g3 [lindex $stack 3]
set stack_top [abs_y $g0 ring_top]
set stack_bottom [abs_y $g3 ring_bottom]
set stack_right [dict get $g0 ring_x]

# first source onto the left ring edge
set x [strip_x $g0 0]
set ring_left [expr {-[dict get $g0 ring_x]}]
hline m1 [abs_y $g0 yc] [expr {$ring_left - 0.145}] $x
rect mcon [expr {$ring_left - 0.085}] [expr {[abs_y $g0 yc] - 0.085}] \
    [expr {$ring_left + 0.085}] [expr {[abs_y $g0 yc] + 0.085}]

# SWITCH ARRAY
# Right of the stack. P switches in the left column, N switches mirrored in the right one about
# the array's axis. Each drain leaves on metal2 to the outer edge, each source strip drops to its
# guard-ring bar on VDD, and the gates meet the PARKB_H spine (metal2) on the axis, above the VDD
# spine (metal1). The lowest bar on the P side runs on to the stack's ring ladder.
set switch_x 17.3
set column_x 3.6
set edge_x 6.3
set switch_bottom [expr {$stack_bottom + 1.0}]
set switch_y [expr {$switch_bottom + 10.12 + 2.835}]
set rows {X 0 switch_x XP XN Y -5.06 switch_y YP YN Z -10.12 switch_z OUTP OUTN}
set switch_top [expr {$switch_y + 3.6}]
set via_gate_x 1.4
foreach {row y cell p_net n_net} $rows {
    foreach side {-1 1} net [list $p_net $n_net] {
        set g [device $cell X$net [expr {$switch_x + $side * $column_x}] [expr {$switch_y + $y}]]
        set nf [dict get $g nf]
        set yd [abs_y $g yc]

        # drain, outer strip or the middle one
        set k_drain [expr {$nf == 2 ? 1 : ($side < 0 ? 0 : 1)}]
        set xd [strip_x $g $k_drain]
        via1 $xd $yd
        hline m2 $yd [expr {$switch_x + $side * $edge_x}] $xd
        dict set port_at $net [list m2 [expr {$switch_x + $side * ($edge_x - 0.2)}] $yd]

        # sources onto the bottom ring bar, which runs on to the VDD spine
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k != $k_drain} {strip_to_bar $g $k}
        }
        set yb [abs_y $g ring_bottom]
        set outer [expr {$switch_x + $side * ($column_x + [dict get $g ring_x])}]
        if {$row eq "Z" && $side < 0} {
            set outer [expr {$stack_right - 0.15}]
        }
        ring_bar $yb [expr {min($outer, $switch_x)}] [expr {max($outer, $switch_x)}]

        # gate row inward to the PARKB_H spine
        set yg [gate_row $g]
        set xg [expr {$switch_x + $side * ($column_x - ($nf - 1) / 2.0 * [dict get $g p])}]
        set xv [expr {$switch_x + $side * $via_gate_x}]
        hline m1 $yg $xg $xv 0.115
        via1 $xv $yg
        hline m2 $yg $xv $switch_x
    }
}
vline m1 $switch_x $switch_bottom $switch_top 0.5
dict set port_at VDD [list m1 $switch_x [expr {$switch_top - 0.3}]]
dict set port_at PARKB_H [list m2 $switch_x [expr {$switch_top + 0.3}]]

# SENSE ROW
# The gate capacitor and the PMOS of both inverters sit left of x = 0 in the shared n-well, the NMOS
# right of it, 2.5 um clear of the well. Every device stands on one bottom line, so a single bar per
# side carries the sources and the guard rings.
set row_bar [expr {$stack_bottom - 12.0}]
set gap 0.6
set pmos_row {
    cap   XSENSEC {VDD VDD} SENSE
    pbuf  XBUFP   {VDD SENSEB} SENSE
    pdrv  XDRVP   {VDD SLEEP_H} SENSEB
}
set nmos_row {
    nsense XSENSEN {VSS SENSE} VDDL
    nsmall XBUFN   {VSS SENSEB} SENSE
    nwide  XDRVN   {VSS SLEEP_H} SENSEB
    nwide  XFORCE  {VSS PARKB_H} SLEEP_H
    nwide  XFORCEB {VSS BIAS_H} SLEEP_H
    nsmall XCLAMPS {VSS VCAS} SLEEP_H
    nsmall XCLAMPB {VSS VCAS} BIASB_H
}
set gates {}
set drains {}
proc row {list x_start direction supply} {
    global gap row_bar gates drains
    set x $x_start
    foreach {cell name nets gate} $list {
        set g [geom $cell]
        set half [expr {[dict get $g ring_x] + 0.145}]
        set x [expr {$x + $direction * $half}]
        set g [device $cell $name $x [expr {$row_bar - [dict get $g ring_bottom]}]]
        set x [expr {$x + $direction * ($half + $gap)}]

        foreach k {0 1} net $nets {
            if {$net eq $supply} {
                strip_to_bar $g $k
            } else {
                lappend drains $net [strip_x $g $k] [abs_y $g yc]
            }
        }
        lappend gates $gate [dict get $g x] [gate_row $g]
    }
    return [expr {$x - $direction * $gap}]
}
set pmos_left [row $pmos_row -1.5 -1 VDD]
set nmos_right [row $nmos_row 1.5 1 VSS]
ring_bar $row_bar [expr {$pmos_left - 1.2}] -1.5
ring_bar $row_bar 1.5 $nmos_right
dict set port_at VSS [list m1 [expr {$nmos_right - 0.5}] $row_bar]

# The PMOS bar and the stack's bottom ring both run left to one strap on VDD.
set strap_x [expr {$pmos_left - 1.0}]
ring_bar $stack_bottom [expr {$strap_x - 0.2}] 2.0
vline m1 $strap_x $row_bar $stack_bottom 0.2

# CHANNELS
# Gates rise to metal3 tracks above the row, drains fall to tracks below it, and nets in both
# channels are joined by metal2 lines right of the row.
set top_tracks {PARKB_H VDDL SENSE SENSEB SLEEP_H BIASB_H}
set bottom_tracks {PARKB_H SENSE SENSEB SLEEP_H BIAS_H VCAS}
set track_pitch 1.0
set top_y0 [expr {$row_bar + 10.0}]
set bottom_y0 [expr {$row_bar - 1.3}]
set link_x0 [expr {$nmos_right + 1.0}]
set right_end [expr {$link_x0 + 4 * 0.8 + 1.0}]
set left_end [expr {$strap_x - 1.0}]
foreach net $top_tracks {
    dict set top_y $net [expr {$top_y0 - [lsearch $top_tracks $net] * $track_pitch}]
    hline m3 [dict get $top_y $net] $left_end $right_end 0.25
}
foreach net $bottom_tracks {
    dict set bottom_y $net [expr {$bottom_y0 - [lsearch $bottom_tracks $net] * $track_pitch}]
    hline m3 [dict get $bottom_y $net] $left_end $right_end 0.25
}
foreach {net x y} $gates {
    via1 $x $y
    vline m2 $x $y [dict get $top_y $net]
    via2 $x [dict get $top_y $net]
}
foreach {net x y} $drains {
    via1 $x $y
    vline m2 $x [dict get $bottom_y $net] $y
    via2 $x [dict get $bottom_y $net]
}
set n 0
foreach net {PARKB_H SENSE SENSEB SLEEP_H} {
    set x [expr {$link_x0 + $n * 0.8}]
    vline m2 $x [dict get $bottom_y $net] [dict get $top_y $net]
    via2 $x [dict get $bottom_y $net]
    via2 $x [dict get $top_y $net]
    incr n
}

# stack gates, stack output and the PARKB_H spine into the upper channel
vline m2 $stack_gate_x [dict get $top_y VDDL] [abs_y $g0 gate]
via2 $stack_gate_x [dict get $top_y VDDL]
set x [strip_x $g3 0]
via1 $x [abs_y $g3 yc]
vline m2 $x [dict get $top_y SENSE] [abs_y $g3 yc]
via2 $x [dict get $top_y SENSE]
vline m2 $switch_x [dict get $top_y PARKB_H] [expr {$switch_top + 0.5}]
via2 $switch_x [dict get $top_y PARKB_H]
foreach net {VDDL BIASB_H SLEEP_H} {
    dict set port_at $net [list m3 [expr {$right_end - 0.3}] [dict get $top_y $net]]
}
foreach net {BIAS_H VCAS} {
    dict set port_at $net [list m3 [expr {$right_end - 0.3}] [dict get $bottom_y $net]]
}

# N-WELL
# One n-well on VDD holds every PMOS: the stack, the switch array beside it, and the row's left half.
set well_switch [expr {$column_x + 1.935}]
rect nwell [expr {$switch_x - $well_switch}] [expr {$switch_bottom - 0.475}] \
    [expr {$switch_x + $well_switch}] $switch_top
rect nwell -11.29 [expr {$stack_bottom - 0.475}] 11.29 [expr {$stack_top + 0.475}]
rect nwell 11.0 [expr {$switch_bottom - 0.475}] [expr {$switch_x - 5.0}] [expr {$stack_top + 0.475}]
rect nwell [expr {$pmos_left - 0.5}] [expr {$row_bar - 0.475}] -1.0 $stack_bottom

# PORTS
foreach net {XP XN YP YN OUTP OUTN VCAS PARKB_H BIASB_H BIAS_H SLEEP_H VDDL VDD VSS} {
    lassign [dict get $port_at $net] layer x y
    port_label $net $layer $x $y
}

# OUTPUT
write_cell park_switches $out_dir
