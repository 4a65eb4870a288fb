# Stage model

Every csl cell is built from one stage: MP_SRC feeds the output from VBP, MN_DIODE clamps the high level and the MN_IN network steers the current to GND. The model in model/ extracts VT0, n and KP of sg13_lv_nmos and sg13_lv_pmos from DC sweeps in ngspice at each corner and evaluates the stage formulas of the slides (HIPADS: The reduction of switching noise in mixed-signal design using current steering logic, sections "Results - Static Characteristics Validation" and "Results - CSL Dynamic Characteristics"). You run it with `python3 -m model`, and you rebuild this page with `python3 -m model.report` after a sign-off run.

## Chosen stage

The library's stage is the study point i8_l26_g52.

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| MP_SRC (sg13_lv_pmos) | 1.60 | 1.50 | 2 |
| MN_DIODE (sg13_lv_nmos) | 0.30 | 0.26 | 1 |
| MN_IN (sg13_lv_nmos) | 1.56 | 0.26 | 1 |

I_unit is 8 uA, fed by csl_bias from an IREF of the same value, and Gv is 5.2 by W/L. A two-deep branch is 2 legs of two 1.56 um devices in series, which together have the beta of one MN_IN.

## NM_H under mismatch

NM_H is the driver's VOH less the receiver's VIH. VOH follows the threshold of the driver's MN_DIODE and VIH that of the receiver's MN_IN one for one, so the model takes one sigma of NM_H as the two Pelgrom sigmas in quadrature, A_VT / sqrt(W L) with the kit's A_VT of 3.9 mV um for sg13_lv_nmos. The sampled figures are the sign-off's nm_h_mismatch row, 200 samples of benches/levels.sp on the extracted cells with the kit's mismatch models, read from the same sign-off run as the extracted figures below.

| Corner | NM_H mean (mV) | Sampled sigma (mV) | Model sigma (mV) | Mean less 3 sigma (mV) | Samples |
|---|---|---|---|---|---|
| tt | 100.3 | 14.7 | 15.2 | 56.3 | 200 |
| ff_cold | 78.5 | 14.7 | 15.2 | 34.5 | 200 |

## Model beside simulation

Model and schematic figures were made by `python3 -m model.report` at commit b5c3b477a588, whose schematic runs are the study's benches (benches/levels.sp and benches/delay.sp) on the point's schematic cells, in build/report. The extracted figures are read from the logs of `signoff run signoff/csl.toml` in build/signoff/csl/spec, run at the same commit. The sign-off runs the delay bench at ss_cold alone. The model takes as its load CL the capacitance at the stage output that the delay bench measures with an AC run on the schematic. The extraction adds wiring capacitance and no resistance, so the DC figures of the schematic and of the extracted cells agree.

### tt: tt, 1.20 V, 27 C

CL = 8.35 fF, model Gv = 5.39 from the extracted betas.

| Figure | Model | Schematic | Extracted | Unit |
|---|---|---|---|---|
| VOH | 0.569 | 0.568 | 0.568 | V |
| VOL | 0.024 | 0.022 | 0.022 | V |
| VTH | 0.420 | 0.406 | 0.406 | V |
| NM_L | 0.341 | 0.326 | 0.326 | V |
| NM_H | 0.118 | 0.101 | 0.101 | V |
| tpHL | 0.045 | 0.276 | – | ns |
| tpLH | 0.225 | 0.174 | – | ns |

### ss: ss, 1.08 V, 125 C

CL = 8.48 fF, model Gv = 5.32 from the extracted betas.

| Figure | Model | Schematic | Extracted | Unit |
|---|---|---|---|---|
| VOH | 0.614 | 0.601 | 0.601 | V |
| VOL | 0.031 | 0.025 | 0.025 | V |
| VTH | 0.418 | 0.399 | 0.399 | V |
| NM_L | 0.320 | 0.302 | 0.302 | V |
| NM_H | 0.145 | 0.132 | 0.132 | V |
| tpHL | 0.057 | 0.288 | – | ns |
| tpLH | 0.184 | 0.215 | – | ns |

### ss_cold: ss, 1.08 V, -40 C

CL = 8.47 fF, model Gv = 5.65 from the extracted betas.

