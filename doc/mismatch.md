# Mismatch of the matched blocks

The channel holds its balance only as well as four groups of devices match. The two PWM comparators must switch at the same carrier level and with the same delay, the first-integrator OTA must have a small input offset, the P and N resistor strings of the network must give the same gain ratio, and the carrier's threshold ladder and current mirrors set its levels and frequency. This note gives the mean and sigma of each at the three corners, as inputs for the loop model. All figures are from the schematic netlists.

## How the samples are made

Every figure comes from `signoff sim` with `--samples N`. In a mismatch sample, signoff loads the kit's mismatch sections for the corner's models and sets `.option seed=N` for sample N, counting from 1. Sample N therefore draws the same deviations at every corner and in every rerun, so the three corner columns below are the same set of dice under three sets of models, not three independent sets. Mean and sigma are taken over the samples of one corner, with the sigma over N - 1. The comparator bench takes 6 to 8 min a sample on one core, so it has 15 samples per corner and every other bench has 30.

| Corner | MOS models | rppd and MIM models | VDDA | Temperature | VDDH | fsel, gsel |
|---|---|---|---|---|---|---|
| typical | mos_tt_mismatch | res_typ_mismatch, cap_typ_mismatch | 2.65 V | 27 C | 3.6 V | 0, 3 |
| slow | mos_ss_mismatch | res_wcs_mismatch, cap_wcs_mismatch | 2.52 V | -40 C | 2.7 V | 0, 3 |
| fast | mos_ff_mismatch | res_bcs_mismatch, cap_bcs_mismatch | 2.78 V | 85 C | 4.8 V | 0, 3 |

The kit draws each device's mismatch inside that device's own subcircuit. Separate instances are independent, copies made with m= share one draw, and a device with several fingers (ng=) is one device with the spread of its whole area. Every matched pair in the cells is drawn as separate instances except C1 of the network, whose P and N banks are XC1PA and XC1NA (m=8) and XC1PB and XC1NB (m=23). Each bank therefore moves as one capacitor. Note that the kit scales the MIM mismatch with the area of one unit and not with m, so a bank gets the sigma of a single 37 um unit (about 0.027 %), which is 2.8 times (8 units) and 4.8 times (23 units) what separate units would give. The C2 bank of the gm-C integrator is drawn with m= in the same way, but it is a single floating capacitor with no partner. C1 enters none of the DC figures below.

The runs were made with the commands given in each section, each into its own scratch folder with `--out`. `make mismatch` runs all twelve again, one after another, into build/mismatch/.

## Comparator

Bench comparator, 15 samples per corner:

```
signoff sim signoff/awabridge.toml comparator --corner typical --samples 15 -j 1
signoff sim signoff/awabridge.toml comparator --corner slow --samples 15 -j 1
signoff sim signoff/awabridge.toml comparator --corner fast --samples 15 -j 1
```

The bench drives instances A and B as in the channel and steps the carrier 20 mV past each end level (1.25 and 2.25 V at VDDA 2.65 V, scaled with VDDA), then ramps it slowly through 50 mV either side of each level. For each sample it prints the largest of the four delays at each end (`delay_low_ns`, `delay_high_ns`), the largest A-to-B gap of the four edges (`match_ns`) and the largest trip shift of either instance at either end (`offset_mv`).

Those four are magnitudes, so the loop model should take the signed figures in the second table. They come from the measure lines of the same runs. The trip shift is the carrier level midway between the rising and falling switching points on the ramp, less the nominal level. The skew of an edge is the delay of A less the delay of B, both measured from the same carrier step.

| Figure | Typical mean | Typical sigma | Slow mean | Slow sigma | Fast mean | Fast sigma | Samples (typical/slow/fast) |
|---|---|---|---|---|---|---|---|
| `delay_low_ns` | 15.9 | 1.19 | 17.9 | 1.4 | 14.27 | 1.19 | 13/13/13 |
| `delay_high_ns` | 15.61 | 1.05 | 17.6 | 1.45 | 13.97 | 0.864 | 13/13/13 |
| `match_ns` | 3.373 | 1.36 | 3.506 | 1.9 | 3.869 | 1.57 | 13/13/13 |
| `offset_mv` | 21.46 | 6.75 | 19.67 | 7.23 | 26.14 | 6.85 | 13/13/13 |

