# CAPACITOR UNIT AND COUNTS
# The unit side must match w and l of the MIM units in cells/ladder_core.spice.
set unit 25.75
set units_per_half {C1 5 C2 4 C3 1 C4 2}
set cap_nets {C1 {XP XN} C2 {YP YN} C3 {OUTP OUTN} C4 {XP OUTP}}  ;# top and bottom plate, upper row

# TRANSISTORS
set finger_w 8
set gate_l 0.5
set pitch_y 12.4
set out_dir build/layout

# DEVICE CELLS
# The generators draw wrong geometry under `units microns`, so the cells are made first.
set nfet4 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $finger_w l $gate_l nf 4 botc 0]
set nfet2 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $finger_w l $gate_l nf 2 botc 0]
# The top contact covers the west 30% of each plate. Magic counts metal4 over metal3 inside the plate
# as wiring on top of the MIM itself, about 4% of the unit at full coverage.
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit ccov +30]

cellname create ladder_core
load ladder_core
units microns
source layout/common.tcl

# DEVICE WIRING
# Gate and drain leave on metal2 to the left, the source (tied to the tap ring) to the right.
# A device in the lower half is flipped, so its y offsets change sign.
# Returns the exit points of gate, drain and source.
proc wire_fet {x y nf flip} {
    set p 0.79
    set ring [expr {$nf * $p / 2 + 0.655}]
    set xv [expr {$ring + 0.9}]
    set s $flip

    # gate bar over the poly contacts
    rect m1 [expr {$x - $xv - 0.2}] [expr {$y + $s * 4.005}] \
        [expr {$x + ($nf / 2.0 - 0.5) * $p + 0.23}] [expr {$y + $s * 4.235}]
    rect m1 [expr {$x - $xv - 0.2}] [expr {$y + $s * 3.94}] [expr {$x - $xv + 0.2}] [expr {$y + $s * 4.30}]
    rect m2 [expr {$x - $xv - 0.2}] [expr {$y + $s * 3.94}] [expr {$x - $xv + 0.2}] [expr {$y + $s * 4.30}]
    via via1 [expr {$x - $xv}] [expr {$y + $s * 4.12}] 0.13

    # drain stripes onto one metal2 bar
    for {set k 1} {$k < $nf} {incr k 2} {
        set xk [expr {$x + ($k - $nf / 2.0) * $p}]
        rect m1 [expr {$xk - 0.16}] [expr {$y - 0.5}] [expr {$xk + 0.16}] [expr {$y + 0.5}]
        rect via1 [expr {$xk - 0.13}] [expr {$y - 0.4}] [expr {$xk + 0.13}] [expr {$y + 0.4}]
    }
    rect m2 [expr {$x - $xv - 0.2}] [expr {$y - 0.45}] [expr {$xk + 0.2}] [expr {$y + 0.45}]

    # source stripes and the tap ring onto one metal1 bar
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xk [expr {$x + ($k - $nf / 2.0) * $p}]
        rect m1 [expr {$xk - 0.115}] [expr {$y - $s * 4.10}] [expr {$xk + 0.115}] [expr {$y - $s * 4.40}]
    }
    rect m1 [expr {$x - $ring}] [expr {$y - $s * 4.35}] [expr {$x + $xv + 0.2}] [expr {$y - $s * 4.80}]
    rect mcon [expr {$x - $ring + 0.17}] [expr {$y - $s * 4.545}] [expr {$x + $ring - 0.17}] [expr {$y - $s * 4.715}]
    rect m2 [expr {$x + $xv - 0.2}] [expr {$y - $s * 4.35}] [expr {$x + $xv + 0.2}] [expr {$y - $s * 4.80}]
    via via1 [expr {$x + $xv}] [expr {$y - $s * 4.575}] 0.13

    return [list [expr {$x - $xv}] [expr {$y + $s * 4.12}] [expr {$x - $xv}] $y \
                [expr {$x + $xv}] [expr {$y - $s * 4.575}]]
}