| Figure | Model | Schematic | Extracted | Unit |
|---|---|---|---|---|
| VOH | 0.661 | 0.653 | 0.653 | V |
| VOL | 0.022 | 0.017 | 0.017 | V |
| VTH | 0.506 | 0.495 | 0.495 | V |
| NM_L | 0.435 | 0.423 | 0.423 | V |
| NM_H | 0.112 | 0.103 | 0.103 | V |
| tpHL | 0.041 | 0.317 | 0.380 | ns |
| tpLH | 0.354 | 0.215 | 0.265 | ns |

### ff_hot: ff, 1.32 V, 125 C

CL = 8.31 fF, model Gv = 5.23 from the extracted betas.

| Figure | Model | Schematic | Extracted | Unit |
|---|---|---|---|---|
| VOH | 0.470 | 0.475 | 0.475 | V |
| VOL | 0.028 | 0.030 | 0.030 | V |
| VTH | 0.312 | 0.296 | 0.296 | V |
| NM_L | 0.217 | 0.200 | 0.200 | V |
| NM_H | 0.138 | 0.112 | 0.112 | V |
| tpHL | 0.054 | 0.217 | – | ns |
| tpLH | 0.051 | 0.171 | – | ns |

### ff_cold: ff, 1.32 V, -40 C

CL = 8.60 fF, model Gv = 5.51 from the extracted betas.

| Figure | Model | Schematic | Extracted | Unit |
|---|---|---|---|---|
| VOH | 0.520 | 0.526 | 0.526 | V |
| VOL | 0.019 | 0.022 | 0.022 | V |
| VTH | 0.403 | 0.392 | 0.392 | V |
| NM_L | 0.334 | 0.321 | 0.321 | V |
| NM_H | 0.105 | 0.079 | 0.079 | V |
| tpHL | 0.040 | 0.266 | – | ns |
| tpLH | 0.229 | 0.142 | – | ns |

The levels follow the simulation within a few tens of millivolts. The delay formulas assume a step at the input, while the bench drives each stage from a like stage, so the measured tpHL holds most of the input's own rise on the unit current and reads far above the formula. The tpLH formula is used as printed, with its negative logarithm term.

## Sizing study

`python3 -m model.study` ran every point at the five corners on the schematic, screened each with 30 mismatch samples at tt and ff_cold, and synthesised csl_inv_1 and csl_dffr_1 for each (doc/sizing.csv, whose first line is "Generated by python3 -m model.study --workers 6 at commit e58f3e589476 with local changes; edits are lost when the study runs again"). The chosen point was run again up to 200 samples. The worst corner of each figure is named in doc/sizing.csv.

