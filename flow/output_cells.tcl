# OUTPUT DRIVERS
# Port buffering has just put a buf_2 on every output, the cell that also drives
# the co-simulated sequencer's outputs. Marking it and its port net dont_touch
# keeps repair from resizing it or buffering past it.
set expected sky130_fd_sc_hd__buf_2

# The new buffers' supply pins are joined first, which dont_touch would forbid later.
global_connect

foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getIoType] ne "OUTPUT"} continue
    set net [$bterm getNet]
    set drivers {}
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { lappend drivers [$iterm getInst] }
    }
    if {[llength $drivers] != 1} {
        utl::error FLW 1 "output [$bterm getName] has [llength $drivers] drivers"
    }
    set driver [lindex $drivers 0]
    if {[[$driver getMaster] getName] ne $expected} {
        utl::error FLW 2 "output [$bterm getName] is driven by [[$driver getMaster] getName], not $expected"
    }
    $driver setDoNotTouch 1
    $net setDoNotTouch 1
}
