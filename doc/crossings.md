# SKIPT at the crossings

Written by `make crossings`, which runs `signoff sim signoff/crossings/skipt_crossings.toml startup dc step ac loop --corner CORNER` on the schematic at each corner below. Each table is signoff's own, so a missed row reads as missed. The step_tt row is judged at the typical corner only, because elsewhere the step follows the spread of the feedback resistor, which the gain row judges, so its misses here are expected.

## ss_085C_1v62_rlow

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 5.042 | MHz | ss_085C_1v62_rlow | 5.042 | 5.042 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 56.336 | deg | ss_085C_1v62_rlow | 56.336 | 56.336 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.001433 | % FS | ss_085C_1v62_rlow | 0.001433 | 0.001433 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.655 | V | ss_085C_1v62_rlow | 0.655 | 0.655 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.041753 | % | ss_085C_1v62_rlow | -0.041753 | -0.041753 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.50177 | mV | ss_085C_1v62_rlow | 0.50177 | 0.50177 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 26.196 | kOhm | ss_085C_1v62_rlow | 26.196 | 26.196 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 53.16 | deg | ss_085C_1v62_rlow | 53.16 | 53.16 | missed on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 65.407 | deg | ss_085C_1v62_rlow | 65.407 | 65.407 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.50177 | mV | ss_085C_1v62_rlow | 0.50177 | 0.50177 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 8.9852 | % | ss_085C_1v62_rlow | 8.9852 | 8.9852 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 25.546 | % | ss_085C_1v62_rlow | 25.546 | 25.546 | missed on the schematic |
| transimpedance loop margin in every sample | at least 55 | 52.943 | deg | ss_085C_1v62_rlow sample 7 | 52.943 | 59.705 | missed on the schematic |
| follower loop margin in every sample | at least 55 | 49.089 | deg | ss_085C_1v62_rlow sample 11 | 49.089 | 55.913 | missed on the schematic |
| buffer loop margin in every sample | at least 55 | 61.999 | deg | ss_085C_1v62_rlow sample 10 | 61.999 | 66.94 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0003 err_mv = 0.501766 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.501765 dark_sweep_mv = 0.501766 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.655002 rf_kohm = 26.211 gain_err_pct = -0.0417534 
back_swing_mv = 0 overshoot_rise_pct = 8.98516 overshoot_fall_pct = 25.5464 in_min_v = 0.472699 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 5.10557 bw_mhz_at_1000na = 5.11559 bw_mhz_at_1500na = 5.12158 bw_mhz_at_2000na = 
5.12821 bw_mhz_at_2500na = 5.13544 bw_mhz_at_3000na = 5.14287 bw_mhz_at_3500na = 5.15009 
bw_mhz_at_4000na = 5.15674 bw_mhz_at_5000na = 5.16664 bw_mhz_at_7500na = 5.16563 bw_mhz_at_10000na 
= 5.13945 bw_mhz_at_15000na = 5.08196 bw_mhz_at_20000na = 5.05653 bw_mhz_at_25000na = 5.042 bw_mhz 
= 5.042 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 56.3363 pm_deg_fc_mhz_at_0na = 2.75625 pm_x_deg_at_0na = 53.2369 
pm_x_deg_fc_mhz_at_0na = 5.12134 pm_o_deg_at_0na = 65.4073 pm_o_deg_fc_mhz_at_0na = 15.8459 
pm_deg_at_1000na = 56.4563 pm_deg_fc_mhz_at_1000na = 2.76797 pm_x_deg_at_1000na = 53.2293 
pm_x_deg_fc_mhz_at_1000na = 5.14841 pm_o_deg_at_1000na = 65.9725 pm_o_deg_fc_mhz_at_1000na = 16.26 
pm_deg_at_2000na = 56.5627 pm_deg_fc_mhz_at_2000na = 2.77993 pm_x_deg_at_2000na = 53.2088 
pm_x_deg_fc_mhz_at_2000na = 5.17457 pm_o_deg_at_2000na = 66.1218 pm_o_deg_fc_mhz_at_2000na = 
2.60974 pm_deg_at_2500na = 56.6157 pm_deg_fc_mhz_at_2500na = 2.78619 pm_x_deg_at_2500na = 53.1951 
pm_x_deg_fc_mhz_at_2500na = 5.18805 pm_o_deg_at_2500na = 66.0631 pm_o_deg_fc_mhz_at_2500na = 
2.61695 pm_deg_at_3000na = 56.6708 pm_deg_fc_mhz_at_3000na = 2.79256 pm_x_deg_at_3000na = 53.1812 
pm_x_deg_fc_mhz_at_3000na = 5.20185 pm_o_deg_at_3000na = 66.007 pm_o_deg_fc_mhz_at_3000na = 2.62427 
pm_deg_at_3500na = 56.7289 pm_deg_fc_mhz_at_3500na = 2.7989 pm_x_deg_at_3500na = 53.1687 
pm_x_deg_fc_mhz_at_3500na = 5.21587 pm_o_deg_at_3500na = 65.9545 pm_o_deg_fc_mhz_at_3500na = 
2.63158 pm_deg_at_4000na = 56.7909 pm_deg_fc_mhz_at_4000na = 2.80506 pm_x_deg_at_4000na = 53.1596 
pm_x_deg_fc_mhz_at_4000na = 5.22996 pm_o_deg_at_4000na = 65.9067 pm_o_deg_fc_mhz_at_4000na = 
2.63875 pm_deg_at_6000na = 57.0695 pm_deg_fc_mhz_at_6000na = 2.82516 pm_x_deg_at_6000na = 53.1789 
pm_x_deg_fc_mhz_at_6000na = 5.28253 pm_o_deg_at_6000na = 65.7776 pm_o_deg_fc_mhz_at_6000na = 
2.66318 pm_deg_at_12000na = 57.7526 pm_deg_fc_mhz_at_12000na = 2.8333 pm_x_deg_at_12000na = 53.5558 
pm_x_deg_fc_mhz_at_12000na = 5.35061 pm_o_deg_at_12000na = 65.8584 pm_o_deg_fc_mhz_at_12000na = 
2.68172 pm_deg_at_25000na = 57.4679 pm_deg_fc_mhz_at_25000na = 2.79381 pm_x_deg_at_25000na = 
53.7837 pm_x_deg_fc_mhz_at_25000na = 5.26257 pm_o_deg_at_25000na = 66.6284 
pm_o_deg_fc_mhz_at_25000na = 2.64191 pm_deg = 56.3363 pm_x_deg = 53.1596 pm_o_deg = 65.4073 
```

## ss_n20C_1v62_rlow

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 4.8391 | MHz | ss_n20C_1v62_rlow | 4.8391 | 4.8391 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 60.113 | deg | ss_n20C_1v62_rlow | 60.113 | 60.113 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00040732 | % FS | ss_n20C_1v62_rlow | 0.00040732 | 0.00040732 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.62195 | V | ss_n20C_1v62_rlow | 0.62195 | 0.62195 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.028242 | % | ss_n20C_1v62_rlow | -0.028242 | -0.028242 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -0.91969 | mV | ss_n20C_1v62_rlow | -0.91969 | -0.91969 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 24.876 | kOhm | ss_n20C_1v62_rlow | 24.876 | 24.876 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 60.466 | deg | ss_n20C_1v62_rlow | 60.466 | 60.466 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 62.109 | deg | ss_n20C_1v62_rlow | 62.109 | 62.109 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.91969 | mV | ss_n20C_1v62_rlow | 0.91969 | 0.91969 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 13.916 | % | ss_n20C_1v62_rlow | 13.916 | 13.916 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 22.952 | % | ss_n20C_1v62_rlow | 22.952 | 22.952 | missed on the schematic |
| transimpedance loop margin in every sample | at least 55 | 55.489 | deg | ss_n20C_1v62_rlow sample 16 | 55.489 | 63.724 | met on the schematic |
| follower loop margin in every sample | at least 55 | 55.054 | deg | ss_n20C_1v62_rlow sample 11 | 55.054 | 62.964 | met on the schematic |
| buffer loop margin in every sample | at least 55 | 55.786 | deg | ss_n20C_1v62_rlow sample 29 | 55.786 | 66.779 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0013 err_mv = 0.919689 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -0.919692 dark_sweep_mv = -0.919693 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.621948 rf_kohm = 24.8849 gain_err_pct = -0.028242 
back_swing_mv = 0 overshoot_rise_pct = 13.9163 overshoot_fall_pct = 22.9516 in_min_v = 0.475099 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 4.89382 bw_mhz_at_1000na = 4.88576 bw_mhz_at_1500na = 4.88305 bw_mhz_at_2000na = 
4.88154 bw_mhz_at_2500na = 4.8812 bw_mhz_at_3000na = 4.88218 bw_mhz_at_3500na = 4.88432 
bw_mhz_at_4000na = 4.88759 bw_mhz_at_5000na = 4.89643 bw_mhz_at_7500na = 4.91658 bw_mhz_at_10000na 
= 4.90573 bw_mhz_at_15000na = 4.85779 bw_mhz_at_20000na = 4.83911 bw_mhz_at_25000na = 4.84275 
bw_mhz = 4.83911 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 60.2447 pm_deg_fc_mhz_at_0na = 2.90362 pm_x_deg_at_0na = 60.4658 
pm_x_deg_fc_mhz_at_0na = 5.97329 pm_o_deg_at_0na = 62.1091 pm_o_deg_fc_mhz_at_0na = 19.8962 
pm_deg_at_1000na = 60.2208 pm_deg_fc_mhz_at_1000na = 2.90079 pm_x_deg_at_1000na = 60.5167 
pm_x_deg_fc_mhz_at_1000na = 5.96471 pm_o_deg_at_1000na = 63.0575 pm_o_deg_fc_mhz_at_1000na = 
19.8458 pm_deg_at_2000na = 60.1836 pm_deg_fc_mhz_at_2000na = 2.89904 pm_x_deg_at_2000na = 60.5484 
pm_x_deg_fc_mhz_at_2000na = 5.95618 pm_o_deg_at_2000na = 63.8341 pm_o_deg_fc_mhz_at_2000na = 
19.8023 pm_deg_at_2500na = 60.1634 pm_deg_fc_mhz_at_2500na = 2.89889 pm_x_deg_at_2500na = 60.555 
pm_x_deg_fc_mhz_at_2500na = 5.95286 pm_o_deg_at_2500na = 64.1819 pm_o_deg_fc_mhz_at_2500na = 
19.7938 pm_deg_at_3000na = 60.1441 pm_deg_fc_mhz_at_3000na = 2.89934 pm_x_deg_at_3000na = 60.5552 
pm_x_deg_fc_mhz_at_3000na = 5.95062 pm_o_deg_at_3000na = 64.5138 pm_o_deg_fc_mhz_at_3000na = 
19.7977 pm_deg_at_3500na = 60.1268 pm_deg_fc_mhz_at_3500na = 2.90044 pm_x_deg_at_3500na = 60.5492 
pm_x_deg_fc_mhz_at_3500na = 5.94971 pm_o_deg_at_3500na = 64.8361 pm_o_deg_fc_mhz_at_3500na = 
19.8153 pm_deg_at_4000na = 60.113 pm_deg_fc_mhz_at_4000na = 2.9022 pm_x_deg_at_4000na = 60.5379 
pm_x_deg_fc_mhz_at_4000na = 5.95033 pm_o_deg_at_4000na = 65.1518 pm_o_deg_fc_mhz_at_4000na = 
19.8469 pm_deg_at_6000na = 60.1152 pm_deg_fc_mhz_at_6000na = 2.91473 pm_x_deg_at_6000na = 60.4682 
pm_x_deg_fc_mhz_at_6000na = 5.96915 pm_o_deg_at_6000na = 66.2859 pm_o_deg_fc_mhz_at_6000na = 20.125 
pm_deg_at_12000na = 60.6168 pm_deg_fc_mhz_at_12000na = 2.93377 pm_x_deg_at_12000na = 60.6696 
pm_x_deg_fc_mhz_at_12000na = 6.0557 pm_o_deg_at_12000na = 67.9096 pm_o_deg_fc_mhz_at_12000na = 
21.1441 pm_deg_at_25000na = 60.1839 pm_deg_fc_mhz_at_25000na = 2.8952 pm_x_deg_at_25000na = 60.8472 
pm_x_deg_fc_mhz_at_25000na = 5.93421 pm_o_deg_at_25000na = 69.4278 pm_o_deg_fc_mhz_at_25000na = 
2.7408 pm_deg = 60.113 pm_x_deg = 60.4658 pm_o_deg = 62.1091 
```

