slateladder input-referred noise at code 15

.param range=0
.include common/macro.spice
.include common/controls.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
iref vdd iref 5u

* SOURCE, 1 KOHM PER SIDE
* Noise is referred to vinp alone. A volt on one side is a volt of differential input,
* so its gain is the differential gain.
vcm cm 0 {vdd-0.5}
vinp in_p cm dc 0 ac 1
vinn in_n cm dc 0
rsp in_p inp 1k
rsn in_n inn 1k

* MACRO AT CODE 15
xctl park bias_on range_q c3 c2 c1 c0 vddl 0 static_controls code=15 range={range}
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 range_q vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p

* The band ends where the noise gain falls 3 dB, which the post finds in the sweep, so the low
* range's band ends near 60 kHz with no change here.
.control
set num_threads=1
noise v(outp, outn) vinp dec 20 1k 100meg 1
setplot noise1
write noise.raw all
print noise2.onoise_total noise2.inoise_total
.endc

.end
