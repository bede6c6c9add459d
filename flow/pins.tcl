# PIN PLACES
# Each edge carries one vector of the co-simulation wrapper with bit 0 at the
# bottom: the outputs on the east edge, which faces the analog level, and the
# inputs on the west edge. Every pin sits on a met3 track, ten tracks apart.
set pin_layer      met3
set pin_pitch      6.80                 ;# ten met3 tracks
set pin_first      14.62                ;# met3 track 21
set pin_size       {0.80 0.30}
set pins_east      {CODE_Q[0] CODE_Q[1] CODE_Q[2] CODE_Q[3] RANGE_Q READY BIAS_ON PARK}
set pins_west      {CODE[0] CODE[1] CODE[2] CODE[3] RANGE EN RST_N CLK}

# PLACEMENT
# Sourced by the floorplan step, where the die is known. place_pin fixes each
# pin, so the later pin placement leaves them where they are.
if {[info commands place_pin] ne ""} {
    set die [ord::get_die_area]
    foreach {edge names x} [list east $pins_east [lindex $die 2] west $pins_west [lindex $die 0]] {
        set y $pin_first
        foreach name $names {
            place_pin -pin_name $name -layer $pin_layer -location [list $x $y] -pin_size $pin_size \
                -force_to_die_boundary
            set y [expr {$y + $pin_pitch}]
        }
    }
}