## ff_085C_1v62

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 4.7523 | MHz | ff_085C_1v62 | 4.7523 | 4.7523 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 58.638 | deg | ff_085C_1v62 | 58.638 | 58.638 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.0011665 | % FS | ff_085C_1v62 | 0.0011665 | 0.0011665 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.66531 | V | ff_085C_1v62 | 0.66531 | 0.66531 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.034709 | % | ff_085C_1v62 | -0.034709 | -0.034709 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.41178 | mV | ff_085C_1v62 | 0.41178 | 0.41178 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 26.609 | kOhm | ff_085C_1v62 | 26.609 | 26.609 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 56.414 | deg | ff_085C_1v62 | 56.414 | 56.414 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 65.975 | deg | ff_085C_1v62 | 65.975 | 65.975 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.41178 | mV | ff_085C_1v62 | 0.41178 | 0.41178 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 5.0602 | % | ff_085C_1v62 | 5.0602 | 5.0602 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 25.323 | % | ff_085C_1v62 | 25.323 | 25.323 | missed on the schematic |
| transimpedance loop margin in every sample | at least 55 | 55.444 | deg | ff_085C_1v62 sample 16 | 55.444 | 62.145 | met on the schematic |
| follower loop margin in every sample | at least 55 | 52.42 | deg | ff_085C_1v62 sample 11 | 52.42 | 58.872 | missed on the schematic |
| buffer loop margin in every sample | at least 55 | 62.651 | deg | ff_085C_1v62 sample 10 | 62.651 | 68.63 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0001 err_mv = 0.411777 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.411777 dark_sweep_mv = 0.411776 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.665311 rf_kohm = 26.6217 gain_err_pct = -0.0347085 
back_swing_mv = 0 overshoot_rise_pct = 5.06019 overshoot_fall_pct = 25.3225 in_min_v = 0.473577 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 4.8313 bw_mhz_at_1000na = 4.85168 bw_mhz_at_1500na = 4.86111 bw_mhz_at_2000na = 
4.86892 bw_mhz_at_2500na = 4.87448 bw_mhz_at_3000na = 4.8775 bw_mhz_at_3500na = 4.87785 
bw_mhz_at_4000na = 4.87596 bw_mhz_at_5000na = 4.86721 bw_mhz_at_7500na = 4.83615 bw_mhz_at_10000na 
= 4.80866 bw_mhz_at_15000na = 4.77354 bw_mhz_at_20000na = 4.75953 bw_mhz_at_25000na = 4.7523 bw_mhz 
= 4.7523 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 58.6377 pm_deg_fc_mhz_at_0na = 2.72412 pm_x_deg_at_0na = 56.4909 
pm_x_deg_fc_mhz_at_0na = 5.38354 pm_o_deg_at_0na = 65.9746 pm_o_deg_fc_mhz_at_0na = 16.2853 
pm_deg_at_1000na = 58.8542 pm_deg_fc_mhz_at_1000na = 2.7451 pm_x_deg_at_1000na = 56.444 
pm_x_deg_fc_mhz_at_1000na = 5.43621 pm_o_deg_at_1000na = 66.4418 pm_o_deg_fc_mhz_at_1000na = 
16.8826 pm_deg_at_2000na = 59.0811 pm_deg_fc_mhz_at_2000na = 2.76501 pm_x_deg_at_2000na = 56.4145 
pm_x_deg_fc_mhz_at_2000na = 5.48804 pm_o_deg_at_2000na = 66.9707 pm_o_deg_fc_mhz_at_2000na = 
17.4915 pm_deg_at_2500na = 59.199 pm_deg_fc_mhz_at_2500na = 2.77372 pm_x_deg_at_2500na = 56.414 
pm_x_deg_fc_mhz_at_2500na = 5.51245 pm_o_deg_at_2500na = 67.2538 pm_o_deg_fc_mhz_at_2500na = 
17.7949 pm_deg_at_3000na = 59.3185 pm_deg_fc_mhz_at_3000na = 2.78125 pm_x_deg_at_3000na = 56.4247 
pm_x_deg_fc_mhz_at_3000na = 5.53519 pm_o_deg_at_3000na = 67.4782 pm_o_deg_fc_mhz_at_3000na = 
18.1399 pm_deg_at_3500na = 59.4375 pm_deg_fc_mhz_at_3500na = 2.7875 pm_x_deg_at_3500na = 56.4462 
pm_x_deg_fc_mhz_at_3500na = 5.55594 pm_o_deg_at_3500na = 67.7168 pm_o_deg_fc_mhz_at_3500na = 
18.4714 pm_deg_at_4000na = 59.5535 pm_deg_fc_mhz_at_4000na = 2.79251 pm_x_deg_at_4000na = 56.4767 
pm_x_deg_fc_mhz_at_4000na = 5.57453 pm_o_deg_at_4000na = 67.9641 pm_o_deg_fc_mhz_at_4000na = 
18.7838 pm_deg_at_6000na = 59.9534 pm_deg_fc_mhz_at_6000na = 2.80306 pm_x_deg_at_6000na = 56.6349 
pm_x_deg_fc_mhz_at_6000na = 5.62857 pm_o_deg_at_6000na = 68.1648 pm_o_deg_fc_mhz_at_6000na = 
2.65479 pm_deg_at_12000na = 60.4721 pm_deg_fc_mhz_at_12000na = 2.80006 pm_x_deg_at_12000na = 
56.9535 pm_x_deg_fc_mhz_at_12000na = 5.67383 pm_o_deg_at_12000na = 68.2563 
pm_o_deg_fc_mhz_at_12000na = 2.66073 pm_deg_at_25000na = 60.0769 pm_deg_fc_mhz_at_25000na = 2.76474 
pm_x_deg_at_25000na = 57.1255 pm_x_deg_fc_mhz_at_25000na = 5.57514 pm_o_deg_at_25000na = 68.9372 
pm_o_deg_fc_mhz_at_25000na = 2.62497 pm_deg = 58.6377 pm_x_deg = 56.414 pm_o_deg = 65.9746 
```

## ff_085C_1v62_rhigh

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 2.2907 | MHz | ff_085C_1v62_rhigh | 2.2907 | 2.2907 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 71.362 | deg | ff_085C_1v62_rhigh | 71.362 | 71.362 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.17011 | % FS | ff_085C_1v62_rhigh | 0.17011 | 0.17011 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.88578 | V | ff_085C_1v62_rhigh | 0.88578 | 0.88578 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.19717 | % | ff_085C_1v62_rhigh | -0.19717 | -0.19717 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.71481 | mV | ff_085C_1v62_rhigh | 0.71481 | 0.71481 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 34.194 | kOhm | ff_085C_1v62_rhigh | 34.194 | 34.194 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 68.997 | deg | ff_085C_1v62_rhigh | 68.997 | 68.997 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 64.551 | deg | ff_085C_1v62_rhigh | 64.551 | 64.551 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.71481 | mV | ff_085C_1v62_rhigh | 0.71481 | 0.71481 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 1.2353 | % | ff_085C_1v62_rhigh | 1.2353 | 1.2353 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 13.789 | % | ff_085C_1v62_rhigh | 13.789 | 13.789 | met on the schematic |
| transimpedance loop margin in every sample | at least 55 | 69.091 | deg | ff_085C_1v62_rhigh sample 8 | 69.091 | 73.978 | met on the schematic |
| follower loop margin in every sample | at least 55 | 64.435 | deg | ff_085C_1v62_rhigh sample 17 | 64.435 | 71.776 | met on the schematic |
| buffer loop margin in every sample | at least 55 | 60.895 | deg | ff_085C_1v62_rhigh sample 10 | 60.895 | 69.432 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0003 err_mv = 0.714805 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.714804 dark_sweep_mv = 0.714805 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.88578 rf_kohm = 35.5012 gain_err_pct = -0.197165 
back_swing_mv = 0 overshoot_rise_pct = 1.2353 overshoot_fall_pct = 13.789 in_min_v = 0.473578 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 2.46161 bw_mhz_at_1000na = 2.47238 bw_mhz_at_1500na = 2.47675 bw_mhz_at_2000na = 
2.47967 bw_mhz_at_2500na = 2.48086 bw_mhz_at_3000na = 2.48047 bw_mhz_at_3500na = 2.47895 
bw_mhz_at_4000na = 2.47667 bw_mhz_at_5000na = 2.47132 bw_mhz_at_7500na = 2.45888 bw_mhz_at_10000na 
= 2.45058 bw_mhz_at_15000na = 2.44089 bw_mhz_at_20000na = 2.4372 bw_mhz_at_25000na = 2.29067 bw_mhz 
= 2.29067 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 71.3615 pm_deg_fc_mhz_at_0na = 1.79783 pm_x_deg_at_0na = 69.6714 
pm_x_deg_fc_mhz_at_0na = 5.90836 pm_o_deg_at_0na = 64.5514 pm_o_deg_fc_mhz_at_0na = 16.703 
pm_deg_at_1000na = 71.5949 pm_deg_fc_mhz_at_1000na = 1.81471 pm_x_deg_at_1000na = 69.4057 
pm_x_deg_fc_mhz_at_1000na = 5.98059 pm_o_deg_at_1000na = 65.0677 pm_o_deg_fc_mhz_at_1000na = 
17.4122 pm_deg_at_2000na = 71.8408 pm_deg_fc_mhz_at_2000na = 1.82945 pm_x_deg_at_2000na = 69.1842 
pm_x_deg_fc_mhz_at_2000na = 6.0504 pm_o_deg_at_2000na = 65.6764 pm_o_deg_fc_mhz_at_2000na = 18.2096 
pm_deg_at_2500na = 71.9627 pm_deg_fc_mhz_at_2500na = 1.83496 pm_x_deg_at_2500na = 69.1064 
pm_x_deg_fc_mhz_at_2500na = 6.08138 pm_o_deg_at_2500na = 66.0244 pm_o_deg_fc_mhz_at_2500na = 
18.6312 pm_deg_at_3000na = 72.079 pm_deg_fc_mhz_at_3000na = 1.8391 pm_x_deg_at_3000na = 69.0519 
pm_x_deg_fc_mhz_at_3000na = 6.10867 pm_o_deg_at_3000na = 66.3884 pm_o_deg_fc_mhz_at_3000na = 
19.0238 pm_deg_at_3500na = 72.1864 pm_deg_fc_mhz_at_3500na = 1.84204 pm_x_deg_at_3500na = 69.0171 
pm_x_deg_fc_mhz_at_3500na = 6.1321 pm_o_deg_at_3500na = 66.7551 pm_o_deg_fc_mhz_at_3500na = 19.3781 
pm_deg_at_4000na = 72.2831 pm_deg_fc_mhz_at_4000na = 1.84402 pm_x_deg_at_4000na = 68.9974 
pm_x_deg_fc_mhz_at_4000na = 6.15184 pm_o_deg_at_4000na = 67.1126 pm_o_deg_fc_mhz_at_4000na = 
19.6893 pm_deg_at_6000na = 72.5592 pm_deg_fc_mhz_at_6000na = 1.84647 pm_x_deg_at_6000na = 69.0002 
pm_x_deg_fc_mhz_at_6000na = 6.20143 pm_o_deg_at_6000na = 68.1405 pm_o_deg_fc_mhz_at_6000na = 
20.6641 pm_deg_at_12000na = 72.7447 pm_deg_fc_mhz_at_12000na = 1.83902 pm_x_deg_at_12000na = 
69.1914 pm_x_deg_fc_mhz_at_12000na = 6.21379 pm_o_deg_at_12000na = 70.4884 
pm_o_deg_fc_mhz_at_12000na = 20.7542 pm_deg_at_25000na = 74.7256 pm_deg_fc_mhz_at_25000na = 1.64899 
pm_x_deg_at_25000na = 72.2694 pm_x_deg_fc_mhz_at_25000na = 5.67592 pm_o_deg_at_25000na = 73.3815 
pm_o_deg_fc_mhz_at_25000na = 17.1472 pm_deg = 71.3615 pm_x_deg = 68.9974 pm_o_deg = 64.5514 
```