| Figure | Typical mean | Typical sigma | Slow mean | Slow sigma | Fast mean | Fast sigma | Samples (typical/slow/fast) |
|---|---|---|---|---|---|---|---|
| `skew_low_rise_ns` | -1.995 | 2.02 | -1.332 | 2.68 | -2.937 | 1.91 | 13/13/13 |
| `skew_low_fall_ns` | 2.847 | 2.28 | 2.285 | 2.87 | 3.755 | 1.93 | 15/15/15 |
| `skew_high_rise_ns` | -1.197 | 2.01 | -0.4565 | 2.79 | -2.011 | 1.77 | 13/13/13 |
| `skew_high_fall_ns` | 1.901 | 2.15 | 1.29 | 2.73 | 2.783 | 1.81 | 15/15/15 |
| `trip_high_a_mv` | -1.833 | 14.1 | -3.909 | 15.2 | -1.174 | 13.4 | 15/15/15 |
| `trip_low_a_mv` | 1.686 | 14.7 | -1.036 | 15.9 | 2.479 | 13.9 | 15/15/15 |
| `trip_high_b_mv` | -16.5 | 14.7 | -12.68 | 16.1 | -20.76 | 11.9 | 15/15/14 |
| `trip_low_b_mv` | -18.5 | 13.3 | -16.66 | 16.7 | -25.18 | 12.4 | 14/15/14 |

The trip shifts spread by about 15 mV, which is close to the 20 mV overdrive of the bench's steps. Where a trip shift exceeds 20 mV against a step, that edge does not switch until the next 0.3 V step 1 us later, and the bench reports a delay near 1000 ns. Where it exceeds 50 mV, the ramp never crosses it and the measure fails, which voids the whole run. The samples column counts only the samples in which a figure was measured properly, and the printed figures are counted only where all four trip shifts and all eight delays were. Samples 3 and 13 are affected at every corner, because a sample draws the same deviations at each corner. In both, B trips 38 to 50 mV low, so its rising edges miss the 20 mV steps and are left out of the delay figures. In sample 3 at typical and fast, B's low-end trip also lies beyond the ramp, so signoff counts that run as failed. Leaving these samples out makes the sigma of the trip shifts of B read low.

Note that the steps are placed 20 mV from the nominal level, not from each instance's own trip point, so an instance that trips early sees more overdrive and switches faster. Much of the spread of the skews comes from the trip shifts in this way, and the loop model should not add the two as independent.

The means are not zero. B trips 13 to 25 mV low at both ends in every corner while A stays within 4 mV, and the rising and falling skews have opposite signs. Part of this comes from the bench, which sets the two feedforward inputs of A and B 0.2 V apart with opposite signs and relies on the feedforward pair having exactly half the gain of the main pair.

## OTA input offset

Bench mismatch_ota, 30 samples per corner:

```
signoff sim signoff/awabridge.toml mismatch_ota --corner typical --samples 30 -j 1
signoff sim signoff/awabridge.toml mismatch_ota --corner slow --samples 30 -j 1
signoff sim signoff/awabridge.toml mismatch_ota --corner fast --samples 30 -j 1
```

The OTA sits alone in a unity-gain DC servo. Each output drives the opposite input through an ideal level shift that places the inputs where the summing nodes sit in the channel at gain code 3 (1.44 V at typical), and the outputs carry the channel's capacitive load. The loop nulls the differential output, so `offset_mv` (v(inp) - v(inn)) is the open-loop input offset to within 1/A0, which is 87 dB. A positive offset means that inp must sit above inn for balanced outputs. The output common mode is given too, because the CMFB reference and its pairs spread it.

| Figure | Typical mean | Typical sigma | Slow mean | Slow sigma | Fast mean | Fast sigma | Samples (typical/slow/fast) |
|---|---|---|---|---|---|---|---|
| `offset_mv` | -0.05457 | 0.938 | -0.04389 | 0.922 | -0.06443 | 0.961 | 30/30/30 |
| `vod_mv` | 0.05457 | 0.938 | 0.04389 | 0.922 | 0.06443 | 0.961 | 30/30/30 |
| `vocm_v` | 1.393 | 0.0297 | 1.34 | 0.0288 | 1.448 | 0.0301 | 30/30/30 |

## Network resistor strings

Bench mismatch_network, 30 samples per corner:

