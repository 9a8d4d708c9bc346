# SKIPT at the crossings

Written by `make crossings`, which runs `signoff sim signoff/crossings/skipt_crossings.toml startup dc step ac loop review --corner CORNER --samples 0` on the schematic at each corner below, so the rows with mismatch samples are left out. Each table is signoff's own, so a missed row reads as missed. The step_tt row is judged at the typical corner only, because elsewhere the step follows the spread of the feedback resistor, which the gain row judges, so its misses here are expected.

## ss_085C_1v62_rlow

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 4.9772 | MHz | ss_085C_1v62_rlow | 4.9772 | 4.9772 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 56.484 | deg | ss_085C_1v62_rlow | 56.484 | 56.484 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.0013426 | % FS | ss_085C_1v62_rlow | 0.0013426 | 0.0013426 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.655 | V | ss_085C_1v62_rlow | 0.655 | 0.655 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.041296 | % | ss_085C_1v62_rlow | -0.041296 | -0.041296 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.50176 | mV | ss_085C_1v62_rlow | 0.50176 | 0.50176 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 26.197 | kOhm | ss_085C_1v62_rlow | 26.197 | 26.197 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 53.456 | deg | ss_085C_1v62_rlow | 53.456 | 53.456 | missed on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 65.66 | deg | ss_085C_1v62_rlow | 65.66 | 65.66 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.50176 | mV | ss_085C_1v62_rlow | 0.50176 | 0.50176 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 5.6128 | % | ss_085C_1v62_rlow | 5.6128 | 5.6128 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 27.539 | % | ss_085C_1v62_rlow | 27.539 | 27.539 | missed on the schematic |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 95.048 | mV | ss_085C_1v62_rlow | 95.048 | 95.048 | missed on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0005 err_mv = 0.501764 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.501763 dark_sweep_mv = 0.501763 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.655005 rf_kohm = 26.211 gain_err_pct = -0.0412956 
back_swing_mv = 0 overshoot_rise_pct = 5.61278 overshoot_fall_pct = 27.5386 in_min_v = 0.472914 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 5.06764 bw_mhz_at_1000na = 5.07356 bw_mhz_at_1500na = 5.0777 bw_mhz_at_2000na = 
5.08276 bw_mhz_at_2500na = 5.08845 bw_mhz_at_3000na = 5.0944 bw_mhz_at_3500na = 5.10012 
bw_mhz_at_4000na = 5.10514 bw_mhz_at_5000na = 5.1115 bw_mhz_at_7500na = 5.10116 bw_mhz_at_10000na = 
5.07058 bw_mhz_at_15000na = 5.01477 bw_mhz_at_20000na = 4.9881 bw_mhz_at_25000na = 4.97722 bw_mhz = 
4.97722 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 56.4843 pm_deg_fc_mhz_at_0na = 2.76188 pm_x_deg_at_0na = 53.4565 
pm_x_deg_fc_mhz_at_0na = 5.13826 pm_o_deg_at_0na = 66.228 pm_o_deg_fc_mhz_at_0na = 2.59017 
pm_deg_at_1000na = 56.678 pm_deg_fc_mhz_at_1000na = 2.77472 pm_x_deg_at_1000na = 53.4821 
pm_x_deg_fc_mhz_at_1000na = 5.17274 pm_o_deg_at_1000na = 66.1031 pm_o_deg_fc_mhz_at_1000na = 2.6065 
pm_deg_at_2000na = 56.8486 pm_deg_fc_mhz_at_2000na = 2.78778 pm_x_deg_at_2000na = 53.4898 
pm_x_deg_fc_mhz_at_2000na = 5.20554 pm_o_deg_at_2000na = 65.9879 pm_o_deg_fc_mhz_at_2000na = 
2.62268 pm_deg_at_2500na = 56.9315 pm_deg_fc_mhz_at_2500na = 2.79461 pm_x_deg_at_2500na = 53.4889 
pm_x_deg_fc_mhz_at_2500na = 5.22217 pm_o_deg_at_2500na = 65.9324 pm_o_deg_fc_mhz_at_2500na = 2.631 
pm_deg_at_3000na = 57.0154 pm_deg_fc_mhz_at_3000na = 2.80154 pm_x_deg_at_3000na = 53.4873 
pm_x_deg_fc_mhz_at_3000na = 5.23904 pm_o_deg_at_3000na = 65.879 pm_o_deg_fc_mhz_at_3000na = 2.63942 
pm_deg_at_3500na = 57.1015 pm_deg_fc_mhz_at_3500na = 2.80842 pm_x_deg_at_3500na = 53.4871 
pm_x_deg_fc_mhz_at_3500na = 5.25603 pm_o_deg_at_3500na = 65.8288 pm_o_deg_fc_mhz_at_3500na = 
2.64781 pm_deg_at_4000na = 57.1905 pm_deg_fc_mhz_at_4000na = 2.81507 pm_x_deg_at_4000na = 53.4904 
pm_x_deg_fc_mhz_at_4000na = 5.27294 pm_o_deg_at_4000na = 65.7829 pm_o_deg_fc_mhz_at_4000na = 
2.65599 pm_deg_at_6000na = 57.5631 pm_deg_fc_mhz_at_6000na = 2.83624 pm_x_deg_at_6000na = 53.5617 
pm_x_deg_fc_mhz_at_6000na = 5.33479 pm_o_deg_at_6000na = 65.6599 pm_o_deg_fc_mhz_at_6000na = 
2.68352 pm_deg_at_12000na = 58.4254 pm_deg_fc_mhz_at_12000na = 2.84748 pm_x_deg_at_12000na = 
54.0207 pm_x_deg_fc_mhz_at_12000na = 5.4216 pm_o_deg_at_12000na = 65.7161 
pm_o_deg_fc_mhz_at_12000na = 2.70915 pm_deg_at_25000na = 58.542 pm_deg_fc_mhz_at_25000na = 2.82378 
pm_x_deg_at_25000na = 54.3255 pm_x_deg_fc_mhz_at_25000na = 5.38998 pm_o_deg_at_25000na = 66.2691 
pm_o_deg_fc_mhz_at_25000na = 2.69101 pm_deg = 56.4843 pm_x_deg = 53.4565 pm_o_deg = 65.6599 
```

Figures printed by the review testbench:

```
x_standby_p_ua = 2.31413 x_standby_n_ua = 2.31418 buffer_standby_p_ua = 16.9655 buffer_standby_n_ua 
= 16.8905 buffer_supply_ua = 38.1605 buffer_nbias_headroom_v = 0.250269 npair_ua = 1.93448 
npair_gm_us = 19.6326 ppair_ua = 73.5364 ppair_gm_us = 585.1 a_g_t = 9.16502 rx_ohm = 2377.18 
x_pole_mhz = 3.34755 t_pole_mhz = 32.8785 gp_pole_mhz = 28.8635 gn_pole_mhz = 36.9384 
x_pmos_vsd_min_mv = 95.0478 x_nmos_vds_min_mv = 313.083 x_pmos_cascode_vsd_min_mv = 290.193 
x_nmos_cascode_vds_min_mv = 145.472 
```

## ss_n20C_1v62_rlow

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 4.7577 | MHz | ss_n20C_1v62_rlow | 4.7577 | 4.7577 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 60.919 | deg | ss_n20C_1v62_rlow | 60.919 | 60.919 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00036211 | % FS | ss_n20C_1v62_rlow | 0.00036211 | 0.00036211 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.62195 | V | ss_n20C_1v62_rlow | 0.62195 | 0.62195 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.027744 | % | ss_n20C_1v62_rlow | -0.027744 | -0.027744 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -0.9198 | mV | ss_n20C_1v62_rlow | -0.9198 | -0.9198 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 24.877 | kOhm | ss_n20C_1v62_rlow | 24.877 | 24.877 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 60.926 | deg | ss_n20C_1v62_rlow | 60.926 | 60.926 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 66.296 | deg | ss_n20C_1v62_rlow | 66.296 | 66.296 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.9198 | mV | ss_n20C_1v62_rlow | 0.9198 | 0.9198 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 6.0309 | % | ss_n20C_1v62_rlow | 6.0309 | 6.0309 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 27.793 | % | ss_n20C_1v62_rlow | 27.793 | 27.793 | missed on the schematic |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 93.531 | mV | ss_n20C_1v62_rlow | 93.531 | 93.531 | missed on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0138 err_mv = 0.9198 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -0.919802 dark_sweep_mv = -0.919801 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.621951 rf_kohm = 24.8849 gain_err_pct = -0.0277437 
back_swing_mv = 0 overshoot_rise_pct = 6.03086 overshoot_fall_pct = 27.7932 in_min_v = 0.475271 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 4.83717 bw_mhz_at_1000na = 4.82793 bw_mhz_at_1500na = 4.82445 bw_mhz_at_2000na = 
4.82187 bw_mhz_at_2500na = 4.82034 bw_mhz_at_3000na = 4.81977 bw_mhz_at_3500na = 4.82024 
bw_mhz_at_4000na = 4.82162 bw_mhz_at_5000na = 4.82634 bw_mhz_at_7500na = 4.83529 bw_mhz_at_10000na 
= 4.81733 bw_mhz_at_15000na = 4.77497 bw_mhz_at_20000na = 4.75767 bw_mhz_at_25000na = 4.7584 bw_mhz 
= 4.75767 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 60.9557 pm_deg_fc_mhz_at_0na = 2.92508 pm_x_deg_at_0na = 60.9261 
pm_x_deg_fc_mhz_at_0na = 6.08475 pm_o_deg_at_0na = 66.2955 pm_o_deg_fc_mhz_at_0na = 24.2691 
pm_deg_at_1000na = 60.9464 pm_deg_fc_mhz_at_1000na = 2.92211 pm_x_deg_at_1000na = 60.9865 
pm_x_deg_fc_mhz_at_1000na = 6.07694 pm_o_deg_at_1000na = 68.002 pm_o_deg_fc_mhz_at_1000na = 24.1711 
pm_deg_at_2000na = 60.9322 pm_deg_fc_mhz_at_2000na = 2.92019 pm_x_deg_at_2000na = 61.0291 
pm_x_deg_fc_mhz_at_2000na = 6.07046 pm_o_deg_at_2000na = 68.5104 pm_o_deg_fc_mhz_at_2000na = 
2.77239 pm_deg_at_2500na = 60.9257 pm_deg_fc_mhz_at_2500na = 2.91991 pm_x_deg_at_2500na = 61.0429 
pm_x_deg_fc_mhz_at_2500na = 6.06845 pm_o_deg_at_2500na = 68.4996 pm_o_deg_fc_mhz_at_2500na = 
2.77269 pm_deg_at_3000na = 60.921 pm_deg_fc_mhz_at_3000na = 2.92019 pm_x_deg_at_3000na = 61.0516 
pm_x_deg_fc_mhz_at_3000na = 6.06766 pm_o_deg_at_3000na = 68.4849 pm_o_deg_fc_mhz_at_3000na = 
2.77357 pm_deg_at_3500na = 60.9194 pm_deg_fc_mhz_at_3500na = 2.92111 pm_x_deg_at_3500na = 61.0555 
pm_x_deg_fc_mhz_at_3500na = 6.0683 pm_o_deg_at_3500na = 68.4665 pm_o_deg_fc_mhz_at_3500na = 2.77511 
pm_deg_at_4000na = 60.9219 pm_deg_fc_mhz_at_4000na = 2.92267 pm_x_deg_at_4000na = 61.0552 
pm_x_deg_fc_mhz_at_4000na = 6.07058 pm_o_deg_at_4000na = 68.4449 pm_o_deg_fc_mhz_at_4000na = 
2.77734 pm_deg_at_6000na = 60.9949 pm_deg_fc_mhz_at_6000na = 2.93459 pm_x_deg_at_6000na = 61.0373 
pm_x_deg_fc_mhz_at_6000na = 6.09693 pm_o_deg_at_6000na = 68.3461 pm_o_deg_fc_mhz_at_6000na = 2.7925 
pm_deg_at_12000na = 61.6841 pm_deg_fc_mhz_at_12000na = 2.955 pm_x_deg_at_12000na = 61.3309 
pm_x_deg_fc_mhz_at_12000na = 6.20609 pm_o_deg_at_12000na = 68.4132 pm_o_deg_fc_mhz_at_12000na = 
2.82453 pm_deg_at_25000na = 61.7164 pm_deg_fc_mhz_at_25000na = 2.93781 pm_x_deg_at_25000na = 
61.5405 pm_x_deg_fc_mhz_at_25000na = 6.17206 pm_o_deg_at_25000na = 68.9456 
pm_o_deg_fc_mhz_at_25000na = 2.81054 pm_deg = 60.9194 pm_x_deg = 60.9261 pm_o_deg = 66.2955 
```

