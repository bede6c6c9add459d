# Verilog-A model

The model is the half-circuit ladder of the filter core written as node equations, one module (`slateladder_va` in model/slateladder.va) compiled by OpenVAF and loaded by ngspice through the [spice] osdi key. It has no events, so it runs in op, ac, noise and transient alike. It carries the code sweep, the long spectra and the wake-up checks of the settle table, which are too long for CI on transistors.

Each side has the nodes X, Y and Z (Z is the output). The follower M1 runs from VDD to X with its gate on the input, M2 from X to Y with its gate on the other side's X, and M3 from Y to Z with its gate on the other side's Y. The tail sinks the code's current from Z. Every device carries

    i = It (1 + tanh((gm (vgs - VGS(It)) + gds (vds - VDS)) / It))

so the small-signal gm and gds are those of the fit, and the deviation from the tail current It is limited smoothly to plus or minus It. After park release the stack slews from VDD at the tail current, as the transistors do. gm and VGS follow the EKV relations of each device at the code's current, and gds follows a power law in current. At DC each VDS of M2 and M3 equals the VGS of its cross-coupled partner, which is used as their reference.

The capacitors are those of the extracted core, summed per node pair. C1, C2 and C3 are the P-to-N capacitances of X, Y and Z (c_xx, c_yy, c_zz), C4 is the same-side X-to-Z capacitance (c_xz), and every other coupling, device capacitance and p-well junction goes into the same-side, cross-side or ground parameter of its node pair. The bench's 1 pF loads stay outside the model.

PARK, BIAS_ON, RANGE_Q and CODE_Q3..0 are read as voltages against VSS through tanh thresholds at vdd_logic/2, 50 mV wide. BIAS_ON and the code bits set the tail current, and PARK ties X, Y and Z of both sides to VDD through 1 kOhm. Distortion is an input-referred cubic, vd + a3·vd³, on the differential input.

## Low range

RANGE_Q high selects the bit currents of the low range (i_bit0_low to i_bit3_low), which the tail takes from the small share of IREF left to its reference. The devices keep their specific current, and the low range has its own slope factor, threshold and gds (n1_low, vt1_low, gds1_low and so on), fitted at the low range's code-15 current. There the devices sit in weak inversion, so gm is close to ID/(n UT) and the f-3dB follows 1/T at a fixed IREF. Every parameter of the low range is blended with its 5 MHz value by the RANGE_Q threshold, so a range change in a transient moves the response smoothly.

## Temperature

Each card records the temperature of its fit as tnom, and the module scales from it:

| Quantity | At temperature T |
|---|---|
| UT | k T / q |
| specific current of device k | is_k (T / tnom)^is_texp_k |
| thresholds of device k, both ranges | vt_k + vt_tc_k (T - tnom) |
| slope factor of device k | n_k (T / tnom)^n_texp_k, and n_k_low (T / tnom)^n_low_texp_k |
| tail current | i_bit (1 + tail_tc (T - tnom)), with tail_tc_low in the low range |
| white noise density | in proportion to T |

At tnom every factor is one, so a card evaluated at its own temperature gives exactly the parameters of its fit. tests/measure/test_model_fit.py checks this on the compiled module in both ranges, and checks the scaling at 85 C against the same equations in Python. gds and the capacitances are held at their tnom values.

