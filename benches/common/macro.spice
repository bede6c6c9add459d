.include ../../build/xschem/slateladder_analog.spice
.include ../../cells/ladder_core_parasitic.spice
