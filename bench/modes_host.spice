* SKIPT modes testbench host, written by bench/modes_host.py

* Host pins through 200 Ohm into 20 fF, edges of 2 ns
Vrstn rstn_source 0 pwl(
+ 0 0  1e-06 0  1.002e-06 {vdd}
+ )
Rrstn rstn_source rstn 200
Crstn rstn 0 20f

Vcsn csn_source 0 pwl(
+ 0 {vdd}  2e-06 {vdd}  2.002e-06 0  3.65e-06 0  3.652e-06 {vdd}  3.4e-05 {vdd}
+ 3.4002e-05 0  3.565e-05 0  3.5652e-05 {vdd}  5.4e-05 {vdd}  5.4002e-05 0  5.565e-05 0
+ 5.5652e-05 {vdd}  6.6e-05 {vdd}  6.6002e-05 0  6.755e-05 0  6.7552e-05 {vdd}  6.8e-05 {vdd}
+ 6.8002e-05 0  6.965e-05 0  6.9652e-05 {vdd}
+ )
Rcsn csn_source csn 200
Ccsn csn 0 20f

Vsclk sclk_source 0 pwl(
+ 0 0  2.05e-06 0  2.052e-06 {vdd}  2.1e-06 {vdd}  2.102e-06 0  2.15e-06 0
+ 2.152e-06 {vdd}  2.2e-06 {vdd}  2.202e-06 0  2.25e-06 0  2.252e-06 {vdd}  2.3e-06 {vdd}
+ 2.302e-06 0  2.35e-06 0  2.352e-06 {vdd}  2.4e-06 {vdd}  2.402e-06 0  2.45e-06 0
+ 2.452e-06 {vdd}  2.5e-06 {vdd}  2.502e-06 0  2.55e-06 0  2.552e-06 {vdd}  2.6e-06 {vdd}
+ 2.602e-06 0  2.65e-06 0  2.652e-06 {vdd}  2.7e-06 {vdd}  2.702e-06 0  2.75e-06 0
+ 2.752e-06 {vdd}  2.8e-06 {vdd}  2.802e-06 0  2.85e-06 0  2.852e-06 {vdd}  2.9e-06 {vdd}
+ 2.902e-06 0  2.95e-06 0  2.952e-06 {vdd}  3e-06 {vdd}  3.002e-06 0  3.05e-06 0
+ 3.052e-06 {vdd}  3.1e-06 {vdd}  3.102e-06 0  3.15e-06 0  3.152e-06 {vdd}  3.2e-06 {vdd}
+ 3.202e-06 0  3.25e-06 0  3.252e-06 {vdd}  3.3e-06 {vdd}  3.302e-06 0  3.35e-06 0
+ 3.352e-06 {vdd}  3.4e-06 {vdd}  3.402e-06 0  3.45e-06 0  3.452e-06 {vdd}  3.5e-06 {vdd}
+ 3.502e-06 0  3.55e-06 0  3.552e-06 {vdd}  3.6e-06 {vdd}  3.602e-06 0  3.405e-05 0
+ 3.4052e-05 {vdd}  3.41e-05 {vdd}  3.4102e-05 0  3.415e-05 0  3.4152e-05 {vdd}  3.42e-05 {vdd}
+ 3.4202e-05 0  3.425e-05 0  3.4252e-05 {vdd}  3.43e-05 {vdd}  3.4302e-05 0  3.435e-05 0
+ 3.4352e-05 {vdd}  3.44e-05 {vdd}  3.4402e-05 0  3.445e-05 0  3.4452e-05 {vdd}  3.45e-05 {vdd}
+ 3.4502e-05 0  3.455e-05 0  3.4552e-05 {vdd}  3.46e-05 {vdd}  3.4602e-05 0  3.465e-05 0
+ 3.4652e-05 {vdd}  3.47e-05 {vdd}  3.4702e-05 0  3.475e-05 0  3.4752e-05 {vdd}  3.48e-05 {vdd}
+ 3.4802e-05 0  3.485e-05 0  3.4852e-05 {vdd}  3.49e-05 {vdd}  3.4902e-05 0  3.495e-05 0
+ 3.4952e-05 {vdd}  3.5e-05 {vdd}  3.5002e-05 0  3.505e-05 0  3.5052e-05 {vdd}  3.51e-05 {vdd}
+ 3.5102e-05 0  3.515e-05 0  3.5152e-05 {vdd}  3.52e-05 {vdd}  3.5202e-05 0  3.525e-05 0
+ 3.5252e-05 {vdd}  3.53e-05 {vdd}  3.5302e-05 0  3.535e-05 0  3.5352e-05 {vdd}  3.54e-05 {vdd}
+ 3.5402e-05 0  3.545e-05 0  3.5452e-05 {vdd}  3.55e-05 {vdd}  3.5502e-05 0  3.555e-05 0
+ 3.5552e-05 {vdd}  3.56e-05 {vdd}  3.5602e-05 0  5.405e-05 0  5.4052e-05 {vdd}  5.41e-05 {vdd}
+ 5.4102e-05 0  5.415e-05 0  5.4152e-05 {vdd}  5.42e-05 {vdd}  5.4202e-05 0  5.425e-05 0
+ 5.4252e-05 {vdd}  5.43e-05 {vdd}  5.4302e-05 0  5.435e-05 0  5.4352e-05 {vdd}  5.44e-05 {vdd}
+ 5.4402e-05 0  5.445e-05 0  5.4452e-05 {vdd}  5.45e-05 {vdd}  5.4502e-05 0  5.455e-05 0
+ 5.4552e-05 {vdd}  5.46e-05 {vdd}  5.4602e-05 0  5.465e-05 0  5.4652e-05 {vdd}  5.47e-05 {vdd}
+ 5.4702e-05 0  5.475e-05 0  5.4752e-05 {vdd}  5.48e-05 {vdd}  5.4802e-05 0  5.485e-05 0
+ 5.4852e-05 {vdd}  5.49e-05 {vdd}  5.4902e-05 0  5.495e-05 0  5.4952e-05 {vdd}  5.5e-05 {vdd}
+ 5.5002e-05 0  5.505e-05 0  5.5052e-05 {vdd}  5.51e-05 {vdd}  5.5102e-05 0  5.515e-05 0
+ 5.5152e-05 {vdd}  5.52e-05 {vdd}  5.5202e-05 0  5.525e-05 0  5.5252e-05 {vdd}  5.53e-05 {vdd}
+ 5.5302e-05 0  5.535e-05 0  5.5352e-05 {vdd}  5.54e-05 {vdd}  5.5402e-05 0  5.545e-05 0
+ 5.5452e-05 {vdd}  5.55e-05 {vdd}  5.5502e-05 0  5.555e-05 0  5.5552e-05 {vdd}  5.56e-05 {vdd}
+ 5.5602e-05 0  6.605e-05 0  6.6052e-05 {vdd}  6.61e-05 {vdd}  6.6102e-05 0  6.615e-05 0
+ 6.6152e-05 {vdd}  6.62e-05 {vdd}  6.6202e-05 0  6.625e-05 0  6.6252e-05 {vdd}  6.63e-05 {vdd}
+ 6.6302e-05 0  6.635e-05 0  6.6352e-05 {vdd}  6.64e-05 {vdd}  6.6402e-05 0  6.645e-05 0
+ 6.6452e-05 {vdd}  6.65e-05 {vdd}  6.6502e-05 0  6.655e-05 0  6.6552e-05 {vdd}  6.66e-05 {vdd}
+ 6.6602e-05 0  6.665e-05 0  6.6652e-05 {vdd}  6.67e-05 {vdd}  6.6702e-05 0  6.675e-05 0
+ 6.6752e-05 {vdd}  6.68e-05 {vdd}  6.6802e-05 0  6.685e-05 0  6.6852e-05 {vdd}  6.69e-05 {vdd}
+ 6.6902e-05 0  6.695e-05 0  6.6952e-05 {vdd}  6.7e-05 {vdd}  6.7002e-05 0  6.705e-05 0
+ 6.7052e-05 {vdd}  6.71e-05 {vdd}  6.7102e-05 0  6.715e-05 0  6.7152e-05 {vdd}  6.72e-05 {vdd}
+ 6.7202e-05 0  6.725e-05 0  6.7252e-05 {vdd}  6.73e-05 {vdd}  6.7302e-05 0  6.735e-05 0
+ 6.7352e-05 {vdd}  6.74e-05 {vdd}  6.7402e-05 0  6.745e-05 0  6.7452e-05 {vdd}  6.75e-05 {vdd}
+ 6.7502e-05 0  6.805e-05 0  6.8052e-05 {vdd}  6.81e-05 {vdd}  6.8102e-05 0  6.815e-05 0
+ 6.8152e-05 {vdd}  6.82e-05 {vdd}  6.8202e-05 0  6.825e-05 0  6.8252e-05 {vdd}  6.83e-05 {vdd}
+ 6.8302e-05 0  6.835e-05 0  6.8352e-05 {vdd}  6.84e-05 {vdd}  6.8402e-05 0  6.845e-05 0
+ 6.8452e-05 {vdd}  6.85e-05 {vdd}  6.8502e-05 0  6.855e-05 0  6.8552e-05 {vdd}  6.86e-05 {vdd}
+ 6.8602e-05 0  6.865e-05 0  6.8652e-05 {vdd}  6.87e-05 {vdd}  6.8702e-05 0  6.875e-05 0
+ 6.8752e-05 {vdd}  6.88e-05 {vdd}  6.8802e-05 0  6.885e-05 0  6.8852e-05 {vdd}  6.89e-05 {vdd}
+ 6.8902e-05 0  6.895e-05 0  6.8952e-05 {vdd}  6.9e-05 {vdd}  6.9002e-05 0  6.905e-05 0
+ 6.9052e-05 {vdd}  6.91e-05 {vdd}  6.9102e-05 0  6.915e-05 0  6.9152e-05 {vdd}  6.92e-05 {vdd}
+ 6.9202e-05 0  6.925e-05 0  6.9252e-05 {vdd}  6.93e-05 {vdd}  6.9302e-05 0  6.935e-05 0
+ 6.9352e-05 {vdd}  6.94e-05 {vdd}  6.9402e-05 0  6.945e-05 0  6.9452e-05 {vdd}  6.95e-05 {vdd}
+ 6.9502e-05 0  6.955e-05 0  6.9552e-05 {vdd}  6.96e-05 {vdd}  6.9602e-05 0
+ )
Rsclk sclk_source sclk 200
Csclk sclk 0 20f