The exponents are fitted from block simulations of one process at -40, 27 and 85 C (and the corner's own temperature, if it is another). At each temperature the core runs on ideal tails at the currents of the corner's codes 15 and 1, and the EKV fit gives the slope factor, the specific current and the threshold of each device, with the low range's slope beside them. is_texp, n_texp and n_low_texp are the slopes of the logarithms against ln T, and vt_tc the slope of vt against T, all by least squares. Note that the fitted specific current rises about as T² and the threshold falls only about 0.2 mV/K, because the two-point EKV fit trades one against the other. Together they reproduce gm and VGS, which is what the model uses. With the exponents the typical card stays within 1.4% of the transistors at code 15 from -40 to 85 C in both ranges, and within 3.1% at code 1 (see the temperature sweep below). A card scaled through UT alone was 14% high at -40 C.

## Noise

M1, M2 and M3 are equal devices at one current, so each carries the followers' gate-referred noise as a drain current gm·vn, white and 1/f. For M1 that current is exactly its input-referred noise, and for M2 and M3 the ladder itself shapes it, which gives the rise of the input-referred density near f-3dB. The tail's output noise enters each Z node as a current. The mirror units of the two sides are apart, so each side gets half of the density of OUTP minus OUTN, in proportion to the code's share of the units. The reference and the cascode bias reach both sides alike and drop out of the differential output. Noise acts in .noise only.

## Ports and instantiation

| Port | Use |
|---|---|
| INP, INN | inputs, through the 1 kOhm source resistors of the bench |
| OUTP, OUTN | outputs (Z), loaded by the bench |
| PARK, BIAS_ON | controls at VDDL levels |
| RANGE_Q | range at VDDL levels, high for the low range |
| CODE_Q3 .. CODE_Q0 | code bits at VDDL levels |
| VDD, VSS | supply and ground |

There is one committed card per process, each fitted at its own corner and covering both ranges:

| Card | .model name | Fitted at | tnom |
|---|---|---|---|
| model/slateladder_tt.card | slateladder_tt | tt | 27 C |
| model/slateladder_ss.card | slateladder_ss | ss_cold (high R and C) | -40 C |
| model/slateladder_ff.card | slateladder_ff | ff_hot (low R and C) | 85 C |

All three are written by `make model-card`, and their first line says so. A deck loads one as

    .include model/slateladder_tt.card
    nmodel inp inn outp outn park bias_on range_q code_q3 code_q2 code_q1 code_q0 vdd 0 slateladder_tt

with build/model/slateladder.osdi loaded (`osdi` in .spiceinit, or `pre_osdi` in a control block). While a drawn cell lags its netlist, `make model-card MODEL_SIM_FLAGS=--schematic` fits the cards on the schematic.

## Parameters and fit

measure/model_fit.py takes every parameter from block simulations at the corner of the run, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. No parameter is fitted to the whole circuit's response.

| Parameters | Block simulation |
|---|---|
| i_bit0 .. i_bit3, i_ref, and their _low copies | tail_mirror operating point with its outputs at 1.0 V, one copy per code bit and one at code 15 in each range, which must agree within 2% |
| tail_tc, tail_tc_low | the same tail copies at -40, 27 and 85 C |
| n, is, vt of M1, M2, M3 | operating point of the extracted core on ideal tails at the currents of code 15 and code 1; EKV slope and specific current through the two gm values, and the threshold from both VGS |
| n_low, vt_low | the same core at the low range's code-15 current, with the specific current of the 5 MHz range |
| gds, gds_exp and their _low copies, vds1 | the same operating points, at codes 15 and 1 of each range |
| is_texp, vt_tc, n_texp, n_low_texp | the EKV fits of both ranges repeated at -40, 27 and 85 C on the corner's process |
| c_* | the extracted core's MIM devices at the corner, its wiring capacitors, and the intrinsic, overlap and junction capacitances of its transistors and p-well diodes at code 15 |
| noise_white, noise_flicker | .noise of the core at code 15 with per-device output; the followers' own contributions referred to the input, fitted as white plus 1/f from 1 kHz to the core's f-3dB |
| tail_white, tail_flicker and their _low copies | .noise of tail_mirror at code 15 in each range, its outputs held at the core's output common mode and read as currents through noiseless current-controlled sources, fitted from 1 kHz to 5 MHz (100 kHz in the low range) |
| a3 | transient of the core at its f-3dB/10 at 200 and 400 mVpp differential; the phase of the third harmonic gives the sign |

Note that the extraction may list a drain as source. The fit takes the terminal tied to the body as source, and gives it the larger intrinsic gate capacitance.

## Model bench in CI

The model bench fits a fresh card at its corner and compares it, and the committed card of the corner's process, with the whole analog level on transistors. Its rows are:

| Figure | Compared | Limit |
|---|---|---|
| f3db_error_pct | fresh fit against the transistors, code 15, 5 MHz range | at most 5% (specification) |
| f3db_ratio_model | fresh fit, code 15 over code 1 | at least 3 |
| card_error_pct | committed card against the transistors, code 15, 5 MHz range | at most 5% |
| card_error_low_pct | committed card against the transistors' ac at range=1, code 15 | at most 5% |
| noise_error_pct | fresh fit against the noise bench's definition (input-referred, summed over the core, the tail and the source resistors, 1 kHz to f-3dB), code 15 | at most 10% |
| startup_low_error_pct | committed card with the co-simulated sequencer, code 1 in the low range, output error when READY rises as the startup bench defines it | at most 1% |

The start-up runs 800 us like the startup bench in the low range and takes its final values over the last 40 us. The clock is a 20 MHz sine from 0 to VDDL straight into the co-simulated sequencer, whose input bridge reads only which side of 0.9 V it is on: its crossings fall where a square clock's edges did, and it sets no breakpoints. With a square clock through a kit buffer the run took 422 s of one core at tt, and with the sine 46 s, with READY 0.3 ns apart and the same output error (runs of the model bench's start-up deck at tt, outside signoff). Reset, enable and the static range and code lines come from sources with 1 ns edges.

