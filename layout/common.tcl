# SHARED DRAWING PROCEDURES
# Sourced by every cell script after `units microns`. Coordinates are in microns.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {type x y {half 0.16}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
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