Figures printed by the review testbench:

```
x_standby_p_ua = 2.30598 x_standby_n_ua = 2.30611 buffer_standby_p_ua = 14.4812 buffer_standby_n_ua 
= 14.4774 buffer_supply_ua = 33.9366 buffer_nbias_headroom_v = 0.11356 npair_ua = 0.274953 
npair_gm_us = 4.08487 ppair_ua = 64.5519 ppair_gm_us = 621.517 a_g_t = 8.76332 rx_ohm = 2224.91 
x_pole_mhz = 3.57666 t_pole_mhz = 39.2735 gp_pole_mhz = 33.3912 gn_pole_mhz = 47.2046 
x_pmos_vsd_min_mv = 93.5305 x_nmos_vds_min_mv = 240.251 x_pmos_cascode_vsd_min_mv = 336.04 
x_nmos_cascode_vds_min_mv = 218.902 
```

## ff_085C_1v62

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 4.6929 | MHz | ff_085C_1v62 | 4.6929 | 4.6929 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 58.422 | deg | ff_085C_1v62 | 58.422 | 58.422 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.0010753 | % FS | ff_085C_1v62 | 0.0010753 | 0.0010753 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.66531 | V | ff_085C_1v62 | 0.66531 | 0.66531 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.034378 | % | ff_085C_1v62 | -0.034378 | -0.034378 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.41263 | mV | ff_085C_1v62 | 0.41263 | 0.41263 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 26.61 | kOhm | ff_085C_1v62 | 26.61 | 26.61 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 56.653 | deg | ff_085C_1v62 | 56.653 | 56.653 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 68.093 | deg | ff_085C_1v62 | 68.093 | 68.093 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.41263 | mV | ff_085C_1v62 | 0.41263 | 0.41263 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 4.2219 | % | ff_085C_1v62 | 4.2219 | 4.2219 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 25.227 | % | ff_085C_1v62 | 25.227 | 25.227 | missed on the schematic |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 105.7 | mV | ff_085C_1v62 | 105.7 | 105.7 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0019 err_mv = 0.412629 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.412629 dark_sweep_mv = 0.412628 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.665313 rf_kohm = 26.6217 gain_err_pct = -0.034378 
back_swing_mv = 0 overshoot_rise_pct = 4.22192 overshoot_fall_pct = 25.2271 in_min_v = 0.473774 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 4.79997 bw_mhz_at_1000na = 4.81127 bw_mhz_at_1500na = 4.8173 bw_mhz_at_2000na = 
4.82271 bw_mhz_at_2500na = 4.82683 bw_mhz_at_3000na = 4.82925 bw_mhz_at_3500na = 4.82962 
bw_mhz_at_4000na = 4.82809 bw_mhz_at_5000na = 4.82027 bw_mhz_at_7500na = 4.78954 bw_mhz_at_10000na 
= 4.76062 bw_mhz_at_15000na = 4.72207 bw_mhz_at_20000na = 4.70115 bw_mhz_at_25000na = 4.69287 
bw_mhz = 4.69287 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 58.4223 pm_deg_fc_mhz_at_0na = 2.71339 pm_x_deg_at_0na = 56.6534 
pm_x_deg_fc_mhz_at_0na = 5.34304 pm_o_deg_at_0na = 68.7909 pm_o_deg_fc_mhz_at_0na = 2.54418 
pm_deg_at_1000na = 58.775 pm_deg_fc_mhz_at_1000na = 2.73561 pm_x_deg_at_1000na = 56.6666 
pm_x_deg_fc_mhz_at_1000na = 5.40996 pm_o_deg_at_1000na = 68.601 pm_o_deg_fc_mhz_at_1000na = 2.57068 
pm_deg_at_2000na = 59.0975 pm_deg_fc_mhz_at_2000na = 2.75677 pm_x_deg_at_2000na = 56.6768 
pm_x_deg_fc_mhz_at_2000na = 5.47225 pm_o_deg_at_2000na = 68.4346 pm_o_deg_fc_mhz_at_2000na = 
2.59605 pm_deg_at_2500na = 59.2531 pm_deg_fc_mhz_at_2500na = 2.76638 pm_x_deg_at_2500na = 56.6885 
pm_x_deg_fc_mhz_at_2500na = 5.50137 pm_o_deg_at_2500na = 68.3622 pm_o_deg_fc_mhz_at_2500na = 
2.60783 pm_deg_at_3000na = 59.4056 pm_deg_fc_mhz_at_3000na = 2.77503 pm_x_deg_at_3000na = 56.7074 
pm_x_deg_fc_mhz_at_3000na = 5.52872 pm_o_deg_at_3000na = 68.2984 pm_o_deg_fc_mhz_at_3000na = 
2.61868 pm_deg_at_3500na = 59.5544 pm_deg_fc_mhz_at_3500na = 2.78256 pm_x_deg_at_3500na = 56.7343 
pm_x_deg_fc_mhz_at_3500na = 5.55402 pm_o_deg_at_3500na = 68.2438 pm_o_deg_fc_mhz_at_3500na = 
2.62844 pm_deg_at_4000na = 59.6981 pm_deg_fc_mhz_at_4000na = 2.78892 pm_x_deg_at_4000na = 56.7686 
pm_x_deg_fc_mhz_at_4000na = 5.57709 pm_o_deg_at_4000na = 68.1983 pm_o_deg_fc_mhz_at_4000na = 
2.63704 pm_deg_at_6000na = 60.1988 pm_deg_fc_mhz_at_6000na = 2.80452 pm_x_deg_at_6000na = 56.9213 
pm_x_deg_fc_mhz_at_6000na = 5.64847 pm_o_deg_at_6000na = 68.0933 pm_o_deg_fc_mhz_at_6000na = 
2.66081 pm_deg_at_12000na = 60.9586 pm_deg_fc_mhz_at_12000na = 2.8109 pm_x_deg_at_12000na = 57.2658 
pm_x_deg_fc_mhz_at_12000na = 5.73148 pm_o_deg_at_12000na = 68.1173 pm_o_deg_fc_mhz_at_12000na = 
2.68073 pm_deg_at_25000na = 61.0271 pm_deg_fc_mhz_at_25000na = 2.79127 pm_x_deg_at_25000na = 57.538 
pm_x_deg_fc_mhz_at_25000na = 5.7007 pm_o_deg_at_25000na = 68.6 pm_o_deg_fc_mhz_at_25000na = 2.66729 
pm_deg = 58.4223 pm_x_deg = 56.6534 pm_o_deg = 68.0933 
```

Figures printed by the review testbench:

```
x_standby_p_ua = 2.38181 x_standby_n_ua = 2.38177 buffer_standby_p_ua = 16.5369 buffer_standby_n_ua 
= 16.4664 buffer_supply_ua = 38.0895 buffer_nbias_headroom_v = 0.336122 npair_ua = 2.63159 
npair_gm_us = 26.4841 ppair_ua = 74.9404 ppair_gm_us = 594.283 a_g_t = 9.51808 rx_ohm = 2338.46 
x_pole_mhz = 3.40299 t_pole_mhz = 34.2796 gp_pole_mhz = 30.1699 gn_pole_mhz = 38.6519 
x_pmos_vsd_min_mv = 105.699 x_nmos_vds_min_mv = 292.504 x_pmos_cascode_vsd_min_mv = 266.028 
x_nmos_cascode_vds_min_mv = 161.892 
```

## ff_085C_1v62_rhigh

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 2.3013 | MHz | ff_085C_1v62_rhigh | 2.3013 | 2.3013 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 70.647 | deg | ff_085C_1v62_rhigh | 70.647 | 70.647 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.13482 | % FS | ff_085C_1v62_rhigh | 0.13482 | 0.13482 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.8861 | V | ff_085C_1v62_rhigh | 0.8861 | 0.8861 | missed on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.16132 | % | ff_085C_1v62_rhigh | -0.16132 | -0.16132 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.71668 | mV | ff_085C_1v62_rhigh | 0.71668 | 0.71668 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 34.489 | kOhm | ff_085C_1v62_rhigh | 34.489 | 34.489 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 69.194 | deg | ff_085C_1v62_rhigh | 69.194 | 69.194 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 67.555 | deg | ff_085C_1v62_rhigh | 67.555 | 67.555 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.71668 | mV | ff_085C_1v62_rhigh | 0.71668 | 0.71668 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 1.314 | % | ff_085C_1v62_rhigh | 1.314 | 1.314 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 13.745 | % | ff_085C_1v62_rhigh | 13.745 | 13.745 | met on the schematic |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 103.36 | mV | ff_085C_1v62_rhigh | 103.36 | 103.36 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0007 err_mv = 0.716678 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.716682 dark_sweep_mv = 0.716681 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.886098 rf_kohm = 35.5012 gain_err_pct = -0.161324 
back_swing_mv = 0 overshoot_rise_pct = 1.31396 overshoot_fall_pct = 13.7446 in_min_v = 0.473765 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 2.46278 bw_mhz_at_1000na = 2.46493 bw_mhz_at_1500na = 2.46707 bw_mhz_at_2000na = 
2.46897 bw_mhz_at_2500na = 2.47018 bw_mhz_at_3000na = 2.47046 bw_mhz_at_3500na = 2.46977 
bw_mhz_at_4000na = 2.46835 bw_mhz_at_5000na = 2.46435 bw_mhz_at_7500na = 2.45326 bw_mhz_at_10000na 
= 2.44471 bw_mhz_at_15000na = 2.43363 bw_mhz_at_20000na = 2.42798 bw_mhz_at_25000na = 2.30134 
bw_mhz = 2.30134 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 70.6473 pm_deg_fc_mhz_at_0na = 1.77424 pm_x_deg_at_0na = 70.3031 
pm_x_deg_fc_mhz_at_0na = 5.74308 pm_o_deg_at_0na = 67.5548 pm_o_deg_fc_mhz_at_0na = 15.4719 
pm_deg_at_1000na = 71.1765 pm_deg_fc_mhz_at_1000na = 1.79544 pm_x_deg_at_1000na = 69.9096 
pm_x_deg_fc_mhz_at_1000na = 5.87068 pm_o_deg_at_1000na = 68.1617 pm_o_deg_fc_mhz_at_1000na = 
16.7971 pm_deg_at_2000na = 71.5946 pm_deg_fc_mhz_at_2000na = 1.81398 pm_x_deg_at_2000na = 69.6051 
pm_x_deg_fc_mhz_at_2000na = 5.97491 pm_o_deg_at_2000na = 69.2178 pm_o_deg_fc_mhz_at_2000na = 
18.0066 pm_deg_at_2500na = 71.7777 pm_deg_fc_mhz_at_2500na = 1.82171 pm_x_deg_at_2500na = 69.4875 
pm_x_deg_fc_mhz_at_2500na = 6.01973 pm_o_deg_at_2500na = 69.8719 pm_o_deg_fc_mhz_at_2500na = 
18.6582 pm_deg_at_3000na = 71.9454 pm_deg_fc_mhz_at_3000na = 1.82816 pm_x_deg_at_3000na = 69.3947 
pm_x_deg_fc_mhz_at_3000na = 6.0595 pm_o_deg_at_3000na = 70.5648 pm_o_deg_fc_mhz_at_3000na = 19.2611 
pm_deg_at_3500na = 72.0975 pm_deg_fc_mhz_at_3500na = 1.83335 pm_x_deg_at_3500na = 69.3248 
pm_x_deg_fc_mhz_at_3500na = 6.09421 pm_o_deg_at_3500na = 71.2713 pm_o_deg_fc_mhz_at_3500na = 
19.8097 pm_deg_at_4000na = 72.2341 pm_deg_fc_mhz_at_4000na = 1.83741 pm_x_deg_at_4000na = 69.2743 
pm_x_deg_fc_mhz_at_4000na = 6.12415 pm_o_deg_at_4000na = 71.8914 pm_o_deg_fc_mhz_at_4000na = 
20.4114 pm_deg_at_6000na = 72.6378 pm_deg_fc_mhz_at_6000na = 1.84607 pm_x_deg_at_6000na = 69.1936 
pm_x_deg_fc_mhz_at_6000na = 6.20556 pm_o_deg_at_6000na = 74.1732 pm_o_deg_fc_mhz_at_6000na = 
22.3074 pm_deg_at_12000na = 73.0714 pm_deg_fc_mhz_at_12000na = 1.84732 pm_x_deg_at_12000na = 
69.2834 pm_x_deg_fc_mhz_at_12000na = 6.27337 pm_o_deg_at_12000na = 78.1851 
pm_o_deg_fc_mhz_at_12000na = 24.1318 pm_deg_at_25000na = 74.7043 pm_deg_fc_mhz_at_25000na = 1.69144 
pm_x_deg_at_25000na = 71.6604 pm_x_deg_fc_mhz_at_25000na = 5.85652 pm_o_deg_at_25000na = 81.2121 
pm_o_deg_fc_mhz_at_25000na = 21.1301 pm_deg = 70.6473 pm_x_deg = 69.1936 pm_o_deg = 67.5548 
```