The cards were written by the model bench at each corner (`signoff sim signoff/slateladder.toml model --corner CORNER --schematic`, with SLATELADDER_WRITE_CARD set as `make model-card` does), on the schematic of every cell because the drawn tail_mirror had no RANGE_Q yet. The same runs printed:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail at code 15, 5 MHz range (uA) | 29.05 | 28.51 | 29.41 |
| tail at code 15, low range (nA) | 233.0 | 204.6 | 265.9 |
| tail at code 1, low range (nA) | 16.01 | 14.10 | 18.31 |
| f-3dB, code 15, card / transistors (MHz) | 4.807 / 4.790 | 4.837 / 4.813 | 4.883 / 4.871 |
| card_error_pct | 0.36 | 0.51 | 0.25 |
| f-3dB, code 15, low range, card / transistors (kHz) | 51.80 / 51.35 | 51.48 / 50.79 | 55.93 / 55.57 |
| card_error_low_pct | 0.88 | 1.36 | 0.65 |
| f3db_ratio_model, 5 MHz / low range | 12.13 / 13.71 | 11.48 / 13.51 | 12.61 / 13.99 |
| noise, fit / transistors (uVrms) | 46.75 / 48.27 | 37.88 / 39.27 | 55.20 / 56.91 |
| noise_error_pct | 3.14 | 3.52 | 3.00 |
| low-range noise of the fit (uVrms) | 43.07 | 33.95 | 51.50 |
| READY after EN, code 1, low range (us) | 560.34 | 560.34 | 560.34 |
| differential output within 1%, code 1, low range (us after EN) | 509.4 | 624.5 | 417.1 |
| startup_low_error_pct | 0.34 | 3.76 | 0.13 |
| is_texp of M1, M2, M3 | 2.08, 1.97, 1.97 | 2.05, 1.95, 1.95 | 2.11, 2.00, 2.00 |
| vt_tc of M1, M2, M3 (mV/K) | -0.209, -0.211, -0.211 | -0.215, -0.217, -0.217 | -0.203, -0.204, -0.204 |
| n_texp of M1, M2, M3 | -0.090, -0.114, -0.114 | -0.091, -0.115, -0.115 | -0.088, -0.113, -0.113 |
| n_low_texp of M1, M2, M3 | -0.035, -0.047, -0.047 | -0.034, -0.045, -0.045 | -0.037, -0.049, -0.049 |
| CPU of the run (s) | 471 | 379 | 458 |

At ss_cold the model's output is still 3.76% from its final value when READY rises after the 11200-cycle entry of code 1 in the low range, against the 1% of the row. The low range's code-1 tail is 12% weaker there than at tt, so the slew from park and the settling both take longer, and the model's differential output enters the 1% band 624.5 us after EN. An entry of at least 12800 cycles, with margin about 14000 (700 us, inside the 14-bit counter), would cover it. The row stays missed until the entry grows.

## Temperature sweep

The typical card (model/slateladder_tt.card, fitted at 27 C) was run at each temperature on the
tt process, and the whole analog level on transistors beside it, both with the tt corner's supplies
and R and C. Frequencies are f-3dB in MHz for the 5 MHz range and in kHz for the low range. The
largest error is 3.18%. Made by `make code-sweep` (python3 benches/code_sweep.py
--temperature-only) on commit 119d0a1, with the model run in build/model/runs/model/tt.

