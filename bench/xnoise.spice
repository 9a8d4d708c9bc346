SKIPT X device flicker

* One X device and one diode each, at the standby current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
Vdd vdd 0 {vdd}

* NMOS X device, 100 um by 0.5 um
Ibn vdd gn dc 2u ac 1
Xdn gn gn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=14.5 pd=108 ps=108
Xxn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=14.5 pd=108 ps=108
Cgn gn 0 1
Vdn dnb 0 0.3
Vmn dnb dn 0
Hn noise_n 0 Vmn 1
Rn noise_n 0 1meg

* PMOS X device, 50 um by 0.5 um
Ibp gp 0 dc 2u ac 1
Xdp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=7.25 pd=54 ps=54
Xxp dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=7.25 pd=54 ps=54
Cgp gp 0 1
Vdp dpb 0 1.5
Vmp dp dpb 0
Hp noise_p 0 Vmp 1
Rp noise_p 0 1meg

.control
set num_threads=1
op

* Integrate each drain current noise over the band
* The 1 F caps short each diode's own noise, so only the output device counts.
noise v(noise_n) ibn dec 20 10 100k
set xn_noise_na = $&onoise_total
noise v(noise_p) ibp dec 20 10 100k
set xp_noise_na = $&onoise_total
let xn_noise_na = $xn_noise_na*1e9
let xp_noise_na = $xp_noise_na*1e9
echo xn_noise_na = $&xn_noise_na
echo xp_noise_na = $&xp_noise_na

* Add the X devices and their replicas, which reach the input one to one
let x_input_na = sqrt(2*xn_noise_na^2 + 2*xp_noise_na^2)
echo x_input_na = $&x_input_na
.endc
