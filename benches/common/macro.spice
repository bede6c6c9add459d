.include ../../build/xschem/slateladder.spice
.include ../../cells/ladder_core_parasitic.spice
