# SKIPT at the crossings

Written by `make crossings`, which runs `signoff sim signoff/crossings/skipt_crossings.toml startup dc step ac loop headroom --corner CORNER --samples 0` on the extracted core at each corner below, so the rows with mismatch samples are left out. Each table is signoff's own, so a missed row reads as missed. The step_tt row is judged at the typical corner only, because elsewhere the step follows the spread of the feedback resistor, which the gain row judges, so its misses here are expected.

## ss_085C_1v62_rlow

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 5.176 | MHz | ss_085C_1v62_rlow | 5.176 | 5.176 | met |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 55.008 | deg | ss_085C_1v62_rlow | 55.008 | 55.008 | met |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.001498 | % FS | ss_085C_1v62_rlow | 0.001498 | 0.001498 | met |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.655 | V | ss_085C_1v62_rlow | 0.655 | 0.655 | missed |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.042669 | % | ss_085C_1v62_rlow | -0.042669 | -0.042669 | met |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -0.50919 | mV | ss_085C_1v62_rlow | -0.50919 | -0.50919 | met |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 26.196 | kOhm | ss_085C_1v62_rlow | 26.196 | 26.196 | met |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 50.392 | deg | ss_085C_1v62_rlow | 50.392 | 50.392 | missed |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 65.102 | deg | ss_085C_1v62_rlow | 65.102 | 65.102 | met |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.50919 | mV | ss_085C_1v62_rlow | 0.50919 | 0.50919 | met |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 5.5089 | % | ss_085C_1v62_rlow | 5.5089 | 5.5089 | met |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 26.526 | % | ss_085C_1v62_rlow | 26.526 | 26.526 | missed |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 94.305 | mV | ss_085C_1v62_rlow | 94.305 | 94.305 | missed |

Figures printed by the startup testbench:

```
swing_mv = 0.0002 err_mv = 0.509192 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -0.50919 dark_sweep_mv = -0.50919 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.654996 rf_kohm = 26.211 gain_err_pct = -0.0426691 
back_swing_mv = 0 overshoot_rise_pct = 5.50889 overshoot_fall_pct = 26.5262 in_min_v = 0.470781 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 5.20181 bw_mhz_at_1000na = 5.21744 bw_mhz_at_1500na = 5.22768 bw_mhz_at_2000na = 
5.24053 bw_mhz_at_2500na = 5.25608 bw_mhz_at_3000na = 5.27401 bw_mhz_at_3500na = 5.29359 
bw_mhz_at_4000na = 5.31373 bw_mhz_at_5000na = 5.3503 bw_mhz_at_7500na = 5.36902 bw_mhz_at_10000na = 
5.30273 bw_mhz_at_15000na = 5.21983 bw_mhz_at_20000na = 5.17657 bw_mhz_at_25000na = 5.17597 bw_mhz 
= 5.17597 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 55.0084 pm_deg_fc_mhz_at_0na = 2.74023 pm_x_deg_at_0na = 50.7791 
pm_x_deg_fc_mhz_at_0na = 4.99959 pm_o_deg_at_0na = 66.0092 pm_o_deg_fc_mhz_at_0na = 2.55939 
pm_deg_at_1000na = 55.3229 pm_deg_fc_mhz_at_1000na = 2.7591 pm_x_deg_at_1000na = 50.7978 
pm_x_deg_fc_mhz_at_1000na = 5.0512 pm_o_deg_at_1000na = 65.8221 pm_o_deg_fc_mhz_at_1000na = 2.58252 
pm_deg_at_2000na = 55.5293 pm_deg_fc_mhz_at_2000na = 2.77802 pm_x_deg_at_2000na = 50.7523 
pm_x_deg_fc_mhz_at_2000na = 5.09451 pm_o_deg_at_2000na = 65.662 pm_o_deg_fc_mhz_at_2000na = 2.60436 
pm_deg_at_2500na = 55.607 pm_deg_fc_mhz_at_2500na = 2.78839 pm_x_deg_at_2500na = 50.7092 
pm_x_deg_fc_mhz_at_2500na = 5.11536 pm_o_deg_at_2500na = 65.5831 pm_o_deg_fc_mhz_at_2500na = 
2.61581 pm_deg_at_3000na = 55.6751 pm_deg_fc_mhz_at_3000na = 2.79945 pm_x_deg_at_3000na = 50.6553 
pm_x_deg_fc_mhz_at_3000na = 5.13641 pm_o_deg_at_3000na = 65.5036 pm_o_deg_fc_mhz_at_3000na = 2.6278 
pm_deg_at_3500na = 55.7391 pm_deg_fc_mhz_at_3500na = 2.81105 pm_x_deg_at_3500na = 50.595 
pm_x_deg_fc_mhz_at_3500na = 5.15783 pm_o_deg_at_3500na = 65.424 pm_o_deg_fc_mhz_at_3500na = 2.64025 
pm_deg_at_4000na = 55.8009 pm_deg_fc_mhz_at_4000na = 2.82285 pm_x_deg_at_4000na = 50.5336 
pm_x_deg_fc_mhz_at_4000na = 5.17957 pm_o_deg_at_4000na = 65.3462 pm_o_deg_fc_mhz_at_4000na = 
2.65292 pm_deg_at_6000na = 56.1137 pm_deg_fc_mhz_at_6000na = 2.86292 pm_x_deg_at_6000na = 50.3924 
pm_x_deg_fc_mhz_at_6000na = 5.26221 pm_o_deg_at_6000na = 65.1015 pm_o_deg_fc_mhz_at_6000na = 
2.69786 pm_deg_at_12000na = 57.2926 pm_deg_fc_mhz_at_12000na = 2.86022 pm_x_deg_at_12000na = 
51.0682 pm_x_deg_fc_mhz_at_12000na = 5.35014 pm_o_deg_at_12000na = 65.1882 
pm_o_deg_fc_mhz_at_12000na = 2.71475 pm_deg_at_25000na = 57.4296 pm_deg_fc_mhz_at_25000na = 2.83162 
pm_x_deg_at_25000na = 51.4053 pm_x_deg_fc_mhz_at_25000na = 5.31192 pm_o_deg_at_25000na = 65.8699 
pm_o_deg_fc_mhz_at_25000na = 2.69126 pm_deg = 55.0084 pm_x_deg = 50.3924 pm_o_deg = 65.1015 
```