Figures printed by the review testbench:

```
x_standby_p_ua = 2.39081 x_standby_n_ua = 2.39081 buffer_standby_p_ua = 13.8242 buffer_standby_n_ua 
= 13.7385 buffer_supply_ua = 34.8643 buffer_nbias_headroom_v = 0.336124 npair_ua = 2.63317 
npair_gm_us = 26.4999 ppair_ua = 74.9337 ppair_gm_us = 594.112 a_g_t = 10.5364 rx_ohm = 2320.29 
x_pole_mhz = 3.42964 t_pole_mhz = 31.6695 gp_pole_mhz = 28.2258 gn_pole_mhz = 35.416 
x_pmos_vsd_min_mv = 103.358 x_nmos_vds_min_mv = 277.185 x_pmos_cascode_vsd_min_mv = 24.4625 
x_nmos_cascode_vds_min_mv = 160.489 
```

## sf_027C_1v80

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 3.3046 | MHz | sf_027C_1v80 | 3.3046 | 3.3046 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 68.423 | deg | sf_027C_1v80 | 68.423 | 68.423 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00050114 | % FS | sf_027C_1v80 | 0.00050114 | 0.00050114 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.74971 | V | sf_027C_1v80 | 0.74971 | 0.74971 | met on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.022777 | % | sf_027C_1v80 | -0.022777 | -0.022777 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | -1.1668 | mV | sf_027C_1v80 | -1.1668 | -1.1668 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 29.986 | kOhm | sf_027C_1v80 | 29.986 | 29.986 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 66.648 | deg | sf_027C_1v80 | 66.648 | 66.648 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 66.391 | deg | sf_027C_1v80 | 66.391 | 66.391 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 1.1668 | mV | sf_027C_1v80 | 1.1668 | 1.1668 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 2.3953 | % | sf_027C_1v80 | 2.3953 | 2.3953 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 20.222 | % | sf_027C_1v80 | 20.222 | 20.222 | missed on the schematic |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 123.26 | mV | sf_027C_1v80 | 123.26 | 123.26 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0187 err_mv = 1.16681 
```

Figures printed by the dc testbench:

```
dark_tran_mv = -1.1668 dark_sweep_mv = -1.1668 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.749707 rf_kohm = 29.9951 gain_err_pct = -0.0227771 
back_swing_mv = 0 overshoot_rise_pct = 2.39534 overshoot_fall_pct = 20.2223 in_min_v = 0.474677 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 3.34947 bw_mhz_at_1000na = 3.34559 bw_mhz_at_1500na = 3.34509 bw_mhz_at_2000na = 
3.34546 bw_mhz_at_2500na = 3.34631 bw_mhz_at_3000na = 3.34734 bw_mhz_at_3500na = 3.34805 
bw_mhz_at_4000na = 3.34821 bw_mhz_at_5000na = 3.34617 bw_mhz_at_7500na = 3.3333 bw_mhz_at_10000na = 
3.32167 bw_mhz_at_15000na = 3.30903 bw_mhz_at_20000na = 3.30772 bw_mhz_at_25000na = 3.30464 bw_mhz 
= 3.30464 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 68.4232 pm_deg_fc_mhz_at_0na = 2.3201 pm_x_deg_at_0na = 66.8945 
pm_x_deg_fc_mhz_at_0na = 6.64025 pm_o_deg_at_0na = 66.3915 pm_o_deg_fc_mhz_at_0na = 21.4789 
pm_deg_at_1000na = 68.5448 pm_deg_fc_mhz_at_1000na = 2.32414 pm_x_deg_at_1000na = 66.9068 
pm_x_deg_fc_mhz_at_1000na = 6.66564 pm_o_deg_at_1000na = 68.2382 pm_o_deg_fc_mhz_at_1000na = 
21.9975 pm_deg_at_2000na = 68.6899 pm_deg_fc_mhz_at_2000na = 2.33156 pm_x_deg_at_2000na = 66.8649 
pm_x_deg_fc_mhz_at_2000na = 6.70212 pm_o_deg_at_2000na = 69.8391 pm_o_deg_fc_mhz_at_2000na = 
22.7251 pm_deg_at_2500na = 68.7715 pm_deg_fc_mhz_at_2500na = 2.33628 pm_x_deg_at_2500na = 66.8291 
pm_x_deg_fc_mhz_at_2500na = 6.72402 pm_o_deg_at_2500na = 70.5549 pm_o_deg_fc_mhz_at_2500na = 
23.2228 pm_deg_at_3000na = 68.8582 pm_deg_fc_mhz_at_3000na = 2.3413 pm_x_deg_at_3000na = 66.789 
pm_x_deg_fc_mhz_at_3000na = 6.74744 pm_o_deg_at_3000na = 71.2756 pm_o_deg_fc_mhz_at_3000na = 
23.7529 pm_deg_at_3500na = 68.9483 pm_deg_fc_mhz_at_3500na = 2.34628 pm_x_deg_at_3500na = 66.7493 
pm_x_deg_fc_mhz_at_3500na = 6.77146 pm_o_deg_at_3500na = 72.0021 pm_o_deg_fc_mhz_at_3500na = 
24.3017 pm_deg_at_4000na = 69.0399 pm_deg_fc_mhz_at_4000na = 2.35091 pm_x_deg_at_4000na = 66.7141 
pm_x_deg_fc_mhz_at_4000na = 6.79512 pm_o_deg_at_4000na = 72.7296 pm_o_deg_fc_mhz_at_4000na = 
24.8525 pm_deg_at_6000na = 69.3778 pm_deg_fc_mhz_at_6000na = 2.36304 pm_x_deg_at_6000na = 66.6483 
pm_x_deg_fc_mhz_at_6000na = 6.87324 pm_o_deg_at_6000na = 74.5641 pm_o_deg_fc_mhz_at_6000na = 
27.2895 pm_deg_at_12000na = 69.8239 pm_deg_fc_mhz_at_12000na = 2.36709 pm_x_deg_at_12000na = 
66.7462 pm_x_deg_fc_mhz_at_12000na = 6.95065 pm_o_deg_at_12000na = 75.6413 
pm_o_deg_fc_mhz_at_12000na = 2.29329 pm_deg_at_25000na = 69.7177 pm_deg_fc_mhz_at_25000na = 2.35542 
pm_x_deg_at_25000na = 66.9477 pm_x_deg_fc_mhz_at_25000na = 6.90382 pm_o_deg_at_25000na = 76.0064 
pm_o_deg_fc_mhz_at_25000na = 2.2854 pm_deg = 68.4232 pm_x_deg = 66.6483 pm_o_deg = 66.3915 
```

Figures printed by the review testbench:

```
x_standby_p_ua = 2.41257 x_standby_n_ua = 2.41258 buffer_standby_p_ua = 14.4864 buffer_standby_n_ua 
= 14.4951 buffer_supply_ua = 35.9615 buffer_nbias_headroom_v = 0.469021 npair_ua = 1.84199 
npair_gm_us = 21.9753 ppair_ua = 75.2209 ppair_gm_us = 643.483 a_g_t = 10.2507 rx_ohm = 2125.81 
x_pole_mhz = 3.74339 t_pole_mhz = 35.9703 gp_pole_mhz = 32.1444 gn_pole_mhz = 41.5831 
x_pmos_vsd_min_mv = 123.261 x_nmos_vds_min_mv = 255.413 x_pmos_cascode_vsd_min_mv = 346.213 
x_nmos_cascode_vds_min_mv = 190.754 
```

## fs_027C_1v80

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth of OUT over the photocurrent, 20 pF detector | at least 2 | 3.287 | MHz | fs_027C_1v80 | 3.287 | 3.287 | met on the schematic |
| phase margin of the transimpedance loop at FB, other loops closed, lower of dark and 25 uA | at least 55 | 66.296 | deg | fs_027C_1v80 | 66.296 | 66.296 | met on the schematic |
| largest deviation from the best-fit line over 0 to 25 uA, in percent of 0.75 V | at most 0.5 | 0.00056913 | % FS | fs_027C_1v80 | 0.00056913 | 0.00056913 | met on the schematic |
| OUT step for a 0 to 25 uA photocurrent step with 10 ns edges | at least 0.735, at most 0.765 | 0.74971 | V | fs_027C_1v80 | 0.74971 | 0.74971 | met on the schematic |
| full-scale step against 25 uA times the feedback resistor's own value at that corner | at least -2, at most 2 | -0.022564 | % | fs_027C_1v80 | -0.022564 | -0.022564 | met on the schematic |
| OUT less the reference with no photocurrent | at least -25, at most 25 | 0.43356 | mV | fs_027C_1v80 | 0.43356 | 0.43356 | met on the schematic |
| least incremental transimpedance over 0 to 25 uA | at least 0 | 29.986 | kOhm | fs_027C_1v80 | 29.986 | 29.986 | met on the schematic |
| phase margin of the follower loop at XS with the 20 pF detector, other loops closed, lower of dark and 25 uA | at least 55 | 67.782 | deg | fs_027C_1v80 | 67.782 | 67.782 | met on the schematic |
| phase margin of the buffer loop at OS with its load, other loops closed, lower of dark and 25 uA | at least 55 | 66.612 | deg | fs_027C_1v80 | 66.612 | 66.612 | met on the schematic |
| distance of OUT from the reference at the end of a supply ramp from zero, dark | at most 25 | 0.43356 | mV | fs_027C_1v80 | 0.43356 | 0.43356 | met on the schematic |
| overshoot of OUT on the 0 to 25 uA edge of 10 ns, in percent of the step | at most 20 | 2.5595 | % | fs_027C_1v80 | 2.5595 | 2.5595 | met on the schematic |
| overshoot of OUT on the 25 to 0 uA edge of 10 ns, in percent of the step | at most 20 | 20.206 | % | fs_027C_1v80 | 20.206 | 20.206 | missed on the schematic |
| lowest source-drain voltage of the PMOS X device and its Z replica from dark to 25 uA | at least 100 | 125.59 | mV | fs_027C_1v80 | 125.59 | 125.59 | met on the schematic |

Figures printed by the startup testbench:

```
swing_mv = 0.0019 err_mv = 0.433556 
```

Figures printed by the dc testbench:

```
dark_tran_mv = 0.433555 dark_sweep_mv = 0.433555 
```

Figures printed by the step testbench:

```
dark_swing_mv = 0 full_swing_mv = 0 fs_v = 0.749708 rf_kohm = 29.9951 gain_err_pct = -0.0225637 
back_swing_mv = 0 overshoot_rise_pct = 2.55953 overshoot_fall_pct = 20.2059 in_min_v = 0.475462 
```

Figures printed by the ac testbench:

```
bw_mhz_at_0na = 3.36137 bw_mhz_at_1000na = 3.34728 bw_mhz_at_1500na = 3.34294 bw_mhz_at_2000na = 
3.34016 bw_mhz_at_2500na = 3.33885 bw_mhz_at_3000na = 3.33883 bw_mhz_at_3500na = 3.3397 
bw_mhz_at_4000na = 3.34115 bw_mhz_at_5000na = 3.3437 bw_mhz_at_7500na = 3.33506 bw_mhz_at_10000na = 
3.31563 bw_mhz_at_15000na = 3.29417 bw_mhz_at_20000na = 3.28796 bw_mhz_at_25000na = 3.28704 bw_mhz 
= 3.28704 
```

Figures printed by the loop testbench:

```
pm_deg_at_0na = 66.2957 pm_deg_fc_mhz_at_0na = 2.24617 pm_x_deg_at_0na = 68.002 
pm_x_deg_fc_mhz_at_0na = 5.88363 pm_o_deg_at_0na = 66.6122 pm_o_deg_fc_mhz_at_0na = 17.7143 
pm_deg_at_1000na = 66.758 pm_deg_fc_mhz_at_1000na = 2.25834 pm_x_deg_at_1000na = 67.9823 
pm_x_deg_fc_mhz_at_1000na = 5.97472 pm_o_deg_at_1000na = 67.4136 pm_o_deg_fc_mhz_at_1000na = 
18.9825 pm_deg_at_2000na = 67.0669 pm_deg_fc_mhz_at_2000na = 2.26815 pm_x_deg_at_2000na = 67.9662 
pm_x_deg_fc_mhz_at_2000na = 6.03817 pm_o_deg_at_2000na = 68.4782 pm_o_deg_fc_mhz_at_2000na = 
19.9278 pm_deg_at_2500na = 67.191 pm_deg_fc_mhz_at_2500na = 2.27316 pm_x_deg_at_2500na = 67.9502 
pm_x_deg_fc_mhz_at_2500na = 6.06552 pm_o_deg_at_2500na = 69.0105 pm_o_deg_fc_mhz_at_2500na = 
20.4299 pm_deg_at_3000na = 67.3042 pm_deg_fc_mhz_at_3000na = 2.2785 pm_x_deg_at_3000na = 67.9278 
pm_x_deg_fc_mhz_at_3000na = 6.09183 pm_o_deg_at_3000na = 69.5649 pm_o_deg_fc_mhz_at_3000na = 
20.9131 pm_deg_at_3500na = 67.4112 pm_deg_fc_mhz_at_3500na = 2.28417 pm_x_deg_at_3500na = 67.9 
pm_x_deg_fc_mhz_at_3500na = 6.11784 pm_o_deg_at_3500na = 70.1365 pm_o_deg_fc_mhz_at_3500na = 
21.3838 pm_deg_at_4000na = 67.5156 pm_deg_fc_mhz_at_4000na = 2.29006 pm_x_deg_at_4000na = 67.8692 
pm_x_deg_fc_mhz_at_4000na = 6.14389 pm_o_deg_at_4000na = 70.7212 pm_o_deg_fc_mhz_at_4000na = 
21.8494 pm_deg_at_6000na = 67.9329 pm_deg_fc_mhz_at_6000na = 2.31117 pm_x_deg_at_6000na = 67.7817 
pm_x_deg_fc_mhz_at_6000na = 6.24361 pm_o_deg_at_6000na = 72.7217 pm_o_deg_fc_mhz_at_6000na = 
24.0675 pm_deg_at_12000na = 68.7156 pm_deg_fc_mhz_at_12000na = 2.32174 pm_x_deg_at_12000na = 67.916 
pm_x_deg_fc_mhz_at_12000na = 6.37699 pm_o_deg_at_12000na = 74.6527 pm_o_deg_fc_mhz_at_12000na = 
2.24884 pm_deg_at_25000na = 68.6991 pm_deg_fc_mhz_at_25000na = 2.31022 pm_x_deg_at_25000na = 
68.1467 pm_x_deg_fc_mhz_at_25000na = 6.34551 pm_o_deg_at_25000na = 75.0486 
pm_o_deg_fc_mhz_at_25000na = 2.24186 pm_deg = 66.2957 pm_x_deg = 67.7817 pm_o_deg = 66.6122 
```

Figures printed by the review testbench:

```
x_standby_p_ua = 2.45367 x_standby_n_ua = 2.45368 buffer_standby_p_ua = 14.2652 buffer_standby_n_ua 
= 14.1936 buffer_supply_ua = 35.3914 buffer_nbias_headroom_v = 0.318787 npair_ua = 0.711894 
npair_gm_us = 8.79029 ppair_ua = 72.3435 ppair_gm_us = 622.652 a_g_t = 9.63343 rx_ohm = 2252.2 
x_pole_mhz = 3.53331 t_pole_mhz = 35.26 gp_pole_mhz = 31.3336 gn_pole_mhz = 41.4723 
x_pmos_vsd_min_mv = 125.591 x_nmos_vds_min_mv = 261.707 x_pmos_cascode_vsd_min_mv = 339.435 
x_nmos_cascode_vds_min_mv = 185.314 
```