## sf_027C_1v80

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 3.3303 | MHz | sf_027C_1v80 | 3.3303 | 3.3303 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 68.343 | deg | sf_027C_1v80 | 68.343 | 68.343 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00044769 | % FS | sf_027C_1v80 | 0.00044769 | 0.00044769 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.74971 | V | sf_027C_1v80 | 0.74971 | 0.74971 | met on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.02291 | % | sf_027C_1v80 | -0.02291 | -0.02291 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -1.1678 | mV | sf_027C_1v80 | -1.1678 | -1.1678 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 29.986 | kOhm | sf_027C_1v80 | 29.986 | 29.986 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 66.434 | deg | sf_027C_1v80 | 66.434 | 66.434 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 63.729 | deg | sf_027C_1v80 | 63.729 | 63.729 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 1.1678 | mV | sf_027C_1v80 | 1.1678 | 1.1678 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 2.4639 | % | sf_027C_1v80 | 2.4639 | 2.4639 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 19.06 | % | sf_027C_1v80 | 19.06 | 19.06 | met on the schematic |
| transimpedance loop margin in every sample | at least 55 | 65.462 | deg | sf_027C_1v80 sample 16 | 65.462 | 71.32 | met on the schematic |
| follower loop margin in every sample | at least 55 | 61.215 | deg | sf_027C_1v80 sample 17 | 61.215 | 68.861 | met on the schematic |
| buffer loop margin in every sample | at least 55 | 60.105 | deg | sf_027C_1v80 sample 23 | 60.105 | 69.911 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0021 err_mv = 1.16782 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -1.16781 dark_sweep_mv = -1.16781 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.749706 rf_kohm = 29.9951 gain_err_pct = -0.0229104 
back_swing_mv = 0 overshoot_rise_pct = 2.4639 overshoot_fall_pct = 19.06 in_min_v = 0.474549 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 3.35198 bw_mhz_at_1000na = 3.35776 bw_mhz_at_1500na = 3.36198 bw_mhz_at_2000na = 
3.36656 bw_mhz_at_2500na = 3.37072 bw_mhz_at_3000na = 3.37385 bw_mhz_at_3500na = 3.37549 
bw_mhz_at_4000na = 3.37543 bw_mhz_at_5000na = 3.37102 bw_mhz_at_7500na = 3.35299 bw_mhz_at_10000na 
= 3.34076 bw_mhz_at_15000na = 3.33031 bw_mhz_at_20000na = 3.33447 bw_mhz_at_25000na = 3.33507 
bw_mhz = 3.33031 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 68.3425 pm_deg_fc_mhz_at_0na = 2.31549 pm_x_deg_at_0na = 66.8174 
pm_x_deg_fc_mhz_at_0na = 6.6184 pm_o_deg_at_0na = 63.7293 pm_o_deg_fc_mhz_at_0na = 20.1355 
pm_deg_at_1000na = 68.3946 pm_deg_fc_mhz_at_1000na = 2.32246 pm_x_deg_at_1000na = 66.7614 
pm_x_deg_fc_mhz_at_1000na = 6.63931 pm_o_deg_at_1000na = 64.5221 pm_o_deg_fc_mhz_at_1000na = 
20.4374 pm_deg_at_2000na = 68.4899 pm_deg_fc_mhz_at_2000na = 2.3334 pm_x_deg_at_2000na = 66.6522 
pm_x_deg_fc_mhz_at_2000na = 6.67544 pm_o_deg_at_2000na = 65.3007 pm_o_deg_fc_mhz_at_2000na = 
20.9039 pm_deg_at_2500na = 68.5542 pm_deg_fc_mhz_at_2500na = 2.3395 pm_x_deg_at_2500na = 66.5902 
pm_x_deg_fc_mhz_at_2500na = 6.69763 pm_o_deg_at_2500na = 65.6974 pm_o_deg_fc_mhz_at_2500na = 
21.1894 pm_deg_at_3000na = 68.6278 pm_deg_fc_mhz_at_3000na = 2.34533 pm_x_deg_at_3000na = 66.5327 
pm_x_deg_fc_mhz_at_3000na = 6.72092 pm_o_deg_at_3000na = 66.1006 pm_o_deg_fc_mhz_at_3000na = 
21.4964 pm_deg_at_3500na = 68.7078 pm_deg_fc_mhz_at_3500na = 2.35043 pm_x_deg_at_3500na = 66.4855 
pm_x_deg_fc_mhz_at_3500na = 6.74398 pm_o_deg_at_3500na = 66.507 pm_o_deg_fc_mhz_at_3500na = 21.8114 
pm_deg_at_4000na = 68.7908 pm_deg_fc_mhz_at_4000na = 2.35452 pm_x_deg_at_4000na = 66.4518 
pm_x_deg_fc_mhz_at_4000na = 6.76563 pm_o_deg_at_4000na = 66.9094 pm_o_deg_fc_mhz_at_4000na = 
22.1201 pm_deg_at_6000na = 69.0863 pm_deg_fc_mhz_at_6000na = 2.36133 pm_x_deg_at_6000na = 66.4345 
pm_x_deg_fc_mhz_at_6000na = 6.82795 pm_o_deg_at_6000na = 68.0806 pm_o_deg_fc_mhz_at_6000na = 
23.2971 pm_deg_at_12000na = 69.3464 pm_deg_fc_mhz_at_12000na = 2.35544 pm_x_deg_at_12000na = 
66.6178 pm_x_deg_fc_mhz_at_12000na = 6.85671 pm_o_deg_at_12000na = 70.4815 
pm_o_deg_fc_mhz_at_12000na = 23.6154 pm_deg_at_25000na = 68.8192 pm_deg_fc_mhz_at_25000na = 2.33156 
pm_x_deg_at_25000na = 66.9354 pm_x_deg_fc_mhz_at_25000na = 6.71637 pm_o_deg_at_25000na = 70.9894 
pm_o_deg_fc_mhz_at_25000na = 21.106 pm_deg = 68.3425 pm_x_deg = 66.4345 pm_o_deg = 63.7293 
```

## fs_027C_1v80

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 3.3119 | MHz | fs_027C_1v80 | 3.3119 | 3.3119 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 67.025 | deg | fs_027C_1v80 | 67.025 | 67.025 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00051522 | % FS | fs_027C_1v80 | 0.00051522 | 0.00051522 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.74971 | V | fs_027C_1v80 | 0.74971 | 0.74971 | met on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.02271 | % | fs_027C_1v80 | -0.02271 | -0.02271 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.43268 | mV | fs_027C_1v80 | 0.43268 | 0.43268 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 29.986 | kOhm | fs_027C_1v80 | 29.986 | 29.986 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 67.55 | deg | fs_027C_1v80 | 67.55 | 67.55 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 63.198 | deg | fs_027C_1v80 | 63.198 | 63.198 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.43268 | mV | fs_027C_1v80 | 0.43268 | 0.43268 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 2.6681 | % | fs_027C_1v80 | 2.6681 | 2.6681 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 20.642 | % | fs_027C_1v80 | 20.642 | 20.642 | missed on the schematic |
| transimpedance loop margin in every sample | at least 55 | 63.206 | deg | fs_027C_1v80 sample 7 | 63.206 | 70.016 | met on the schematic |
| follower loop margin in every sample | at least 55 | 62.596 | deg | fs_027C_1v80 sample 17 | 62.596 | 69.819 | met on the schematic |
| buffer loop margin in every sample | at least 55 | 59.333 | deg | fs_027C_1v80 sample 10 | 59.333 | 68.496 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0008 err_mv = 0.432683 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.432683 dark_sweep_mv = 0.432684 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.749707 rf_kohm = 29.9951 gain_err_pct = -0.0227104 
back_swing_mv = 0 overshoot_rise_pct = 2.66811 overshoot_fall_pct = 20.6424 in_min_v = 0.475324 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 3.34186 bw_mhz_at_1000na = 3.33971 bw_mhz_at_1500na = 3.34018 bw_mhz_at_2000na = 
3.34167 bw_mhz_at_2500na = 3.34397 bw_mhz_at_3000na = 3.34698 bw_mhz_at_3500na = 3.35035 
bw_mhz_at_4000na = 3.35386 bw_mhz_at_5000na = 3.3597 bw_mhz_at_7500na = 3.35718 bw_mhz_at_10000na = 
3.33842 bw_mhz_at_15000na = 3.31564 bw_mhz_at_20000na = 3.3119 bw_mhz_at_25000na = 3.31478 bw_mhz = 
3.3119 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 67.0248 pm_deg_fc_mhz_at_0na = 2.26244 pm_x_deg_at_0na = 67.7959 
pm_x_deg_fc_mhz_at_0na = 6.0278 pm_o_deg_at_0na = 63.1978 pm_o_deg_fc_mhz_at_0na = 18.8752 
pm_deg_at_1000na = 67.1584 pm_deg_fc_mhz_at_1000na = 2.2679 pm_x_deg_at_1000na = 67.7969 
pm_x_deg_fc_mhz_at_1000na = 6.05753 pm_o_deg_at_1000na = 63.7701 pm_o_deg_fc_mhz_at_1000na = 
19.3323 pm_deg_at_2000na = 67.253 pm_deg_fc_mhz_at_2000na = 2.27411 pm_x_deg_at_2000na = 67.7743 
pm_x_deg_fc_mhz_at_2000na = 6.08245 pm_o_deg_at_2000na = 64.3871 pm_o_deg_fc_mhz_at_2000na = 19.713 
pm_deg_at_2500na = 67.2953 pm_deg_fc_mhz_at_2500na = 2.27783 pm_x_deg_at_2500na = 67.7523 
pm_x_deg_fc_mhz_at_2500na = 6.09531 pm_o_deg_at_2500na = 64.7066 pm_o_deg_fc_mhz_at_2500na = 
19.8964 pm_deg_at_3000na = 67.3381 pm_deg_fc_mhz_at_3000na = 2.28199 pm_x_deg_at_3000na = 67.7242 
pm_x_deg_fc_mhz_at_3000na = 6.10907 pm_o_deg_at_3000na = 65.0094 pm_o_deg_fc_mhz_at_3000na = 
20.1108 pm_deg_at_3500na = 67.3834 pm_deg_fc_mhz_at_3500na = 2.28652 pm_x_deg_at_3500na = 67.6915 
pm_x_deg_fc_mhz_at_3500na = 6.12394 pm_o_deg_at_3500na = 65.306 pm_o_deg_fc_mhz_at_3500na = 20.3442 
pm_deg_at_4000na = 67.4329 pm_deg_fc_mhz_at_4000na = 2.29128 pm_x_deg_at_4000na = 67.6566 
pm_x_deg_fc_mhz_at_4000na = 6.13992 pm_o_deg_at_4000na = 65.6021 pm_o_deg_fc_mhz_at_4000na = 
20.5852 pm_deg_at_6000na = 67.6814 pm_deg_fc_mhz_at_6000na = 2.30879 pm_x_deg_at_6000na = 67.5498 
pm_x_deg_fc_mhz_at_6000na = 6.20883 pm_o_deg_at_6000na = 66.7104 pm_o_deg_fc_mhz_at_6000na = 
21.5935 pm_deg_at_12000na = 68.2709 pm_deg_fc_mhz_at_12000na = 2.31299 pm_x_deg_at_12000na = 
67.7487 pm_x_deg_fc_mhz_at_12000na = 6.30293 pm_o_deg_at_12000na = 68.4947 
pm_o_deg_fc_mhz_at_12000na = 23.1351 pm_deg_at_25000na = 67.8709 pm_deg_fc_mhz_at_25000na = 2.28855 
pm_x_deg_at_25000na = 67.9809 pm_x_deg_fc_mhz_at_25000na = 6.19182 pm_o_deg_at_25000na = 70.3998 
pm_o_deg_fc_mhz_at_25000na = 20.7799 pm_deg = 67.0248 pm_x_deg = 67.5498 pm_o_deg = 63.1978 
```