| Point | I (uA) | Diode W/L | MN_IN W/L | MP_SRC W/L x fingers | VOL max | Swing min | NM_H min | NM_L min | NM_H mean less 3 sigma | Sampled / model sigma ff_cold (mV) | Headroom min (%) | tpHL / tpLH ss_cold (ns) | Fan-out tpHL ss_cold (ns) | inv / dffr sites | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first_cut | 10 | 0.42/0.13 | 1.68/0.13 | 2.40/1.50 x 3 | 0.029 | 0.504 | 0.062 | 0.297 | 0.008 | 17.4 / 18.7 | 95.62 | 0.309 / 0.176 | 0.956 | 13 / 77 | fails: nm_h_mismatch |
| i10_d030_g52 | 10 | 0.30/0.13 | 1.56/0.13 | 2.40/1.50 x 3 | 0.025 | 0.542 | 0.083 | 0.299 | 0.021 | 20.0 / 21.6 | 94.50 | 0.275 / 0.190 | 0.857 | 13 / 77 | fails: nm_h_mismatch; headroom |
| i10_d030_g4 | 10 | 0.30/0.13 | 1.20/0.13 | 2.40/1.50 x 3 | 0.035 | 0.532 | 0.060 | 0.314 | -0.004 | 20.5 / 22.1 | 94.52 | 0.262 / 0.137 | 0.764 | 13 / 77 | fails: nm_h_mismatch; headroom |
| i10_s08 | 10 | 0.30/0.13 | 1.56/0.13 | 0.80/1.50 x 1 | 0.024 | 0.533 | 0.081 | 0.297 | 0.019 | 19.9 / 21.6 | 86.78 | 0.281 / 0.183 | 0.942 | 6 / 54 | fails: nm_h_mismatch; headroom |
| i5_d030_g52 | 5 | 0.30/0.13 | 1.56/0.13 | 0.80/1.50 x 1 | 0.020 | 0.467 | 0.060 | 0.271 | -0.002 | 20.1 / 21.6 | 95.55 | 0.436 / 0.313 | 1.494 | 6 / 54 | fails: nm_h_mismatch |
| i5_d030_g4 | 5 | 0.30/0.13 | 1.20/0.13 | 0.80/1.50 x 1 | 0.029 | 0.459 | 0.042 | 0.284 | -0.022 | 20.7 / 22.1 | 95.57 | 0.399 / 0.222 | 1.304 | 6 / 54 | fails: nm_h_mismatch |
| i5_d042_g4 | 5 | 0.42/0.13 | 1.68/0.13 | 0.80/1.50 x 1 | 0.024 | 0.436 | 0.044 | 0.268 | -0.011 | 17.5 / 18.7 | 96.29 | 0.497 / 0.295 | 1.671 | 6 / 54 | fails: nm_h_mismatch |
| i5_s16 | 5 | 0.30/0.13 | 1.56/0.13 | 1.60/1.50 x 2 | 0.020 | 0.469 | 0.061 | 0.272 | -0.001 | 19.9 / 21.6 | 96.35 | 0.445 / 0.320 | 1.477 | 9 / 61 | fails: nm_h_mismatch |
| i4_d030_g52 | 4 | 0.30/0.13 | 1.56/0.13 | 0.80/1.50 x 1 | 0.019 | 0.448 | 0.055 | 0.263 | -0.008 | 20.1 / 21.6 | 96.37 | 0.520 / 0.378 | 1.783 | 6 / 54 | fails: nm_h_mismatch |
| i4_d030_g4 | 4 | 0.30/0.13 | 1.20/0.13 | 0.80/1.50 x 1 | 0.027 | 0.440 | 0.038 | 0.275 | -0.027 | 20.7 / 22.1 | 96.39 | 0.475 / 0.269 | 1.552 | 6 / 54 | fails: nm_h_mismatch |
| i4_d042_g4 | 4 | 0.42/0.13 | 1.68/0.13 | 0.80/1.50 x 1 | 0.023 | 0.419 | 0.040 | 0.260 | -0.015 | 17.5 / 18.7 | 96.82 | 0.594 / 0.357 | 1.995 | 6 / 54 | fails: nm_h_mismatch |
| i4_s08_l10 | 4 | 0.30/0.13 | 1.56/0.13 | 0.80/1.00 x 1 | 0.020 | 0.450 | 0.055 | 0.264 | -0.008 | 20.2 / 21.6 | 95.54 | 0.513 / 0.369 | 1.767 | 6 / 54 | fails: nm_h_mismatch |
| i4_s16 | 4 | 0.30/0.13 | 1.56/0.13 | 1.60/1.50 x 2 | 0.020 | 0.451 | 0.056 | 0.264 | -0.006 | 19.9 / 21.6 | 96.55 | 0.534 / 0.386 | 1.769 | 9 / 61 | fails: nm_h_mismatch |
| i4_s24 | 4 | 0.30/0.13 | 1.56/0.13 | 2.40/1.50 x 3 | 0.020 | 0.452 | 0.056 | 0.265 | -0.007 | 20.1 / 21.6 | 96.41 | 0.578 / 0.413 | 1.802 | 13 / 77 | fails: nm_h_mismatch |
| i3_d030_g52 | 3 | 0.30/0.13 | 1.56/0.13 | 0.80/1.50 x 1 | 0.018 | 0.426 | 0.049 | 0.253 | -0.014 | 20.2 / 21.6 | 96.82 | 0.658 / 0.483 | 2.248 | 6 / 54 | fails: nm_h_mismatch |
| i3_d030_g4 | 3 | 0.30/0.13 | 1.20/0.13 | 0.80/1.50 x 1 | 0.026 | 0.418 | 0.032 | 0.265 | -0.032 | 20.7 / 22.1 | 96.83 | 0.598 / 0.345 | 1.952 | 6 / 54 | fails: nm_h_mismatch |
| i3_s08_l10 | 3 | 0.30/0.13 | 1.56/0.13 | 0.80/1.00 x 1 | 0.019 | 0.427 | 0.049 | 0.254 | -0.014 | 20.3 / 21.6 | 95.78 | 0.650 / 0.472 | 2.232 | 6 / 54 | fails: nm_h_mismatch |
| i3_d042_g4 | 3 | 0.42/0.13 | 1.68/0.13 | 0.80/1.50 x 1 | 0.022 | 0.399 | 0.035 | 0.249 | -0.020 | 17.5 / 18.7 | 97.11 | 0.751 / 0.457 | 2.519 | 6 / 54 | fails: nm_h_mismatch |
| i3_long_diode | 3 | 0.30/0.19 | 1.20/0.13 | 0.80/1.50 x 1 | 0.168 | 0.303 | -0.031 | 0.219 | -0.114 | 25.8 / 19.1 | 97.49 | – / – | – | 5 / 53 | fails: vol; swing; nm_h; nm_h_mismatch; tt delay: delay.tplh_ns of -0.1937 ns is not positive; ss delay: delay.tplh_ns of -0.00507 ns is not positive; ss_cold delay: delay.tplh_ns of -0.1575 ns is not positive; ss_cold fanout: fanout.tplh_ns of -0.8679 ns is not positive; ff_hot delay: delay.tplh_ns of -0.05086 ns is not positive; ff_cold delay: delay.tplh_ns of -0.2976 ns is not positive |
| i25_long_diode | 2.5 | 0.30/0.19 | 1.20/0.13 | 0.80/1.50 x 1 | 0.206 | 0.253 | -0.034 | 0.200 | -0.128 | 29.1 / 19.1 | 97.57 | – / – | – | 5 / 53 | fails: vol; swing; nm_h; nm_h_mismatch; tt delay: delay.tplh_ns of -0.2575 ns is not positive; ss delay: delay.tplh_ns of -0.03614 ns is not positive; ss_cold delay: delay.tplh_ns of -0.2386 ns is not positive; ss_cold fanout: fanout.tplh_ns of -1.096 ns is not positive; ff_hot delay: delay.tplh_ns of -0.07469 ns is not positive; ff_cold delay: delay.tplh_ns of -0.2826 ns is not positive |
| i4_d021 | 4 | 0.21/0.13 | 1.09/0.13 | 0.80/1.50 x 1 | 0.027 | 0.456 | 0.040 | 0.280 | -0.035 | 24.0 / 25.8 | 95.97 | 0.423 / 0.269 | 1.392 | – / – | fails: nm_h_mismatch; csl_inv_1: skelvo: error: cell csl_inv_1: no placement routes; first reason: no contact fits in the Y column at x 1725; csl_dffr_1: skelvo: error: stage R: no contact fits in the R column at x 1530 |
| split_p990 | 4 | 0.30/0.13 | 1.56/0.13 | 0.80/1.50 x 1 | 0.019 | 0.448 | 0.055 | 0.263 | -0.008 | 20.1 / 21.6 | 96.37 | 0.520 / 0.378 | 1.783 | 6 / 54 | fails: nm_h_mismatch; abutment: PMOS band of 990 nm is not checked, only 800 nm is |
| split_p990_s099 | 4 | 0.30/0.13 | 1.56/0.13 | 0.99/1.50 x 1 | 0.019 | 0.449 | 0.055 | 0.264 | -0.007 | 20.1 / 21.6 | 96.45 | 0.530 / 0.384 | 1.783 | 6 / 54 | fails: nm_h_mismatch; abutment: MP_SRC finger of 990 nm is over 800 nm and breaks pSD.b |
| split_n1260 | 4 | 0.30/0.13 | 1.20/0.13 | 0.99/1.50 x 1 | 0.027 | 0.441 | 0.038 | 0.276 | -0.027 | 20.7 / 22.1 | 96.46 | 0.486 / 0.275 | 1.557 | – / – | fails: nm_h_mismatch; csl_inv_1: skelvo: error: template: pin landing at Metal3 track 1890 is under M2.d; pin landing at Metal3 track 1890 does not hold a Via2; pin landing at Metal3 track 2310 is under M2.d; csl_dffr_1: skelvo: error: template: pin landing at Metal3 track 1890 is under M2.d; pin landing at Metal3 track 1890 does not hold a Via2; pin landing at Metal3 track 2310 is under M2.d; abutment: MP_SRC finger of 990 nm is over 800 nm and breaks pSD.b |
| i4_l13_g78 | 4 | 0.30/0.13 | 2.34/0.13 | 0.80/1.50 x 1 | 0.013 | 0.455 | 0.072 | 0.249 | 0.011 | 20.2 / 21.0 | 96.36 | 0.559 / 0.474 | 2.047 | 6 / – | fails: nm_h_mismatch; csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net M does not route |
| i4_l13_g10 | 4 | 0.30/0.13 | 3.00/0.13 | 0.80/1.50 x 1 | 0.010 | 0.458 | 0.086 | 0.236 | 0.026 | 19.9 / 20.7 | 96.36 | 0.637 / 0.614 | 2.418 | 6 / – | fails: nm_h_mismatch; csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route |
| i4_l26_g52 | 4 | 0.30/0.26 | 1.56/0.26 | 0.80/1.50 x 1 | 0.024 | 0.363 | 0.054 | 0.175 | 0.008 | 14.6 / 15.2 | 97.48 | 0.523 / 0.366 | 1.854 | 7 / 62 | fails: nm_h_mismatch |
| i4_l26_g65 | 4 | 0.30/0.26 | 1.95/0.26 | 0.80/1.50 x 1 | 0.019 | 0.368 | 0.063 | 0.167 | 0.019 | 14.6 / 15.0 | 97.48 | 0.524 / 0.386 | 1.929 | 7 / – | fails: nm_h_mismatch; csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route, net M does not route, net Q does not route |
| i4_l26_g78 | 4 | 0.30/0.26 | 2.34/0.26 | 0.80/1.50 x 1 | 0.016 | 0.371 | 0.072 | 0.159 | 0.028 | 14.4 / 14.8 | 97.47 | 0.566 / 0.470 | 2.144 | 7 / – | fails: nm_h_mismatch; csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route, net M does not route, net Q does not route |
| i4_l26_g10 | 4 | 0.30/0.26 | 3.00/0.26 | 0.80/1.50 x 1 | 0.012 | 0.374 | 0.084 | 0.148 | 0.040 | 14.2 / 14.6 | 97.47 | 0.638 / 0.607 | 2.497 | 7 / – | fails: csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route, net M does not route, net Q does not route |
| i4_l39_g65 | 4 | 0.30/0.39 | 1.95/0.39 | 0.80/1.50 x 1 | 0.022 | 0.366 | 0.073 | 0.144 | 0.036 | 12.1 / 12.2 | 97.63 | 0.606 / 0.418 | 2.282 | 7 / – | fails: csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CLK does not route, net D does not route, net M does not route, net Q does not route |
| i4_l39_g78 | 4 | 0.30/0.39 | 2.34/0.39 | 0.80/1.50 x 1 | 0.018 | 0.370 | 0.082 | 0.136 | 0.045 | 11.9 / 12.1 | 97.63 | 0.652 / 0.508 | 2.519 | 7 / – | fails: csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CLK does not route, net D does not route, net M does not route, net Q does not route |
| i6_l26_g52 | 6 | 0.30/0.26 | 1.56/0.26 | 1.20/1.50 x 2 | 0.027 | 0.409 | 0.068 | 0.189 | 0.023 | 14.4 / 15.2 | 97.23 | 0.383 / 0.264 | 1.354 | 9 / 68 | fails: nm_h_mismatch |
| i6_l26_g65 | 6 | 0.30/0.26 | 1.95/0.26 | 1.20/1.50 x 2 | 0.022 | 0.414 | 0.078 | 0.181 | 0.034 | 14.5 / 15.0 | 97.22 | 0.382 / 0.279 | 1.408 | 9 / – | fails: csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route, net M does not route |
| i8_l13_g65 | 8 | 0.30/0.13 | 1.95/0.13 | 1.60/1.50 x 2 | 0.019 | 0.520 | 0.083 | 0.285 | 0.021 | 20.4 / 21.2 | 94.82 | 0.300 / 0.222 | 1.034 | 9 / – | fails: nm_h_mismatch; headroom; csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route, net M does not route |
| i8_l26_g52 | 8 | 0.30/0.26 | 1.56/0.26 | 1.60/1.50 x 2 | 0.030 | 0.445 | 0.079 | 0.200 | 0.034 | 15.2 / 15.2 | 96.72 | 0.317 / 0.215 | 1.097 | 9 / 68 | meets every row |
| i8_l26_g65 | 8 | 0.30/0.26 | 1.95/0.26 | 1.60/1.50 x 2 | 0.024 | 0.451 | 0.091 | 0.190 | 0.046 | 14.5 / 15.0 | 96.71 | 0.316 / 0.228 | 1.140 | 9 / – | fails: csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route, net M does not route |
| i8_l26_g78 | 8 | 0.30/0.26 | 2.34/0.26 | 1.60/1.50 x 2 | 0.019 | 0.455 | 0.102 | 0.181 | 0.058 | 14.3 / 14.8 | 96.70 | 0.338 / 0.276 | 1.256 | 9 / – | fails: csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net D does not route, net M does not route |
| i4_l52_g52 | 4 | 0.30/0.52 | 1.56/0.52 | 0.80/1.50 x 1 | 0.030 | 0.373 | 0.070 | 0.145 | 0.037 | 10.8 / 10.8 | 97.65 | 0.699 / 0.423 | 2.577 | 7 / – | fails: csl_dffr_1: skelvo: error: cell csl_dffr_1: no stage order routes; reasons: net CKB does not route, net CLK does not route, net M does not route |
| i6_l39_g52 | 6 | 0.30/0.39 | 1.56/0.39 | 1.20/1.50 x 2 | 0.031 | 0.413 | 0.079 | 0.167 | 0.041 | 11.9 / 12.4 | 97.37 | 0.445 / 0.284 | 1.614 | 9 / 77 | meets every row |
| i8_l39_g52 | 8 | 0.30/0.39 | 1.56/0.39 | 1.60/1.50 x 2 | 0.035 | 0.456 | 0.092 | 0.177 | 0.055 | 11.9 / 12.4 | 96.53 | 0.372 / 0.234 | 1.326 | 9 / 77 | meets every row |
| i8_l26_g56 | 8 | 0.30/0.26 | 1.68/0.26 | 1.60/1.50 x 2 | 0.027 | 0.448 | 0.084 | 0.196 | 0.040 | 14.3 / 15.2 | 96.71 | 0.324 / 0.234 | 1.139 | 9 / 68 | meets every row |