Figures printed by the headroom testbench:

```
x_pmos_vsd_min_mv = 94.3047 x_nmos_vds_min_mv = 314.152 x_pmos_cascode_vsd_min_mv = 284.599 
x_nmos_cascode_vds_min_mv = 142.713 
```

## ss_n20C_1v62_rlow

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 4.9225 | MHz | ss_n20C_1v62_rlow | 4.9225 | 4.9225 | met |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 60.172 | deg | ss_n20C_1v62_rlow | 60.172 | 60.172 | met |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00042337 | % FS | ss_n20C_1v62_rlow | 0.00042337 | 0.00042337 | met |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.62195 | V | ss_n20C_1v62_rlow | 0.62195 | 0.62195 | missed |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.02858 | % | ss_n20C_1v62_rlow | -0.02858 | -0.02858 | met |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -2.0746 | mV | ss_n20C_1v62_rlow | -2.0746 | -2.0746 | met |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 24.876 | kOhm | ss_n20C_1v62_rlow | 24.876 | 24.876 | met |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 58.194 | deg | ss_n20C_1v62_rlow | 58.194 | 58.194 | met |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 68.08 | deg | ss_n20C_1v62_rlow | 68.08 | 68.08 | met |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 2.0746 | mV | ss_n20C_1v62_rlow | 2.0746 | 2.0746 | met |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 7.9595 | % | ss_n20C_1v62_rlow | 7.9595 | 7.9595 | met |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 26.251 | % | ss_n20C_1v62_rlow | 26.251 | 26.251 | missed |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 92.786 | mV | ss_n20C_1v62_rlow | 92.786 | 92.786 | missed |

Figures printed by the startup testbench:

