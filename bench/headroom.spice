SKIPT headroom of the X devices and their replicas

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice

* Core connected as skipt_tia connects it, instantiated here so that its inner nets are probed
* by the schematic's names, which signoff maps onto the extracted core
Xcore vdd 0 nb ref in in out out out rm skipt_core
Xgain vdd 0 rm in 0 skipt_gain
Xdac vdd 0 ibias nb in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac
Idet in 0 dc 0

.control
set num_threads=1

* Sweep the photocurrent from the dark to full scale
* The replica drains follow Z, which reaches its highest at full scale.
dc idet 0 25u 0.5u
let pmos_x_vsd = v(xcore.xxst.s15) - v(xcore.xxst.xp)
let pmos_replica_vsd = v(xcore.xzm.s1) - v(xcore.xzm.zp)
let nmos_x_vds = v(xcore.xxst.xn) - v(xcore.xxst.s17)
let nmos_replica_vds = v(xcore.xzm.zn) - v(xcore.xzm.s3)
let pmos_x_cascode_vsd = v(xcore.xxst.xp) - v(in)
let pmos_replica_cascode_vsd = v(xcore.xzm.zp) - v(xcore.z)
let nmos_x_cascode_vds = v(in) - v(xcore.xxst.xn)
let nmos_replica_cascode_vds = v(xcore.z) - v(xcore.xzm.zn)
let x_pmos_vsd_min_mv = 1e3*min(vecmin(pmos_x_vsd), vecmin(pmos_replica_vsd))
let x_nmos_vds_min_mv = 1e3*min(vecmin(nmos_x_vds), vecmin(nmos_replica_vds))
let x_pmos_cascode_vsd_min_mv = 1e3*min(vecmin(pmos_x_cascode_vsd), vecmin(pmos_replica_cascode_vsd))
let x_nmos_cascode_vds_min_mv = 1e3*min(vecmin(nmos_x_cascode_vds), vecmin(nmos_replica_cascode_vds))
echo x_pmos_vsd_min_mv = $&x_pmos_vsd_min_mv
echo x_nmos_vds_min_mv = $&x_nmos_vds_min_mv
echo x_pmos_cascode_vsd_min_mv = $&x_pmos_cascode_vsd_min_mv
echo x_nmos_cascode_vds_min_mv = $&x_nmos_cascode_vds_min_mv
.endc