# Metal2 stub from a device exit to a vertical metal3 bus, ending on the bus's far edge.
proc stub {x y net} {
    global bus_x bus_y
    set bus [dict get $bus_x $net]
    dict lappend bus_y $net $y
    set far [expr {$bus > $x ? $bus + 0.4 : $bus - 0.4}]
    rect m2 $x [expr {$y - 0.25}] $far [expr {$y + 0.25}]
    via via2 $bus $y
}

# FLOORPLAN
# Columns M1, M2 and M3 from left to right. M2 and M3 are ABBA columns mirrored about y = 0,
# and M1N is the mirror image of M1P. The vertical metal3 buses right of each column carry the
# P net at the first position and the N net at the second.
set col {1 0.0 2 9.2 3 17.6}
set bus_x [dict create \
    XP 4.3 XN 5.7 YP [expr {9.2 + 3.5}] YN [expr {9.2 + 4.9}] OUTP [expr {17.6 + 3.5}] OUTN [expr {17.6 + 4.9}]]
set bus_y [dict create]
set track {OUTP 6.2 XP 4.4 YP 2.6 YN -2.6 XN -4.4 OUTN -6.2}

# cell, name, column, row (in pitches from the axis), gate, drain and source
set devices {
    nfet4 XM1P 1  0.5 INP VDD XP
    nfet4 XM1N 1 -0.5 INN VDD XN
    nfet2 XM2PA 2  1.5 XN XP YP
    nfet2 XM2NA 2  0.5 XP XN YN
    nfet2 XM2NB 2 -0.5 XP XN YN
    nfet2 XM2PB 2 -1.5 XN XP YP
    nfet2 XM3PA 3  1.5 YN YP OUTP
    nfet2 XM3NA 3  0.5 YP YN OUTN
    nfet2 XM3NB 3 -0.5 YP YN OUTN
    nfet2 XM3PB 3 -1.5 YN YP OUTP
}

# DEVICES AND THEIR WIRING
set islands {}
set exits {}
foreach {cell name column row gate drain source} $devices {
    set x [dict get $col $column]
    set y [expr {$row * $pitch_y}]
    set flip [expr {$row > 0 ? 1 : -1}]
    set nf [expr {$cell eq "nfet4" ? 4 : 2}]
    place [set $cell] $name $x $y [expr {$flip > 0 ? 0 : "v"}]
    set half [expr {$nf * 0.395 + 0.835}]
    lappend islands [list [expr {$x - $half}] [expr {$y - 4.895}] [expr {$x + $half}] [expr {$y + 4.895}]]
    lassign [wire_fet $x $y $nf $flip] gx gy dx dy sx sy
    foreach {ex ey net} [list $gx $gy $gate $dx $dy $drain $sx $sy $source] {
        if {[dict exists $bus_x $net]} {
            stub $ex $ey $net
        } else {
            lappend exits $net $ex $ey
        }
    }
}

# WELLS AND TAP RINGS
# One deep n-well under all islands. Its n-well covers everything but the islands and is tied to
# VDD by an n-tap ring, and a p-tap ring on VSS surrounds it.
lassign {-6.4 -27.5 25.4 27.5} dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
foreach island $islands {
    box values {*}$island
    erase nwell
}
ring [expr {$dx1 + 1.35}] [expr {$dy1 + 1.35}] [expr {$dx2 - 1.35}] [expr {$dy2 - 1.35}] nsd nsc
ring [expr {$dx1 - 1.9}] [expr {$dy1 - 1.9}] [expr {$dx2 + 1.9}] [expr {$dy2 + 1.9}] psd psc
set left_edge [expr {$dx1 - 2.9}]
set vdd_x [expr {$dx1 + 1.6}]

# M1 drains to the n-tap ring, M1 gates out to the left edge
foreach {net x y} $exits {
    if {$net eq "VDD"} {
        rect m2 $vdd_x [expr {$y - 0.25}] $x [expr {$y + 0.25}]
        rect m2 [expr {$vdd_x - 0.2}] [expr {$y - 0.25}] [expr {$vdd_x + 0.2}] [expr {$y + 0.25}]
        via via1 $vdd_x $y 0.13
    } else {
        rect m2 $left_edge [expr {$y - 0.25}] $x [expr {$y + 0.25}]
        dict set port_at $net [list m2 [expr {$left_edge + 0.3}] $y]
    }
}