```
swing_mv = 0.0054 err_mv = 2.07457 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -2.07466 dark_sweep_mv = -2.07456 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.621946 rf_kohm = 24.8849 gain_err_pct = -0.0285795 
back_swing_mv = 0 overshoot_rise_pct = 7.95954 overshoot_fall_pct = 26.251 in_min_v = 0.473342 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 4.97741 bw_mhz_at_1000na = 4.96369 bw_mhz_at_1500na = 4.95776 bw_mhz_at_2000na = 
4.95249 bw_mhz_at_2500na = 4.9481 bw_mhz_at_3000na = 4.94488 bw_mhz_at_3500na = 4.94305 
bw_mhz_at_4000na = 4.94286 bw_mhz_at_5000na = 4.94903 bw_mhz_at_7500na = 4.99657 bw_mhz_at_10000na 
= 4.99685 bw_mhz_at_15000na = 4.93915 bw_mhz_at_20000na = 4.92248 bw_mhz_at_25000na = 4.93272 
bw_mhz = 4.92248 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 60.4592 pm_deg_fc_mhz_at_0na = 2.94182 pm_x_deg_at_0na = 58.1938 
pm_x_deg_fc_mhz_at_0na = 6.09307 pm_o_deg_at_0na = 68.1205 pm_o_deg_fc_mhz_at_0na = 2.79185 
pm_deg_at_1000na = 60.4259 pm_deg_fc_mhz_at_1000na = 2.93557 pm_x_deg_at_1000na = 58.2709 
pm_x_deg_fc_mhz_at_1000na = 6.07729 pm_o_deg_at_1000na = 68.1441 pm_o_deg_fc_mhz_at_1000na = 
2.78657 pm_deg_at_2000na = 60.3801 pm_deg_fc_mhz_at_2000na = 2.92945 pm_x_deg_at_2000na = 58.3327 
pm_x_deg_fc_mhz_at_2000na = 6.06088 pm_o_deg_at_2000na = 68.1595 pm_o_deg_fc_mhz_at_2000na = 
2.78116 pm_deg_at_2500na = 60.3538 pm_deg_fc_mhz_at_2500na = 2.92674 pm_x_deg_at_2500na = 58.3569 
pm_x_deg_fc_mhz_at_2500na = 6.05304 pm_o_deg_at_2500na = 68.1633 pm_o_deg_fc_mhz_at_2500na = 
2.77874 pm_deg_at_3000na = 60.3258 pm_deg_fc_mhz_at_3000na = 2.92449 pm_x_deg_at_3000na = 58.3754 
pm_x_deg_fc_mhz_at_3000na = 6.04585 pm_o_deg_at_3000na = 68.1637 pm_o_deg_fc_mhz_at_3000na = 
2.77673 pm_deg_at_3500na = 60.2968 pm_deg_fc_mhz_at_3500na = 2.92287 pm_x_deg_at_3500na = 58.3872 
pm_x_deg_fc_mhz_at_3500na = 6.03967 pm_o_deg_at_3500na = 68.1603 pm_o_deg_fc_mhz_at_3500na = 
2.77533 pm_deg_at_4000na = 60.2675 pm_deg_fc_mhz_at_4000na = 2.92212 pm_x_deg_at_4000na = 58.3909 
pm_x_deg_fc_mhz_at_4000na = 6.03493 pm_o_deg_at_4000na = 68.1527 pm_o_deg_fc_mhz_at_4000na = 
2.77477 pm_deg_at_6000na = 60.1722 pm_deg_fc_mhz_at_6000na = 2.93178 pm_x_deg_at_6000na = 58.303 
pm_x_deg_fc_mhz_at_6000na = 6.03891 pm_o_deg_at_6000na = 68.0804 pm_o_deg_fc_mhz_at_6000na = 
2.78494 pm_deg_at_12000na = 60.7394 pm_deg_fc_mhz_at_12000na = 2.96205 pm_x_deg_at_12000na = 
58.3838 pm_x_deg_fc_mhz_at_12000na = 6.14318 pm_o_deg_at_12000na = 68.1864 
pm_o_deg_fc_mhz_at_12000na = 2.82336 pm_deg_at_25000na = 60.6201 pm_deg_fc_mhz_at_25000na = 2.94218 
pm_x_deg_at_25000na = 58.5284 pm_x_deg_fc_mhz_at_25000na = 6.08523 pm_o_deg_at_25000na = 68.9027 
pm_o_deg_fc_mhz_at_25000na = 2.80321 pm_deg = 60.1722 pm_x_deg = 58.1938 pm_o_deg = 68.0804 
```

Figures printed by the headroom testbench:

```
x_pmos_vsd_min_mv = 92.7856 x_nmos_vds_min_mv = 241.15 x_pmos_cascode_vsd_min_mv = 329.688 
x_nmos_cascode_vds_min_mv = 216.393 
```

## ff_085C_1v62

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 4.8796 | MHz | ff_085C_1v62 | 4.8796 | 4.8796 | met |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 56.432 | deg | ff_085C_1v62 | 56.432 | 56.432 | met |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.0011969 | % FS | ff_085C_1v62 | 0.0011969 | 0.0011969 | met |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.66531 | V | ff_085C_1v62 | 0.66531 | 0.66531 | missed |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.034964 | % | ff_085C_1v62 | -0.034964 | -0.034964 | met |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -0.084533 | mV | ff_085C_1v62 | -0.084533 | -0.084533 | met |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 26.609 | kOhm | ff_085C_1v62 | 26.609 | 26.609 | met |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 53.064 | deg | ff_085C_1v62 | 53.064 | 53.064 | missed |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 67.213 | deg | ff_085C_1v62 | 67.213 | 67.213 | met |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.084533 | mV | ff_085C_1v62 | 0.084533 | 0.084533 | met |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 3.8496 | % | ff_085C_1v62 | 3.8496 | 3.8496 | met |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 24.677 | % | ff_085C_1v62 | 24.677 | 24.677 | missed |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 105.28 | mV | ff_085C_1v62 | 105.28 | 105.28 | met |