Vsdi sdi_source 0 pwl(
+ 0 0  2.615e-06 0  2.617e-06 {vdd}  2.715e-06 {vdd}  2.717e-06 0  5.4715e-05 0
+ 5.4717e-05 {vdd}  5.5015e-05 {vdd}  5.5017e-05 0  5.5215e-05 0  5.5217e-05 {vdd}  5.5315e-05 {vdd}
+ 5.5317e-05 0  6.6715e-05 0  6.6717e-05 {vdd}  6.7015e-05 {vdd}  6.7017e-05 0  6.7215e-05 0
+ 6.7217e-05 {vdd}  6.7315e-05 {vdd}  6.7317e-05 0  6.8715e-05 0  6.8717e-05 {vdd}  6.9015e-05 {vdd}
+ 6.9017e-05 0  6.9215e-05 0  6.9217e-05 {vdd}  6.9315e-05 {vdd}  6.9317e-05 0
+ )
Rsdi sdi_source sdi 200
Csdi sdi 0 20f

.control
* Readback bits at the rising SCLK edges, control lines once each frame is applied
compose sdo_times values 2.05e-06 2.15e-06 2.25e-06 2.35e-06 2.45e-06 2.55e-06 2.65e-06 2.75e-06
+ 2.85e-06 2.95e-06 3.05e-06 3.15e-06 3.25e-06 3.35e-06 3.45e-06 3.55e-06 3.405e-05 3.415e-05
+ 3.425e-05 3.435e-05 3.445e-05 3.455e-05 3.465e-05 3.475e-05 3.485e-05 3.495e-05 3.505e-05 3.515e-05
+ 3.525e-05 3.535e-05 3.545e-05 3.555e-05 5.405e-05 5.415e-05 5.425e-05 5.435e-05 5.445e-05 5.455e-05
+ 5.465e-05 5.475e-05 5.485e-05 5.495e-05 5.505e-05 5.515e-05 5.525e-05 5.535e-05 5.545e-05 5.555e-05
+ 6.605e-05 6.615e-05 6.625e-05 6.635e-05 6.645e-05 6.655e-05 6.665e-05 6.675e-05 6.685e-05 6.695e-05
+ 6.705e-05 6.715e-05 6.725e-05 6.735e-05 6.745e-05 6.805e-05 6.815e-05 6.825e-05 6.835e-05 6.845e-05
+ 6.855e-05 6.865e-05 6.875e-05 6.885e-05 6.895e-05 6.905e-05 6.915e-05 6.925e-05 6.935e-05 6.945e-05
+ 6.955e-05
compose sdo_expected values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 1 0 0 1 0 0 0 0 0 0 1 1 1 0 0 1 0 0 0
compose apply_times values 3.65e-06 3.565e-05 5.565e-05 6.755e-05 6.965e-05
compose lines_expected values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 1
+ 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1
.endc
