SKIPT operating points of the design review

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice

* Core with the follower loop opened at XS, the other loops closed
Xcore vdd 0 nb ref in xs out out out rm skipt_core
Xgain vdd 0 rm in 0 skipt_gain
Xdac vdd 0 ibias nb in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac
Idet in 0 dc 0
Lxs in xs 1g
Cxs xs xsac 1
Vxs xsac 0 dc 0 ac 0

.control
set num_threads=1
op

* X standby currents
let x_standby_p_ua = @m.xcore.xxst.xm15.msky130_fd_pr__pfet_01v8[id]*1e6
let x_standby_n_ua = @m.xcore.xxst.xm17.msky130_fd_pr__nfet_01v8[id]*1e6

* Sum every buffer output unit
* One unit scaled by the count would carry that unit's own mismatch (about 12 % for a
* PMOS unit), which the stage current does not have.
let output_p = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let output_p = output_p + @m.xcore.xbuf.xmoutp{$unit}.msky130_fd_pr__pfet_01v8[id]
end
let output_n = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let output_n = output_n + @m.xcore.xbuf.xmoutn{$unit}.msky130_fd_pr__nfet_01v8[id]
end
let buffer_standby_p_ua = output_p*1e6
let buffer_standby_n_ua = output_n*1e6

* Headroom of the buffer's stack sources, the tightest node at ss_n20C_1v62
let buffer_nbias_headroom_v = v(vdd) - v(xcore.xbuf.nbias)

* Follower pair currents
let npair_ua = (@m.xcore.xfol.xm9.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xfol.xm10.msky130_fd_pr__nfet_01v8[id])*1e6
let ppair_ua = (@m.xcore.xfol.xm2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xfol.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
let npair_gm_us = (@m.xcore.xfol.xm9.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xfol.xm10.msky130_fd_pr__nfet_01v8[gm])*1e6/2
let ppair_gm_us = (@m.xcore.xfol.xm2.msky130_fd_pr__pfet_01v8[gm] + @m.xcore.xfol.xm3.msky130_fd_pr__pfet_01v8[gm])*1e6/2
let gm_p = @m.xcore.xxst.xm15.msky130_fd_pr__pfet_01v8[gm]
let gm_n = @m.xcore.xxst.xm17.msky130_fd_pr__nfet_01v8[gm]

* Take each source resistor from its drop, so the figure follows the netlist
let rs_p = (v(vdd) - v(xcore.xxst.s15))/@m.xcore.xxst.xm15.msky130_fd_pr__pfet_01v8[id]
let rs_n = v(xcore.xxst.s17)/@m.xcore.xxst.xm17.msky130_fd_pr__nfet_01v8[id]
set gm_p_op = $&gm_p
set gm_n_op = $&gm_n
set rs_p_op = $&rs_p
set rs_n_op = $&rs_n
echo x_standby_p_ua = $&x_standby_p_ua
echo x_standby_n_ua = $&x_standby_n_ua
echo buffer_standby_p_ua = $&buffer_standby_p_ua
echo buffer_standby_n_ua = $&buffer_standby_n_ua
echo buffer_nbias_headroom_v = $&buffer_nbias_headroom_v
echo npair_ua = $&npair_ua
echo npair_gm_us = $&npair_gm_us
echo ppair_ua = $&ppair_ua
echo ppair_gm_us = $&ppair_gm_us

* Gate transfers of the open follower, from XS to T and to both X gates
alter vxs acmag = 1
ac dec 20 10k 1g
let to_t = mag(v(xcore.t)/v(xs))
let to_gp = mag(v(xcore.gp)/v(xs))
let to_gn = mag(v(xcore.gn)/v(xs))
let a_t = 1e99
let a_gp = 1e99
let a_gn = 1e99
meas ac a_t find to_t at=2meg
meas ac a_gp find to_gp at=2meg
meas ac a_gn find to_gn at=2meg
let t_half = a_t/sqrt(2)
let gp_half = a_gp/sqrt(2)
let gn_half = a_gn/sqrt(2)
let t_pole = 1e99
let gp_pole = 1e99
let gn_pole = 1e99
meas ac t_pole when to_t=t_half fall=last
meas ac gp_pole when to_gp=gp_half fall=last
meas ac gn_pole when to_gn=gn_half fall=last

* Print the X resistance, the X pole with 20 pF and the gate-node poles
if a_t > 1e98 or a_gp > 1e98 or a_gn > 1e98 or t_pole > 1e98 or gp_pole > 1e98 or gn_pole > 1e98
  echo Error: a gate transfer or its pole was not found
else
  let gm_p = $gm_p_op
  let gm_n = $gm_n_op
  let rs_p = $rs_p_op
  let rs_n = $rs_n_op

  * The source resistors divide the X transconductance by 1 + gm R below their bypass corner
  let degeneration_p = 1 + gm_p*rs_p
  let degeneration_n = 1 + gm_n*rs_n
  let rx_ohm = 1/(a_gp*gm_p/degeneration_p + a_gn*gm_n/degeneration_n)
  let x_pole_mhz = 1/(2*pi*rx_ohm*20p)/1e6
  let a_g_t = a_t
  let t_pole_mhz = t_pole/1e6
  let gp_pole_mhz = gp_pole/1e6
  let gn_pole_mhz = gn_pole/1e6
  echo a_g_t = $&a_g_t
  echo rx_ohm = $&rx_ohm
  echo x_pole_mhz = $&x_pole_mhz
  echo t_pole_mhz = $&t_pole_mhz
  echo gp_pole_mhz = $&gp_pole_mhz
  echo gn_pole_mhz = $&gn_pole_mhz
end

.endc