Figures printed by the startup testbench:

```
swing_mv = 0.0007 err_mv = 0.0845329 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -0.0845342 dark_sweep_mv = -0.0845333 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.665309 rf_kohm = 26.6217 gain_err_pct = -0.034964 
back_swing_mv = 0 overshoot_rise_pct = 3.84964 overshoot_fall_pct = 24.6773 in_min_v = 0.472164 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 4.9401 bw_mhz_at_1000na = 4.985 bw_mhz_at_1500na = 5.01038 bw_mhz_at_2000na = 
5.03714 bw_mhz_at_2500na = 5.06279 bw_mhz_at_3000na = 5.08551 bw_mhz_at_3500na = 5.10347 
bw_mhz_at_4000na = 5.1155 bw_mhz_at_5000na = 5.11915 bw_mhz_at_7500na = 5.04254 bw_mhz_at_10000na = 
4.96946 bw_mhz_at_15000na = 4.91287 bw_mhz_at_20000na = 4.88384 bw_mhz_at_25000na = 4.87961 bw_mhz 
= 4.87961 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 56.432 pm_deg_fc_mhz_at_0na = 2.67715 pm_x_deg_at_0na = 53.5874 
pm_x_deg_fc_mhz_at_0na = 5.08742 pm_o_deg_at_0na = 68.381 pm_o_deg_fc_mhz_at_0na = 2.49794 
pm_deg_at_1000na = 56.8215 pm_deg_fc_mhz_at_1000na = 2.71248 pm_x_deg_at_1000na = 53.4465 
pm_x_deg_fc_mhz_at_1000na = 5.17438 pm_o_deg_at_1000na = 68.0847 pm_o_deg_fc_mhz_at_1000na = 2.5367 
pm_deg_at_2000na = 57.1258 pm_deg_fc_mhz_at_2000na = 2.74825 pm_x_deg_at_2000na = 53.2741 
pm_x_deg_fc_mhz_at_2000na = 5.25395 pm_o_deg_at_2000na = 67.8108 pm_o_deg_fc_mhz_at_2000na = 
2.57456 pm_deg_at_2500na = 57.2707 pm_deg_fc_mhz_at_2500na = 2.76554 pm_x_deg_at_2500na = 53.1936 
pm_x_deg_fc_mhz_at_2500na = 5.29205 pm_o_deg_at_2500na = 67.6866 pm_o_deg_fc_mhz_at_2500na = 
2.59305 pm_deg_at_3000na = 57.4196 pm_deg_fc_mhz_at_3000na = 2.78168 pm_x_deg_at_3000na = 53.1276 
pm_x_deg_fc_mhz_at_3000na = 5.32871 pm_o_deg_at_3000na = 67.5734 pm_o_deg_fc_mhz_at_3000na = 
2.61064 pm_deg_at_3500na = 57.5761 pm_deg_fc_mhz_at_3500na = 2.79607 pm_x_deg_at_3500na = 53.0828 
pm_x_deg_fc_mhz_at_3500na = 5.36341 pm_o_deg_at_3500na = 67.4736 pm_o_deg_fc_mhz_at_3500na = 
2.62678 pm_deg_at_4000na = 57.7415 pm_deg_fc_mhz_at_4000na = 2.80821 pm_x_deg_at_4000na = 53.0639 
pm_x_deg_fc_mhz_at_4000na = 5.39555 pm_o_deg_at_4000na = 67.389 pm_o_deg_fc_mhz_at_4000na = 2.64101 
pm_deg_at_6000na = 58.4453 pm_deg_fc_mhz_at_6000na = 2.83062 pm_x_deg_at_6000na = 53.2487 
pm_x_deg_fc_mhz_at_6000na = 5.49012 pm_o_deg_at_6000na = 67.2128 pm_o_deg_fc_mhz_at_6000na = 
2.67407 pm_deg_at_12000na = 59.5902 pm_deg_fc_mhz_at_12000na = 2.81024 pm_x_deg_at_12000na = 
54.0464 pm_x_deg_fc_mhz_at_12000na = 5.55909 pm_o_deg_at_12000na = 67.3201 
pm_o_deg_fc_mhz_at_12000na = 2.67395 pm_deg_at_25000na = 59.6521 pm_deg_fc_mhz_at_25000na = 2.78571 
pm_x_deg_at_25000na = 54.3104 pm_x_deg_fc_mhz_at_25000na = 5.52052 pm_o_deg_at_25000na = 67.9489 
pm_o_deg_fc_mhz_at_25000na = 2.65484 pm_deg = 56.432 pm_x_deg = 53.0639 pm_o_deg = 67.2128 
```

