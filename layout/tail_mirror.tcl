# MIRROR ARRAY
# Row positions run from -17 to 17 at the finger pitch, T above the axis and B below it. The B row
# is the T row turned by 180 degrees, so a finger at (T, i) has its image at (B, -i).
set pitch_x 2.85
set row_y 1.0
set ends 17
set ref_fingers {T -1 T 0 T 1 B -1 B 1}
# bit of the unit pair at |i| = 2 to 16
set slot_bits {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set out_dir build/layout

# DEVICE CELLS
# The generators draw wrong geometry under `units microns`, so the cells are made first.
proc fet {model w l nf} {
    magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 1 topc 0 botc 1
}
set finger [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 2 nf 1 guard 0 topc 0 botc 1]
set cell(cas) [fet nfet_g5v0d10v5 10 0.5 4]
set cell(refcas) [fet nfet_g5v0d10v5 5 1 1]
set cell(biascas) [fet nfet_g5v0d10v5 2 1 1]
set cell(biasen) [fet nfet_g5v0d10v5 1 2 1]
set cell(vcas) [fet nfet_g5v0d10v5 0.8 4 1]
set cell(sleep) [fet nfet_g5v0d10v5 0.42 0.5 1]
set cell(hvdiode) [fet pfet_g5v0d10v5 1 4 1]
set cell(hvoff) [fet pfet_g5v0d10v5 0.42 0.5 1]
set cell(invp) [fet pfet_01v8 0.42 0.15 1]
set cell(invn) [fet nfet_01v8 0.42 0.15 1]
set cell(mos_cap) [fet nfet_01v8 2 2 1]
set cell(on) [fet nfet_01v8 1 0.5 1]
set cell(off) [fet nfet_01v8 0.42 0.5 1]
set cell(sink) [fet nfet_01v8 1 2 2]
set cell(shunt) [fet nfet_01v8 1 2 44]
set cell(biaslow) [fet nfet_01v8 5.25 2 16]

cellname create tail_mirror
load tail_mirror
units microns
source layout/common.tcl

# PLACING AND WIRING
# Every terminal drops a metal2 stub onto the metal3 track of its net in the bank of its band.
# Bands never share a y range, so stubs at one x never meet. Metal4 risers join a net's tracks
# across banks.
set terms {}

# Array bank, over both rows; the others are filled in below their bands.
set banks [dict create \
    A [list -2.45 VBN -1.75 GATE0 -1.05 GATE1 -0.35 DN 0.35 DP 1.05 GATE2 1.75 GATE3 2.45 VSS] \
    K [list] T [list] R [list]]

proc track_y {bank net} {
    global banks
    dict get [lreverse [dict get $banks $bank]] $net
}

proc term {bank net x y} {
    global terms
    lappend terms [list $bank $net $x $y]
}

# m1 pad with a via1 at (x, y), m1 from y1 to y2
proc pad {x y y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    via via1 $x $y 0.13
}

# Generator device with its bottom-left corner at (x, y). Stripes alternate source and drain from
# the left, or from the right when flipped. The gate leaves at gate 0 when it is long enough for a
# via between the stripes, else just outside stripe 0. The body of a PMOS leaves from its n-tap
# ring on the other side. The offsets are the generator's: stripe pitch l + 0.29, diffusion
# centre 0.155 (NMOS) or 0.18 (PMOS) above the cell's centre, gate contact 0.275 or 0.32 below the
# diffusion, and the ring's lower bar 0.515 (thin) or 0.695 (thick oxide) below the gate contact.
proc device {bank key name x y nets {flip 0}} {
    global cell
    lassign [dict get {
        cas {n hv 10 0.5 4} refcas {n hv 5 1 1} biascas {n hv 2 1 1} biasen {n hv 1 2 1}
        vcas {n hv 0.8 4 1} sleep {n hv 0.42 0.5 1} hvdiode {p hv 1 4 1} hvoff {p hv 0.42 0.5 1}
        invp {p lv 0.42 0.15 1} invn {n lv 0.42 0.15 1} mos_cap {n lv 2 2 1} on {n lv 1 0.5 1}
        off {n lv 0.42 0.5 1} sink {n lv 1 2 2} shunt {n lv 1 2 44} biaslow {n lv 5.25 2 16}
    } $key] type oxide w l nf
    lassign [place $cell($key) $name $x $y [expr {$flip ? "h" : 0}] corner] width height
    lassign $nets drain gate source body
    set x0 [expr {$x + $width / 2.0}]
    set y0 [expr {$y + $height / 2.0}]
    set s [expr {$flip ? -1 : 1}]
    set p [expr {$l + 0.29}]
    set bottom [expr {$y0 + ($type eq "n" ? 0.155 : 0.18) - $w / 2.0}]
    set yg [expr {$bottom - ($type eq "n" ? 0.275 : 0.32)}]

    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $s * ($k - $nf / 2.0) * $p}]
        pad $xk [expr {$bottom + 0.2}] $bottom [expr {$bottom + 0.4}]
        term $bank [expr {$k % 2 ? $drain : $source}] $xk [expr {$bottom + 0.2}]
    }

    set xfirst [expr {$x0 + $s * (0.5 - $nf / 2.0) * $p}]
    set xlast [expr {$x0 + $s * ($nf / 2.0 - 0.5) * $p}]
    set xg [expr {$l >= 1 ? $xfirst : $x0 - $s * ($nf / 2.0 * $p + 0.5)}]
    rect m1 $xg [expr {$yg - 0.115}] $xlast [expr {$yg + 0.115}]
    pad $xg [expr {$yg - 0.03}] [expr {$yg - 0.25}] [expr {$yg + 0.13}]
    term $bank $gate $xg [expr {$yg - 0.03}]

    if {$type eq "p"} {
        set xb [expr {$x0 + $s * ($nf / 2.0 * $p + 0.5)}]
        set yb [expr {$yg - ($oxide eq "lv" ? 0.515 : 0.695)}]
        rect mcon [expr {$xb - 0.085}] [expr {$yb - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        pad $xb $yb [expr {$yb - 0.2}] [expr {$yb + 0.2}]
        term $bank $body $xb $yb
    }
    return [expr {$x + $width}]
}

# Width and height of a device cell, from a copy placed and deleted again
proc cell_size {key} {
    global cell
    set size [place $cell($key) probe 0 0]
    select cell probe
    delete
    select clear
    return $size
}

# Places a row of devices from x, bottoms on y, with the given gap; returns the right edge.
proc row {bank x y gap devices} {
    foreach {key name nets} $devices {
        set x [expr {[device $bank $key $name $x $y $nets] + $gap}]
    }
    return [expr {$x - $gap}]
}

# ARRAY
# Every unit is two fingers at (T, i) and (B, -i), so each unit has its centroid on the array's
# centre. Each |i| holds one P unit and one N unit of the same bit, and P and N swap T-row halves
# from one slot of a bit to the next.
set finger_net {}
for {set i -$ends} {$i <= $ends} {incr i} {
    dict set finger_net T $i {VSS VSS}
    dict set finger_net B $i {VSS VSS}
}
foreach {r i} $ref_fingers {dict set finger_net $r $i {VBN VBN}}
set turn {0 0 1 0 2 0 3 0}
set k 0
foreach bit $slot_bits {
    incr k
    set i [expr {$k + 1}]
    set first [expr {[dict get $turn $bit] % 2 ? "DN" : "DP"}]
    set other [expr {$first eq "DP" ? "DN" : "DP"}]
    dict incr turn $bit
    dict set finger_net T $i [list GATE$bit $first]
    dict set finger_net B -$i [list GATE$bit $first]
    dict set finger_net T -$i [list GATE$bit $other]
    dict set finger_net B $i [list GATE$bit $other]
}

set rail_y [expr {$row_y + 1.1}]
foreach r {T B} {
    set s [expr {$r eq "T" ? 1 : -1}]
    for {set i -$ends} {$i <= $ends} {incr i} {
        set x0 [expr {$i * $pitch_x}]
        set y0 [expr {$s * $row_y}]
        place $finger F$r[expr {$i < 0 ? "m" : ""}][expr {abs($i)}] $x0 $y0 [expr {$s > 0 ? 0 : 180}]
        lassign [dict get $finger_net $r $i] gate drain
        set xs [expr {$x0 - $s * 1.145}]
        set xd [expr {$x0 + $s * 1.145}]
        set yd [expr {$y0 + $s * 0.155}]

        # source, and the drain of a dummy, straight up to the rail
        rect m1 [expr {$xs - 0.115}] [expr {$y0 + $s * 0.655}] [expr {$xs + 0.115}] [expr {$s * $rail_y}]
        if {$gate eq "VSS"} {
            rect m1 [expr {$xd - 0.115}] [expr {$y0 + $s * 0.655}] [expr {$xd + 0.115}] [expr {$s * $rail_y}]
        } else {
            pad $xd $yd [expr {$yd - 0.2}] [expr {$yd + 0.2}]
            term A $drain $xd $yd
        }
        set xg [expr {$x0 - $s * 0.5}]
        set yg [expr {$y0 - $s * 0.62}]
        pad $xg [expr {$yg - $s * 0.03}] [expr {$yg - $s * 0.25}] [expr {$yg + $s * 0.13}]
        term A $gate $xg [expr {$yg - $s * 0.03}]
    }
}

# Substrate ring on VSS, its top and bottom bars the rails of the rows
set ring_x [expr {$ends * $pitch_x + 1.29 + 0.9}]
ring -$ring_x [expr {-$rail_y - 0.5}] $ring_x [expr {$rail_y + 0.5}] psd psc
set vss_y [track_y A VSS]
foreach x [list [expr {-$ring_x + 0.25}] [expr {$ring_x - 0.25}]] {
    pad $x $vss_y [expr {$vss_y - 0.13}] [expr {$vss_y + 0.13}]
    term A VSS $x $vss_y
}

# LOW-RANGE SHUNT
# Six rows below the array and six above it, all centred on its axis, so the shunt's centroid
# falls on the reference's and a gradient moves both sides of the split alike. Each row has its
# own tracks, from 0.7 um above the lower edge of its 1 um diffusion.
lassign [cell_size shunt] shunt_w shunt_h
set shunt_x [expr {-$shunt_w / 2.0}]
set shunt_gap 1.0
set shunt_rows 6
set shunt_pitch [expr {$shunt_h + 0.6}]
for {set k 0} {$k < $shunt_rows} {incr k} {
    set low_y [expr {-$rail_y - 0.5 - $shunt_gap - $shunt_h - $k * $shunt_pitch}]
    set high_y [expr {$rail_y + 0.5 + $shunt_gap + $k * $shunt_pitch}]
    device L$k shunt xshunt[expr {2 * $k}] $shunt_x $low_y {VBN SHUNTG VSS}
    device U$k shunt xshunt[expr {2 * $k + 1}] $shunt_x $high_y {VBN SHUNTG VSS}
    foreach {bank y0} [list L$k $low_y U$k $high_y] {
        set y [expr {$y0 + $shunt_h / 2.0 + 0.155 - 0.5 + 0.7}]
        foreach net {VSS VBN SHUNTG} {
            dict lappend banks $bank $y $net
            set y [expr {$y + 0.7}]
        }
    }
}

# STRIP, THICK OXIDE
# The cascodes sit on the array's axis, mirrored about it. The bias branch and its PMOS sit left
# of them, the VCAS diode and the sleep pull-downs right. The PMOS abut, so their n-wells merge.
set thick_y [expr {$high_y + $shunt_h + 1.0}]
set cas_w [expr {[device K cas xcasp 0.5 $thick_y {OUTP VCAS DP}] - 0.5}]
device K cas xcasn [expr {-$cas_w - 0.5}] $thick_y {OUTN VCAS DN} 1
set x [row K [expr {-$ring_x + 0.5}] $thick_y 0 {
    hvdiode xbiasdiode {BIASP BIASP VDD VDD}
    hvoff xbiasoff {BIASP BIAS_H VDD VDD}
    hvdiode xbiassource {VCAS BIASP VDD VDD}
}]
row K [expr {$x + 1.0}] $thick_y 1.0 {
    biascas xbiascas {BIASP IREF BIASE}
    biasen xbiasen {BIASE BIAS_H BIASN}
    refcas xrefcas {IREF IREF VBN}
}
row K [expr {$cas_w + 1.5}] $thick_y 1.0 {
    vcas xvcas {VCAS VCAS VSS}
    sleep xsleep0 {GATE0 SLEEP_H VSS}
    sleep xsleep1 {GATE1 SLEEP_H VSS}
    sleep xsleep2 {GATE2 SLEEP_H VSS}
    sleep xsleep3 {GATE3 SLEEP_H VSS}
    sleep xsleepr {SHUNTG SLEEP_H VSS}
}

# STRIP, THIN OXIDE
# One group per bit: inverter, MOS capacitors, and the switch pair of its gate line.
set thin_y [expr {$thick_y + 13.6}]
set x [expr {-$ring_x + 0.5}]
set riser_x {}
foreach bit {0 1 2 3} {
    set x [row T $x $thin_y 0.6 [list \
        invp xinvp$bit [list CODEB$bit CODE_Q$bit VDDL VDDL] \
        invn xinvn$bit [list CODEB$bit CODE_Q$bit VSS] \
        mos_cap xcapq$bit [list VSS CODE_Q$bit VSS] \
        mos_cap xcapb$bit [list VSS CODEB$bit VSS] \
        on xon$bit [list GATE$bit CODE_Q$bit VBN] \
        off xoff$bit [list GATE$bit CODEB$bit VSS]]]
    dict set riser_x GATE$bit [expr {$x - 2.2}]
    set x [expr {$x + 2.0}]
}
row T $x $thin_y 0 {sink xbiassink {BIASN VBN VSS}}

# STRIP, RANGE
# The range's inverter, MOS capacitors and shunt gate pair, as one more bit group, then the
# low-range bias sink.
set range_y [expr {$thin_y + 5.0}]
set x [row R [expr {-$ring_x + 0.5}] $range_y 0.6 {
    invp xinvpr {RANGEB RANGE_Q VDDL VDDL}
    invn xinvnr {RANGEB RANGE_Q VSS}
    mos_cap xcapqr {VSS RANGE_Q VSS}
    mos_cap xcapbr {VSS RANGEB VSS}
    on xshon {SHUNTG RANGE_Q VBN}
    off xshoff {SHUNTG RANGEB VSS}
}]
row R [expr {$x + 2.0}] $range_y 0 {biaslow xbiaslow {BIASN SHUNTG VSS}}

# BANKS
# Track slots from the bottom up at 0.7 um. Nets in one slot must not overlap in x. Supply tracks
# sit between CODE_Q, CODEB and the gate lines: side by side, CODE_Q and CODEB coupled by 1.8 fF,
# ten times the inverter's own gate-drain capacitance, and the code edges kicked CODEB higher.
set y [expr {$thick_y + 0.3}]
foreach nets {{OUTN OUTP} VCAS {DN DP} IREF BIASE BIAS_H BIASP VDD BIASN VBN SLEEP_H VSS \
               GATE0 GATE1 GATE2 GATE3 SHUNTG} {
    foreach net $nets {dict lappend banks K $y $net}
    set y [expr {$y + 0.7}]
}
set y [expr {$thin_y + 0.3}]
foreach nets {{CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3} VSS {CODEB0 CODEB1 CODEB2 CODEB3} VDDL \
               {GATE0 GATE1 GATE2 GATE3} VBN BIASN} {
    foreach net $nets {dict lappend banks T $y $net}
    set y [expr {$y + 0.7}]
}
set y [expr {$range_y + 0.3}]
foreach net {RANGE_Q VSS RANGEB VDDL SHUNTG VBN BIASN} {
    dict lappend banks R $y $net
    set y [expr {$y + 0.7}]
}

# RISERS
# Those of the gate lines sit inside their bit's group of the thin strip.
dict set riser_x DP [expr {$cas_w + 0.9}]
dict set riser_x DN [expr {-$cas_w - 0.9}]
dict set riser_x VBN -8.0
dict set riser_x BIASN -9.5
dict set riser_x VSS 42.0
dict set riser_x SHUNTG -4.5
dict set riser_x VDDL 46.0

set span {}
foreach t $terms {
    lassign $t bank net x y
    set ty [track_y $bank $net]
    rect m2 [expr {$x - 0.14}] [expr {min($y, $ty) - 0.25}] [expr {$x + 0.14}] [expr {max($y, $ty) + 0.25}]
    via via2 $x $ty 0.14
    dict lappend span $bank/$net $x
}
dict for {net xr} $riser_x {
    set ys {}
    dict for {bank slots} $banks {
        if {$net ni $slots} continue
        set ty [track_y $bank $net]
        via via3 $xr $ty 0.2
        dict lappend span $bank/$net $xr
        lappend ys $ty
    }
    rect m4 [expr {$xr - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$xr + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
dict for {key xs} $span {
    lassign [split $key /] bank net
    set ty [track_y $bank $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    rect m3 $x1 [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.2}]
    dict set port_at $net [list m3 [expr {$x1 + 0.25}] $ty]
}

# PORTS
foreach net {OUTP OUTN IREF VCAS CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 RANGE_Q BIAS_H SLEEP_H VDDL VDD VSS} {
    port_label $net {*}[dict get $port_at $net]
}

# OUTPUT
write_cell tail_mirror $out_dir
