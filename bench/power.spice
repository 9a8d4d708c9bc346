SKIPT supply current by block

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

* Amplifier as the other testbenches run it
Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0

* Second copy with each block on its own supply
* It repeats the connections of skipt_core, so rest_ua below shows when the two differ.
Vbias vdd vdd_bias 0
Vfollower vdd vdd_follower 0
Vxstage vdd vdd_xstage 0
Vzmirror vdd vdd_zmirror 0
Vbuffer vdd vdd_buffer 0
Vdac vdd vdd_dac 0
Vbiasin vdd vdd_biasin 0
Ibias2 vdd_biasin ibias2 5u
Rbias2 vdd_biasin ibias2 10meg
XDAC vdd_dac 0 ibias2 nb2 in2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac
XBIAS vdd_bias 0 nb2 pb pbt vcn ibuf skipt_bias
XFOL vdd_follower 0 nb2 pb pbt ref in2 t skipt_follower
XXST vdd_xstage 0 nb2 pb vcn vcp t in2 gp gn skipt_xstage
XZM vdd_zmirror 0 vcn vcp gp gn z skipt_zmirror
XBUF vdd_buffer 0 ibuf z out2 out2 skipt_buffer
XRF out2 in2 0 skipt_rf
XCZ zc 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRZ z zc 0 sky130_fd_pr__res_high_po w=0.35 l=8
Cdet2 in2 0 20p
Rdet2 in2 0 10meg
Cload2 out2 refsrc 10p
Rload2 out2 refsrc 20k

.control
set num_threads=1
op

* Print each block's share and the branches that dominate it
* The supply feeds both copies, so the amplifier's own current is what the metered copy leaves.
let ibias_ua = vbiasin#branch*1e6
let bias_ua = vbias#branch*1e6
let follower_ua = vfollower#branch*1e6
let xstage_ua = vxstage#branch*1e6
let zmirror_ua = vzmirror#branch*1e6
let buffer_ua = vbuffer#branch*1e6
let dac_ua = vdac#branch*1e6
let blocks_ua = ibias_ua + bias_ua + follower_ua + xstage_ua + zmirror_ua + buffer_ua + dac_ua
let total_ua = -vsupply#branch*1e6 - blocks_ua
let rest_ua = total_ua - blocks_ua
echo total_ua = $&total_ua
echo ibias_ua = $&ibias_ua
echo bias_ua = $&bias_ua
echo follower_ua = $&follower_ua
echo xstage_ua = $&xstage_ua
echo zmirror_ua = $&zmirror_ua
echo buffer_ua = $&buffer_ua
echo dac_ua = $&dac_ua
echo rest_ua = $&rest_ua

* Branches that carry most of the current
let follower_tail_ua = @m.xfol.xm1.msky130_fd_pr__pfet_01v8[id]*1e6
let follower_t_source_ua = @m.xfol.xm11.msky130_fd_pr__pfet_01v8[id]*1e6
let t0_chain_ua = (@m.xxst.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xxst.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
let gp_follower_ua = @m.xxst.xm5.msky130_fd_pr__nfet_01v8[id]*1e6
let gn_follower_ua = @m.xxst.xm10.msky130_fd_pr__nfet_01v8[id]*1e6
let x_pmos_ua = @m.xxst.xm15.msky130_fd_pr__pfet_01v8[id]*1e6
let buffer_output = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let buffer_output = buffer_output + @m.xbuf.xmoutp{$unit}.msky130_fd_pr__pfet_01v8[id]
end
let buffer_output_ua = buffer_output*1e6
echo follower_tail_ua = $&follower_tail_ua
echo follower_t_source_ua = $&follower_t_source_ua
echo t0_chain_ua = $&t0_chain_ua
echo gp_follower_ua = $&gp_follower_ua
echo gn_follower_ua = $&gn_follower_ua
echo x_pmos_ua = $&x_pmos_ua
echo buffer_output_ua = $&buffer_output_ua
.endc