Figures printed by the headroom testbench:

```
x_pmos_vsd_min_mv = 105.275 x_nmos_vds_min_mv = 292.136 x_pmos_cascode_vsd_min_mv = 259.874 
x_nmos_cascode_vds_min_mv = 161.296 
```

## ff_085C_1v62_rhigh

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 2.3141 | MHz | ff_085C_1v62_rhigh | 2.3141 | 2.3141 | met |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 69.134 | deg | ff_085C_1v62_rhigh | 69.134 | 69.134 | met |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.16264 | % FS | ff_085C_1v62_rhigh | 0.16264 | 0.16264 | met |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.88584 | V | ff_085C_1v62_rhigh | 0.88584 | 0.88584 | missed |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.18994 | % | ff_085C_1v62_rhigh | -0.18994 | -0.18994 | met |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.25066 | mV | ff_085C_1v62_rhigh | 0.25066 | 0.25066 | met |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 34.265 | kOhm | ff_085C_1v62_rhigh | 34.265 | 34.265 | met |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 66.161 | deg | ff_085C_1v62_rhigh | 66.161 | 66.161 | met |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 72.491 | deg | ff_085C_1v62_rhigh | 72.491 | 72.491 | met |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.25066 | mV | ff_085C_1v62_rhigh | 0.25066 | 0.25066 | met |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 1.2019 | % | ff_085C_1v62_rhigh | 1.2019 | 1.2019 | met |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 13.537 | % | ff_085C_1v62_rhigh | 13.537 | 13.537 | met |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 98.139 | mV | ff_085C_1v62_rhigh | 98.139 | 98.139 | missed |

Figures printed by the startup testbench:

```
swing_mv = 0.0007 err_mv = 0.250658 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.250658 dark_sweep_mv = 0.250658 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.885844 rf_kohm = 35.5012 gain_err_pct = -0.189943 
back_swing_mv = 0 overshoot_rise_pct = 1.2019 overshoot_fall_pct = 13.5372 in_min_v = 0.472023 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 2.50466 bw_mhz_at_1000na = 2.51926 bw_mhz_at_1500na = 2.52918 bw_mhz_at_2000na = 
2.53892 bw_mhz_at_2500na = 2.54697 bw_mhz_at_3000na = 2.55198 bw_mhz_at_3500na = 2.55327 
bw_mhz_at_4000na = 2.55068 bw_mhz_at_5000na = 2.53691 bw_mhz_at_7500na = 2.50047 bw_mhz_at_10000na 
= 2.48592 bw_mhz_at_15000na = 2.47201 bw_mhz_at_20000na = 2.46615 bw_mhz_at_25000na = 2.31407 
bw_mhz = 2.31407 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 69.1344 pm_deg_fc_mhz_at_0na = 1.74057 pm_x_deg_at_0na = 68.0368 
pm_x_deg_fc_mhz_at_0na = 5.36356 pm_o_deg_at_0na = 72.4911 pm_o_deg_fc_mhz_at_0na = 13.1236 
pm_deg_at_1000na = 69.8487 pm_deg_fc_mhz_at_1000na = 1.77659 pm_x_deg_at_1000na = 67.4199 
pm_x_deg_fc_mhz_at_1000na = 5.53342 pm_o_deg_at_1000na = 72.553 pm_o_deg_fc_mhz_at_1000na = 14.5343 
pm_deg_at_2000na = 70.3478 pm_deg_fc_mhz_at_2000na = 1.80909 pm_x_deg_at_2000na = 66.8889 
pm_x_deg_fc_mhz_at_2000na = 5.66659 pm_o_deg_at_2000na = 73.4496 pm_o_deg_fc_mhz_at_2000na = 
15.7452 pm_deg_at_2500na = 70.5684 pm_deg_fc_mhz_at_2500na = 1.82311 pm_x_deg_at_2500na = 66.6301 
pm_x_deg_fc_mhz_at_2500na = 5.72469 pm_o_deg_at_2500na = 74.1048 pm_o_deg_fc_mhz_at_2500na = 
16.3894 pm_deg_at_3000na = 70.7812 pm_deg_fc_mhz_at_3000na = 1.83475 pm_x_deg_at_3000na = 66.4216 
pm_x_deg_fc_mhz_at_3000na = 5.77713 pm_o_deg_at_3000na = 74.856 pm_o_deg_fc_mhz_at_3000na = 17.0295 
pm_deg_at_3500na = 70.9874 pm_deg_fc_mhz_at_3500na = 1.84349 pm_x_deg_at_3500na = 66.2688 
pm_x_deg_fc_mhz_at_3500na = 5.82323 pm_o_deg_at_3500na = 75.6634 pm_o_deg_fc_mhz_at_3500na = 
17.6391 pm_deg_at_4000na = 71.185 pm_deg_fc_mhz_at_4000na = 1.84919 pm_x_deg_at_4000na = 66.1717 
pm_x_deg_fc_mhz_at_4000na = 5.86237 pm_o_deg_at_4000na = 76.4684 pm_o_deg_fc_mhz_at_4000na = 
18.3381 pm_deg_at_6000na = 71.8108 pm_deg_fc_mhz_at_6000na = 1.85056 pm_x_deg_at_6000na = 66.1613 
pm_x_deg_fc_mhz_at_6000na = 5.95472 pm_o_deg_at_6000na = 78.9377 pm_o_deg_fc_mhz_at_6000na = 
1.80061 pm_deg_at_12000na = 72.33 pm_deg_fc_mhz_at_12000na = 1.84145 pm_x_deg_at_12000na = 66.3951 
pm_x_deg_fc_mhz_at_12000na = 6.00782 pm_o_deg_at_12000na = 78.916 pm_o_deg_fc_mhz_at_12000na = 
1.79852 pm_deg_at_25000na = 74.5371 pm_deg_fc_mhz_at_25000na = 1.6613 pm_x_deg_at_25000na = 69.3383 
pm_x_deg_fc_mhz_at_25000na = 5.58613 pm_o_deg_at_25000na = 82.9228 pm_o_deg_fc_mhz_at_25000na = 
1.65137 pm_deg = 69.1344 pm_x_deg = 66.1613 pm_o_deg = 72.4911 
```