```
signoff sim signoff/awabridge.toml mismatch_network --corner typical --samples 30 -j 1
signoff sim signoff/awabridge.toml mismatch_network --corner slow --samples 30 -j 1
signoff sim signoff/awabridge.toml mismatch_network --corner fast --samples 30 -j 1
```

The OTA is replaced by sources that hold the summing nodes sp and sn at its virtual ground (the same level as above), and each string has 0.2 V across it. Rin runs from the input pin through the selected tap and its switch to the summing node, and Rfb is the 12-unit string from the opposite output. Each operating point gives all four resistances at gain code 3, then again at gain code 0. The side-to-side errors are given in percent.

| Figure | Definition |
|---|---|
| `rin3_match_pct`, `rin0_match_pct` | 100 (Rin,P / Rin,N - 1) at gain codes 3 and 0 |
| `rfb_match_pct` | 100 (Rfb,P / Rfb,N - 1), the same string at both codes |
| `ratio3_match_pct`, `ratio0_match_pct` | 100 ((Rfb,P / Rin,P) / (Rfb,N / Rin,N) - 1), the gain mismatch between the sides |

`gain3` and `gain0` are the P-side ratio Rfb/Rin. They read about 0.3 % (code 3) and 0.1 % (code 0) under the ideal 3 and 1 because of the switch in series with Rin.

| Figure | Typical mean | Typical sigma | Slow mean | Slow sigma | Fast mean | Fast sigma | Samples (typical/slow/fast) |
|---|---|---|---|---|---|---|---|
| `gain3` | 2.99 | 0.0015 | 2.987 | 0.00149 | 2.992 | 0.00151 | 30/30/30 |
| `rfb_match_pct` | -0.004012 | 0.0227 | -0.004012 | 0.0227 | -0.004012 | 0.0227 | 30/30/30 |
| `rin3_match_pct` | -0.005466 | 0.0585 | -0.005823 | 0.0592 | -0.005322 | 0.0583 | 30/30/30 |
| `ratio3_match_pct` | 0.001492 | 0.0704 | 0.00185 | 0.0708 | 0.001348 | 0.0703 | 30/30/30 |
| `gain0` | 0.999 | 0.000367 | 0.9986 | 0.000368 | 0.9991 | 0.000367 | 30/30/30 |
| `rin0_match_pct` | -0.01071 | 0.0295 | -0.01102 | 0.0296 | -0.01062 | 0.0294 | 30/30/30 |
| `ratio0_match_pct` | 0.006707 | 0.0399 | 0.007014 | 0.0401 | 0.006619 | 0.0399 | 30/30/30 |

The rppd mismatch is relative, so the same seeds give nearly the same figures at every corner, and only the switches' share changes. At code 3 Rin is four units and a switch, which is why its spread and that of the ratio are larger than at code 0.

## Carrier

Bench carrier, 30 samples per corner:

```
signoff sim signoff/awabridge.toml carrier --corner typical --samples 30 -j 1
signoff sim signoff/awabridge.toml carrier --corner slow --samples 30 -j 1
signoff sim signoff/awabridge.toml carrier --corner fast --samples 30 -j 1
```

The bench runs the carrier at fsel 0 (150 kHz) for 16 periods and reads the settled bottom and top of the triangle (`vmin`, `vmax`) and its frequency over three periods. Each command also makes the two runs without mismatch (fsel 0 and 1) of the carrier_startup row, and the fsel 0 run is given as the nominal.

| Figure | Typical nominal | Typical mean | Typical sigma | Slow nominal | Slow mean | Slow sigma | Fast nominal | Fast mean | Fast sigma | Samples (typical/slow/fast) |
|---|---|---|---|---|---|---|---|---|---|---|
| `vmax` | 2.257 | 2.257 | 0.00656 | 2.145 | 2.144 | 0.00658 | 2.369 | 2.369 | 0.00655 | 30/30/30 |
| `vmin` | 1.244 | 1.244 | 0.00502 | 1.184 | 1.183 | 0.005 | 1.305 | 1.304 | 0.00505 | 30/30/30 |
| `freq_khz` | 152.5 | 152.3 | 1.88 | 126.5 | 126.4 | 1.7 | 185.9 | 185.7 | 2.06 | 30/30/30 |

There is one carrier in the channel, so these spreads move both comparators' references together.