| range | T (C) | card code 15 | transistors code 15 | error (%) | card code 1 | transistors code 1 | error (%) | card ratio 15/1 |
|---|---|---|---|---|---|---|---|---|
| 5 MHz | -40 | 5.417 | 5.344 | +1.36 | 0.4716 | 0.467 | +1.00 | 11.49 |
| 5 MHz | 0 | 4.971 | 4.948 | +0.45 | 0.4177 | 0.4192 | -0.34 | 11.90 |
| 5 MHz | 27 | 4.711 | 4.694 | +0.37 | 0.3885 | 0.3898 | -0.34 | 12.13 |
| 5 MHz | 60 | 4.431 | 4.398 | +0.74 | 0.3583 | 0.3576 | +0.19 | 12.37 |
| 5 MHz | 85 | 4.242 | 4.188 | +1.30 | 0.3388 | 0.336 | +0.84 | 12.52 |
| low | -40 | 73.85 | 72.61 | +1.71 | 5.375 | 5.286 | +1.69 | 13.74 |
| low | 0 | 65.06 | 64.68 | +0.59 | 4.711 | 4.646 | +1.39 | 13.81 |
| low | 27 | 60.38 | 60.04 | +0.57 | 4.359 | 4.289 | +1.65 | 13.85 |
| low | 60 | 55.65 | 55.09 | +1.02 | 4.005 | 3.913 | +2.37 | 13.89 |
| low | 85 | 52.62 | 51.79 | +1.61 | 3.779 | 3.663 | +3.18 | 13.92 |

## Model bench

This section was made before the model had the low range, the temperature exponents and the noise of M2, M3 and the tail, and has not been rerun since. The 5 MHz range's f-3dB, notch and settling of a card at its own tnom are fitted as they were then, while its noise now reads about 47 uVrms at tt (38 uVrms here).

The model bench (`signoff sim signoff/slateladder.toml model --corner CORNER`) printed these figures in
the same make run. The transistor figures are the whole analog level with the extracted core.
card_drift_pct is the largest relative difference of the committed typical card from the fresh fit at
that corner, with capacitances taken against at least 10 fF. At tt it shows whether the card is
current. At ss_cold and ff_hot it shows how far the typical card is from that corner, and the bench
log names the parameter (usually the EKV specific current of M1, which trades with its threshold).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f3db_model_mhz | 4.724 | 4.682 | 4.857 |
| f3db_transistor_mhz | 4.695 | 4.648 | 4.831 |
| f3db_error_pct | 0.6137 | 0.7457 | 0.5229 |
| notch_model_mhz | 11.89 | 11.8 | 12.2 |
| notch_transistor_mhz | 11.84 | 11.73 | 12.16 |
| notch_error_pct | 0.4173 | 0.5799 | 0.3021 |
| atten_4x_model_db | 30.02 | 29.97 | 30.05 |
| atten_4x_transistor_db | 30.15 | 30.09 | 30.19 |
| f3db_code1_model_mhz | 0.3895 | 0.4074 | 0.3856 |
| f3db_ratio_model | 12.13 | 11.49 | 12.59 |
| output_cm_model_v | 1.213 | 0.8576 | 1.544 |
| output_cm_transistor_v | 1.216 | 0.8589 | 1.548 |
| hd3_model_dbc | -80.65 | -80.54 | -77.51 |
| core_hd3_200mvpp_dbc | -82.2 | -82.53 | -78.16 |
| irn_model_uv | 37.96 | 30.36 | 44.97 |
| card_drift_pct | 2.977e-06 | 73.5 | 35.6 |

## Code sweep

This section was made before the model had the low range, the temperature exponents and the noise of M2, M3 and the tail, and has not been rerun since. The 5 MHz range's f-3dB, notch and settling of a card at its own tnom are fitted as they were then, while its noise now reads about 47 uVrms at tt (38 uVrms here).

The model was fitted at each corner by the model bench and run at every code. The
transistors' ac at every code is the whole analog level at tt with the extracted core. Made by
`make code-sweep` (python3 benches/code_sweep.py).

### tt