Figures printed by the headroom testbench:

```
x_pmos_vsd_min_mv = 98.1392 x_nmos_vds_min_mv = 276.856 x_pmos_cascode_vsd_min_mv = 22.3913 
x_nmos_cascode_vds_min_mv = 160.988 
```

## sf_027C_1v80

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 3.3758 | MHz | sf_027C_1v80 | 3.3758 | 3.3758 | met |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 67.364 | deg | sf_027C_1v80 | 67.364 | 67.364 | met |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00046201 | % FS | sf_027C_1v80 | 0.00046201 | 0.00046201 | met |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.74971 | V | sf_027C_1v80 | 0.74971 | 0.74971 | met |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.022777 | % | sf_027C_1v80 | -0.022777 | -0.022777 | met |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -1.1418 | mV | sf_027C_1v80 | -1.1418 | -1.1418 | met |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 29.986 | kOhm | sf_027C_1v80 | 29.986 | 29.986 | met |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 63.881 | deg | sf_027C_1v80 | 63.881 | 63.881 | met |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 72.232 | deg | sf_027C_1v80 | 72.232 | 72.232 | met |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 1.1418 | mV | sf_027C_1v80 | 1.1418 | 1.1418 | met |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 2.2825 | % | sf_027C_1v80 | 2.2825 | 2.2825 | met |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 20.06 | % | sf_027C_1v80 | 20.06 | 20.06 | missed |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 124.27 | mV | sf_027C_1v80 | 124.27 | 124.27 | met |

Figures printed by the startup testbench:

