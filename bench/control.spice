* SKIPT control logic in the testbenches

* Control logic: one input bridge threshold, because an input that passes through x gives
* Icarus two rising edges for one SCLK edge
.model host_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
Ahost [rstn csn sclk sdi] [d_rstn d_csn d_sclk d_sdi] host_in
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skipt_ctrl.vvp"]
Acontrol [d_rstn d_csn d_sclk d_sdi]
+ [d_sdo d_gain d_dacen d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_b3 d_b2 d_b1 d_b0] control
.model cell_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Aoutputs [d_sdo d_gain d_dacen d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_b3 d_b2 d_b1 d_b0]
+ [sdo_cell gain_cell dacen_cell t14_cell t13_cell t12_cell t11_cell t10_cell t9_cell t8_cell t7_cell t6_cell t5_cell
+ t4_cell t3_cell t2_cell t1_cell t0_cell b3_cell b2_cell b1_cell b0_cell] cell_out

* Output resistance of the logic's drivers
Rsdo sdo_cell sdo 1k
Csdo sdo 0 20f
Rgain gain_cell gain 1k
Rdacen dacen_cell dacen 1k
Rt0 t0_cell t0 1k
Rt1 t1_cell t1 1k
Rt2 t2_cell t2 1k
Rt3 t3_cell t3 1k
Rt4 t4_cell t4 1k
Rt5 t5_cell t5 1k
Rt6 t6_cell t6 1k
Rt7 t7_cell t7 1k
Rt8 t8_cell t8 1k
Rt9 t9_cell t9 1k
Rt10 t10_cell t10 1k
Rt11 t11_cell t11 1k
Rt12 t12_cell t12 1k
Rt13 t13_cell t13 1k
Rt14 t14_cell t14 1k
Rb0 b0_cell b0 1k
Rb1 b1_cell b1 1k
Rb2 b2_cell b2 1k
Rb3 b3_cell b3 1k