The chosen point is the one with the least csl_dffr_1 area that meets every row at every corner, the mismatch row included. Ties go to the smaller csl_inv_1, then to a point that also meets the stretch targets, then to the lower I_unit, then to the greater headroom. No point at 0.13 um meets the mismatch row, because the 0.30 um diode alone carries about 20 mV of sigma there. A Gv above 5.2 raises NM_H most, but it needs three or more legs a branch in csl_dffr_1, for which the planner finds no stage order that routes. A diode longer than the input device sits under the input's threshold, because the kit's NMOS threshold falls with length, and VOL rises past its limit. A diode under 0.30 um leaves no room for its contact. The template refused each shorter NMOS band that was tried (1260 nm in the study, and 1470, 1050 and 840 nm in a check of the template alone), because the pin landings and channel tracks are laid out for 1680 nm. A sign-off abutment run on cells drawn with 0.99 um MP_SRC fingers (pmos_finger_max 990) failed pSD.b where a tall finger's implant met a neighbour's, so the study fails any point with a PMOS band over 800 nm rather than checking it.

The threshold's fall with length comes from the model's extraction of a 0.30 um sg13_lv_nmos at tt, made by the same run of `python3 -m model.report`:

| L (um) | VT0 (V) | KP (uA/V^2) |
|---|---|---|
| 0.13 | 0.460 | 217 |
| 0.19 | 0.376 | 246 |
| 0.26 | 0.328 | 270 |