```
swing_mv = 0.0012 err_mv = 1.14178 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -1.14177 dark_sweep_mv = -1.14177 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.749707 rf_kohm = 29.9951 gain_err_pct = -0.0227771 
back_swing_mv = 0 overshoot_rise_pct = 2.28249 overshoot_fall_pct = 20.0601 in_min_v = 0.473346 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 3.41528 bw_mhz_at_1000na = 3.41609 bw_mhz_at_1500na = 3.41969 bw_mhz_at_2000na = 
3.42549 bw_mhz_at_2500na = 3.43294 bw_mhz_at_3000na = 3.44123 bw_mhz_at_3500na = 3.44923 
bw_mhz_at_4000na = 3.45559 bw_mhz_at_5000na = 3.45941 bw_mhz_at_7500na = 3.42364 bw_mhz_at_10000na 
= 3.3954 bw_mhz_at_15000na = 3.37756 bw_mhz_at_20000na = 3.37752 bw_mhz_at_25000na = 3.3758 bw_mhz 
= 3.3758 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 67.3642 pm_deg_fc_mhz_at_0na = 2.30259 pm_x_deg_at_0na = 64.4485 
pm_x_deg_fc_mhz_at_0na = 6.27089 pm_o_deg_at_0na = 72.2324 pm_o_deg_fc_mhz_at_0na = 20.4533 
pm_deg_at_1000na = 67.3993 pm_deg_fc_mhz_at_1000na = 2.3059 pm_x_deg_at_1000na = 64.4694 
pm_x_deg_fc_mhz_at_1000na = 6.27914 pm_o_deg_at_1000na = 74 pm_o_deg_fc_mhz_at_1000na = 20.6859 
pm_deg_at_2000na = 67.4558 pm_deg_fc_mhz_at_2000na = 2.31551 pm_x_deg_at_2000na = 64.4058 
pm_x_deg_fc_mhz_at_2000na = 6.30251 pm_o_deg_at_2000na = 75.2728 pm_o_deg_fc_mhz_at_2000na = 2.222 
pm_deg_at_2500na = 67.4981 pm_deg_fc_mhz_at_2500na = 2.32273 pm_x_deg_at_2500na = 64.3325 
pm_x_deg_fc_mhz_at_2500na = 6.32088 pm_o_deg_at_2500na = 75.2372 pm_o_deg_fc_mhz_at_2500na = 
2.22983 pm_deg_at_3000na = 67.553 pm_deg_fc_mhz_at_3000na = 2.33104 pm_x_deg_at_3000na = 64.2355 
pm_x_deg_fc_mhz_at_3000na = 6.34326 pm_o_deg_at_3000na = 75.1953 pm_o_deg_fc_mhz_at_3000na = 
2.23883 pm_deg_at_3500na = 67.6218 pm_deg_fc_mhz_at_3500na = 2.33977 pm_x_deg_at_3500na = 64.1331 
pm_x_deg_fc_mhz_at_3500na = 6.3685 pm_o_deg_at_3500na = 75.1487 pm_o_deg_fc_mhz_at_3500na = 2.24804 
pm_deg_at_4000na = 67.7047 pm_deg_fc_mhz_at_4000na = 2.34808 pm_x_deg_at_4000na = 64.0372 
pm_x_deg_fc_mhz_at_4000na = 6.39515 pm_o_deg_at_4000na = 75.1018 pm_o_deg_fc_mhz_at_4000na = 
2.25704 pm_deg_at_6000na = 68.1243 pm_deg_fc_mhz_at_6000na = 2.36499 pm_x_deg_at_6000na = 63.8814 
pm_x_deg_fc_mhz_at_6000na = 6.48586 pm_o_deg_at_6000na = 74.9682 pm_o_deg_fc_mhz_at_6000na = 
2.27892 pm_deg_at_12000na = 68.7033 pm_deg_fc_mhz_at_12000na = 2.35137 pm_x_deg_at_12000na = 
64.1984 pm_x_deg_fc_mhz_at_12000na = 6.54173 pm_o_deg_at_12000na = 75.0131 
pm_o_deg_fc_mhz_at_12000na = 2.27487 pm_deg_at_25000na = 68.5253 pm_deg_fc_mhz_at_25000na = 2.33652 
pm_x_deg_at_25000na = 64.4392 pm_x_deg_fc_mhz_at_25000na = 6.48147 pm_o_deg_at_25000na = 75.5042 
pm_o_deg_fc_mhz_at_25000na = 2.26309 pm_deg = 67.3642 pm_x_deg = 63.8814 pm_o_deg = 72.2324 
```

Figures printed by the headroom testbench:

```
x_pmos_vsd_min_mv = 124.266 x_nmos_vds_min_mv = 255.039 x_pmos_cascode_vsd_min_mv = 337.653 
x_nmos_cascode_vds_min_mv = 192.164 
```

## fs_027C_1v80

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 3.3653 | MHz | fs_027C_1v80 | 3.3653 | 3.3653 | met |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 64.777 | deg | fs_027C_1v80 | 64.777 | 64.777 | met |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00060214 | % FS | fs_027C_1v80 | 0.00060214 | 0.00060214 | met |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.7497 | V | fs_027C_1v80 | 0.7497 | 0.7497 | met |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.023137 | % | fs_027C_1v80 | -0.023137 | -0.023137 | met |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -1.1301 | mV | fs_027C_1v80 | -1.1301 | -1.1301 | met |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 29.986 | kOhm | fs_027C_1v80 | 29.986 | 29.986 | met |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 64.35 | deg | fs_027C_1v80 | 64.35 | 64.35 | met |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 71.296 | deg | fs_027C_1v80 | 71.296 | 71.296 | met |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 1.1301 | mV | fs_027C_1v80 | 1.1301 | 1.1301 | met |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 2.3181 | % | fs_027C_1v80 | 2.3181 | 2.3181 | met |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 17.991 | % | fs_027C_1v80 | 17.991 | 17.991 | met |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 123.98 | mV | fs_027C_1v80 | 123.98 | 123.98 | met |

Figures printed by the startup testbench:

