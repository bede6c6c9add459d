# SHARED DRAWING PROCEDURES
# Sourced by every cell script after `units microns`. Coordinates are in microns.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {type x y {half 0.16}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Places a cell with its centre at x, y, or its lower-left corner there with anchor "corner",
# and returns its width and height.
proc place {cell name x y {orient 0} {anchor centre}} {
    box values 0 0 0 0
    getcell $cell $orient
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$anchor eq "corner"} {
        move to $x $y
    } else {
        move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    }
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc ring {x1 y1 x2 y2 diff contact} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
        set cx [expr {($a + $c) / 2.0}]
        set cy [expr {($b + $d) / 2.0}]
        if {$c - $a > $d - $b} {
            rect $contact [expr {$a + 0.3}] [expr {$cy - 0.085}] [expr {$c - 0.3}] [expr {$cy + 0.085}]
            rect mcon [expr {$a + 0.3}] [expr {$cy - 0.085}] [expr {$c - 0.3}] [expr {$cy + 0.085}]
        } else {
            rect $contact [expr {$cx - 0.085}] [expr {$b + 0.3}] [expr {$cx + 0.085}] [expr {$d - 0.3}]
            rect mcon [expr {$cx - 0.085}] [expr {$b + 0.3}] [expr {$cx + 0.085}] [expr {$d - 0.3}]
        }
    }
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Writes the top cell to out_dir and prints its bounding box, which the Makefile checks.
proc write_cell {name out_dir} {
    select top cell
    file mkdir $out_dir
    gds write $out_dir/$name.gds
    puts "$name: [box values] um"
    quit -noprompt
}

# GENERATED DEVICES
# A cell script keeps its generated devices in the dict `cells` and their sizes in `sizes`, as
# {type w l fingers thick} by the same key.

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