| code | f-3dB (MHz) | notch (MHz) | atten. 4x (dB) | HD3 200 mVpp (dBc) | noise (uVrms) | transistors f-3dB (MHz) | f-3dB error (%) | transistors notch (MHz) | transistors atten. 4x (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.390 | 0.98 | 29.8 | -78.5 | 35.5 | 0.390 | 0.09 | 0.98 | 29.9 |
| 2 | 0.754 | 1.89 | 29.9 | -78.9 | 35.8 | 0.751 | 0.41 | 1.89 | 30.0 |
| 3 | 1.106 | 2.78 | 29.9 | -79.1 | 36.1 | 1.098 | 0.68 | 2.77 | 30.0 |
| 4 | 1.440 | 3.62 | 29.9 | -79.3 | 36.3 | 1.436 | 0.33 | 3.62 | 30.1 |
| 5 | 1.772 | 4.46 | 30.0 | -79.5 | 36.4 | 1.764 | 0.42 | 4.45 | 30.1 |
| 6 | 2.093 | 5.27 | 30.0 | -79.7 | 36.6 | 2.085 | 0.38 | 5.26 | 30.1 |
| 7 | 2.410 | 6.06 | 30.0 | -79.8 | 36.8 | 2.399 | 0.44 | 6.06 | 30.1 |
| 8 | 2.706 | 6.81 | 30.0 | -79.9 | 37.0 | 2.706 | 0.01 | 6.83 | 30.1 |
| 9 | 3.010 | 7.57 | 30.0 | -80.1 | 37.1 | 3.007 | 0.10 | 7.59 | 30.1 |
| 10 | 3.307 | 8.32 | 30.0 | -80.2 | 37.3 | 3.302 | 0.16 | 8.33 | 30.1 |
| 11 | 3.601 | 9.06 | 30.0 | -80.3 | 37.4 | 3.591 | 0.28 | 9.06 | 30.1 |
| 12 | 3.884 | 9.77 | 30.0 | -80.4 | 37.6 | 3.874 | 0.26 | 9.77 | 30.1 |
| 13 | 4.169 | 10.49 | 30.0 | -80.5 | 37.7 | 4.153 | 0.39 | 10.47 | 30.1 |
| 14 | 4.448 | 11.19 | 30.0 | -80.6 | 37.8 | 4.426 | 0.48 | 11.16 | 30.1 |
| 15 | 4.724 | 11.89 | 30.0 | -80.6 | 38.0 | 4.695 | 0.61 | 11.84 | 30.1 |

### ss_cold

| code | f-3dB (MHz) | notch (MHz) | atten. 4x (dB) | HD3 200 mVpp (dBc) | noise (uVrms) |
|---|---|---|---|---|---|
| 1 | 0.407 | 1.02 | 29.8 | -76.4 | 28.0 |
| 2 | 0.782 | 1.97 | 29.8 | -77.0 | 28.3 |
| 3 | 1.139 | 2.87 | 29.9 | -77.5 | 28.5 |
| 4 | 1.477 | 3.72 | 29.9 | -77.9 | 28.7 |
| 5 | 1.808 | 4.55 | 29.9 | -78.3 | 28.9 |
| 6 | 2.128 | 5.36 | 29.9 | -78.6 | 29.1 |
| 7 | 2.441 | 6.15 | 29.9 | -78.9 | 29.2 |
| 8 | 2.731 | 6.88 | 29.9 | -79.1 | 29.4 |
| 9 | 3.029 | 7.63 | 29.9 | -79.3 | 29.6 |
| 10 | 3.318 | 8.36 | 29.9 | -79.6 | 29.7 |
| 11 | 3.603 | 9.08 | 30.0 | -79.8 | 29.8 |
| 12 | 3.877 | 9.77 | 30.0 | -80.0 | 30.0 |
| 13 | 4.151 | 10.46 | 30.0 | -80.2 | 30.1 |
| 14 | 4.418 | 11.14 | 30.0 | -80.4 | 30.2 |
| 15 | 4.682 | 11.80 | 30.0 | -80.5 | 30.4 |

### ff_hot

| code | f-3dB (MHz) | notch (MHz) | atten. 4x (dB) | HD3 200 mVpp (dBc) | noise (uVrms) |
|---|---|---|---|---|---|
| 1 | 0.386 | 0.97 | 29.8 | -76.9 | 42.4 |
| 2 | 0.751 | 1.88 | 29.9 | -77.0 | 42.7 |
| 3 | 1.106 | 2.78 | 29.9 | -77.1 | 43.0 |
| 4 | 1.446 | 3.63 | 30.0 | -77.2 | 43.2 |
| 5 | 1.785 | 4.48 | 30.0 | -77.2 | 43.4 |
| 6 | 2.114 | 5.31 | 30.0 | -77.2 | 43.6 |
| 7 | 2.440 | 6.13 | 30.0 | -77.3 | 43.7 |
| 8 | 2.746 | 6.90 | 30.0 | -77.3 | 43.9 |
| 9 | 3.062 | 7.69 | 30.0 | -77.4 | 44.1 |
| 10 | 3.371 | 8.47 | 30.0 | -77.4 | 44.2 |
| 11 | 3.677 | 9.23 | 30.0 | -77.4 | 44.4 |
| 12 | 3.974 | 9.98 | 30.0 | -77.4 | 44.5 |
| 13 | 4.272 | 10.73 | 30.0 | -77.5 | 44.7 |
| 14 | 4.565 | 11.47 | 30.1 | -77.5 | 44.8 |
| 15 | 4.857 | 12.20 | 30.1 | -77.5 | 45.0 |

## Wake-up settling

This section was made before the model had the low range, the temperature exponents and the noise of M2, M3 and the tail, and has not been rerun since. The 5 MHz range's f-3dB, notch and settling of a card at its own tnom are fitted as they were then, while its noise now reads about 47 uVrms at tt (38 uVrms here).

We compare the differential settling to 1% after the park switches open. The transistors'
figure is the wake bench (code 15) or the startup bench (code 1), whose diff_settle_us counts from EN,
less the park release that the same deck measures from EN. The model is released from park at
0.2 us with BIAS_ON already high, as the sequencer's BIAS state leaves it, and
+100 mV differential at its input. Made by `make code-sweep`.

| corner | code | transistor bench | diff_settle_us from EN | park release after EN (us) | transistors from release (us) | model from release (us) | error (%) | within 10% |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | wake | 0.817 | 0.340 | 0.477 | 0.465 | 2.3 | met |
| tt | 1 | startup | 6.135 | 0.340 | 5.795 | 5.679 | 2.0 | met |
| ss_cold | 15 | wake | 0.866 | 0.341 | 0.525 | 0.513 | 2.3 | met |
| ss_cold | 1 | startup | 6.713 | 0.341 | 6.372 | 6.273 | 1.5 | met |
| ff_hot | 15 | wake | 0.775 | 0.340 | 0.435 | 0.423 | 2.6 | met |
| ff_hot | 1 | startup | 5.632 | 0.340 | 5.292 | 5.157 | 2.5 | met |

Every case is within 10%.

## Long spectra

The model is fitted at tt and driven at code 15 with one tone at f-3dB/10 (471.1 kHz,
131 cycles in 65536 points at 235.69 MHz, coherent, no window). Each run holds
a clean copy for the harmonics and a copy with seeded trrandom sources (seed 1) at its inputs for
SNDR. Their white density, 21.3 nV/sqrt(Hz) differential, gives the
46.3 uVrms that the model's .noise integrates from 1 kHz to f-3dB, so the flicker shape is
left out. SNDR counts every bin from 3.60 kHz to f-3dB (4.711 MHz). Made by
`make spectra` (python3 benches/spectra.py) on commit 119d0a1, whose tree held changes to the
documentation only.

| input (mVpp diff.) | output (mVpp diff.) | HD3 (dBc) | HD5 (dBc) | SNDR (dB) |
|---|---|---|---|---|
| 50 | 46.6 | -104.7 | -145.3 | 52.3 |
| 100 | 93.3 | -92.7 | -159.8 | 58.3 |
| 200 | 186.5 | -80.7 | -139.9 | 64.2 |
| 400 | 372.8 | -68.6 | -115.2 | 66.4 |
| 800 | 743.9 | -56.3 | -90.3 | 56.2 |
| 1600 | 1474.6 | -43.0 | -62.8 | 43.0 |

- HD5 readings under about -140 dBc no longer fall with amplitude and are the numerical floor of the
  transient (reltol 1e-6).
- Above 400 mVpp the harmonics extrapolate the cubic fitted at 200 and 400 mVpp, together with the
  model's own branch limiting. They have no transistor counterpart.
- Two tones of 100 mVpp each at 0.9422 and 1.0358 MHz give
  IM3 of -66.1 dBc, the larger product against the smaller tone. At twice the frequency of the
  single tone the capacitor currents, and so the followers' VGS swing, are twice as large, and the
  branch limiting adds to the fitted cubic. This figure is not compared with transistors.
- Check point: the hd3 bench reads -82.2 dBc on the transistors at 200 mVpp, and the
  model reads -80.7 dBc (+1.5 dB).

## What the model leaves out

- The tail mirror's output capacitance, and the off park switches' drain capacitance. These are a few tens of femtofarads on nodes of several picofarads.
- The level shifters' delay. The model sees PARK and BIAS_ON directly.
- The mechanism of HD3. The transistors' HD3 comes mostly from the VDS swing of M2 and M3 against their output conductance, and the model puts the fitted amount on its input.
- The temperature dependence of gds, the capacitances and the cubic term. The thermal noise density scales as T/gm away from the fit, and the flicker density stays as fitted.
- Noise of the low range's own devices. The low range reuses the gate-referred noise of the 5 MHz range, scaled by gm.