```
swing_mv = 0.0015 err_mv = 1.13012 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -1.13011 dark_sweep_mv = -1.13011 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.749704 rf_kohm = 29.9951 gain_err_pct = -0.0231371 
back_swing_mv = 0 overshoot_rise_pct = 2.31811 overshoot_fall_pct = 17.9907 in_min_v = 0.473101 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 3.44824 bw_mhz_at_1000na = 3.4257 bw_mhz_at_1500na = 3.41755 bw_mhz_at_2000na = 
3.41212 bw_mhz_at_2500na = 3.40979 bw_mhz_at_3000na = 3.41065 bw_mhz_at_3500na = 3.41478 
bw_mhz_at_4000na = 3.42171 bw_mhz_at_5000na = 3.4407 bw_mhz_at_7500na = 3.45687 bw_mhz_at_10000na = 
3.41016 bw_mhz_at_15000na = 3.3746 bw_mhz_at_20000na = 3.36532 bw_mhz_at_25000na = 3.36839 bw_mhz = 
3.36532 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 64.7774 pm_deg_fc_mhz_at_0na = 2.21342 pm_x_deg_at_0na = 65.472 
pm_x_deg_fc_mhz_at_0na = 5.6875 pm_o_deg_at_0na = 71.2957 pm_o_deg_fc_mhz_at_0na = 14.5477 
pm_deg_at_1000na = 65.6533 pm_deg_fc_mhz_at_1000na = 2.23707 pm_x_deg_at_1000na = 65.2174 
pm_x_deg_fc_mhz_at_1000na = 5.85383 pm_o_deg_at_1000na = 71.4871 pm_o_deg_fc_mhz_at_1000na = 
16.0781 pm_deg_at_2000na = 66.22 pm_deg_fc_mhz_at_2000na = 2.25413 pm_x_deg_at_2000na = 65.0762 
pm_x_deg_fc_mhz_at_2000na = 5.96558 pm_o_deg_at_2000na = 72.5378 pm_o_deg_fc_mhz_at_2000na = 17.338 
pm_deg_at_2500na = 66.4254 pm_deg_fc_mhz_at_2500na = 2.26212 pm_x_deg_at_2500na = 65.0122 
pm_x_deg_fc_mhz_at_2500na = 6.00931 pm_o_deg_at_2500na = 73.1465 pm_o_deg_fc_mhz_at_2500na = 
17.8549 pm_deg_at_3000na = 66.5937 pm_deg_fc_mhz_at_3000na = 2.27057 pm_x_deg_at_3000na = 64.9408 
pm_x_deg_fc_mhz_at_3000na = 6.04845 pm_o_deg_at_3000na = 73.8143 pm_o_deg_fc_mhz_at_3000na = 
18.4014 pm_deg_at_3500na = 66.7342 pm_deg_fc_mhz_at_3500na = 2.27985 pm_x_deg_at_3500na = 64.857 
pm_x_deg_fc_mhz_at_3500na = 6.08506 pm_o_deg_at_3500na = 74.4864 pm_o_deg_fc_mhz_at_3500na = 
18.8966 pm_deg_at_4000na = 66.8553 pm_deg_fc_mhz_at_4000na = 2.29013 pm_x_deg_at_4000na = 64.76 
pm_x_deg_fc_mhz_at_4000na = 6.12059 pm_o_deg_at_4000na = 75.1538 pm_o_deg_fc_mhz_at_4000na = 
19.3572 pm_deg_at_6000na = 67.2867 pm_deg_fc_mhz_at_6000na = 2.33396 pm_x_deg_at_6000na = 64.3496 
pm_x_deg_fc_mhz_at_6000na = 6.25935 pm_o_deg_at_6000na = 74.9621 pm_o_deg_fc_mhz_at_6000na = 
2.24212 pm_deg_at_12000na = 68.3505 pm_deg_fc_mhz_at_12000na = 2.33925 pm_x_deg_at_12000na = 
64.4953 pm_x_deg_fc_mhz_at_12000na = 6.41862 pm_o_deg_at_12000na = 74.8233 
pm_o_deg_fc_mhz_at_12000na = 2.26145 pm_deg_at_25000na = 68.3267 pm_deg_fc_mhz_at_25000na = 2.32577 
pm_x_deg_at_25000na = 64.755 pm_x_deg_fc_mhz_at_25000na = 6.38181 pm_o_deg_at_25000na = 75.3004 
pm_o_deg_fc_mhz_at_25000na = 2.25265 pm_deg = 64.7774 pm_x_deg = 64.3496 pm_o_deg = 71.2957 
```

Figures printed by the headroom testbench:

```
x_pmos_vsd_min_mv = 123.984 x_nmos_vds_min_mv = 262.672 x_pmos_cascode_vsd_min_mv = 336.19 
x_nmos_cascode_vds_min_mv = 183.335 
```

