# ROUTED SEQUENCER AS KIT CELLS
# Fill, tap and decap cells are written too, so the netlist holds every device
# of the layout.
read_db $::env(FINAL_ODB)
write_cdl -include_fillers -masters $::env(KIT_SPICE) $::env(CDL_FILE)

# PORT ORDER
# The sleep bench wires the subcircuit by position, so a new order must stop here.
set expected {BIAS_ON CLK CODE[0] CODE[1] CODE[2] CODE[3] CODE_Q[0] CODE_Q[1] CODE_Q[2] CODE_Q[3] EN PARK RANGE
    RANGE_Q READY RST_N VSS VDDL}
set stream [open $::env(CDL_FILE)]
set text [string map {"\n+" " "} [read $stream]]
close $stream
if {![regexp -line {^\.SUBCKT wake_sequencer (.*)$} $text -> ports]} {
    utl::error FLW 3 "no .SUBCKT wake_sequencer in $::env(CDL_FILE)"
}
if {[join $ports] ne [join $expected]} {
    utl::error FLW 4 "wake_sequencer's ports are $ports, expected $expected"
}