# BUSES AND TRACKS
# Each bus meets its channel track through a metal4 run over the columns.
set channel_x [expr {$dx2 + 3.1}]
set cap_x [expr {$channel_x + 1.5}]
set half_x [expr {$unit / 2.0 + 0.93}]
set half_y [expr {$unit / 2.0 + 0.2}]
set cap_pitch [expr {2 * $half_x + 2.0}]
set half_count 0
foreach {group count} $units_per_half {incr half_count $count}
set channel_end [expr {$cap_x + $half_count * $cap_pitch + 0.5}]

foreach {net y} $track {
    set x [dict get $bus_x $net]
    set ys [concat [dict get $bus_y $net] $y]
    rect m3 [expr {$x - 0.4}] [expr {min(0, [tcl::mathfunc::min {*}$ys]) - 0.4}] \
        [expr {$x + 0.4}] [expr {max(0, [tcl::mathfunc::max {*}$ys]) + 0.4}]
    via via3 $x $y 0.2
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$channel_x + 0.8}] [expr {$y + 0.3}]
    via via3 [expr {$channel_x + 0.4}] $y 0.2
    rect m3 $channel_x [expr {$y - 0.4}] $channel_end [expr {$y + 0.4}]
    dict set port_at $net [list m3 [expr {$channel_x + 1.5}] $y]
}

# CAPACITOR ROWS
# The upper row holds one half of C1, C2 and C3. The lower row holds the other half, rotated by
# 180 degrees with P and N exchanged, so both sides see the same plates and stubs. Each unit drops
# two metal4 stubs into the channel, one from its top plate and one from its bottom-plate contact.
set row_y [expr {6.6 + 1.5 + $half_y}]
set top_stub_x [expr {-0.73 - $unit / 4.0}]
set bottom_stub_x [expr {$half_x - 0.26}]
set upper {}
foreach {group count} $units_per_half {
    if {$group eq "C4"} continue
    for {set i 0} {$i < $count} {incr i} {lappend upper [dict get $cap_nets $group]}
}
set lower [lreverse [string map {P N N P} $upper]]

# C4 QUAD
# The four C4 units close the rows as a common-centroid quad, C4P over C4N in one column and C4N
# over C4P in the next. C4P and C4N set the zeros of the two sides, so they must share a centroid.
set c4p [dict get $cap_nets C4]
set c4n [string map {P N} $c4p]
lappend upper $c4p $c4n
lappend lower $c4n $c4p

proc cap_stub {x y_from net width} {
    global track
    set y [dict get $track $net]
    set w [expr {$width / 2.0}]
    rect m4 [expr {$x - $w}] $y_from [expr {$x + $w}] [expr {$y + ($y_from > $y ? -0.4 : 0.4)}]
    via via3 $x $y 0.2
}

set n 0
foreach nets_up $upper nets_down $lower {
    set x [expr {$cap_x + $half_x + $n * $cap_pitch}]
    place $mim XC_U$n $x $row_y
    place $mim XC_L$n $x [expr {-$row_y}] 180
    lassign $nets_up top bottom
    cap_stub [expr {$x + $top_stub_x}] [expr {$row_y - $unit / 2.0 + 0.7}] $top 1.0
    cap_stub [expr {$x + $bottom_stub_x}] [expr {$row_y - $half_y + 0.3}] $bottom 0.8
    lassign $nets_down top bottom
    cap_stub [expr {$x - $top_stub_x}] [expr {-$row_y + $unit / 2.0 - 0.7}] $top 1.0
    cap_stub [expr {$x - $bottom_stub_x}] [expr {-$row_y + $half_y - 0.3}] $bottom 0.8
    incr n
}

# PORTS
dict set port_at VDD [list m1 [expr {$dx1 + 1.6}] 0]
dict set port_at VSS [list m1 [expr {$dx1 - 1.65}] 0]
foreach net {INP INN XP XN YP YN OUTP OUTN VDD VSS} {
    lassign [dict get $port_at $net] layer x y
    port_label $net $layer $x $y
}

# OUTPUT
write_cell ladder_core $out_dir
