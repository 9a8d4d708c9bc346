// skipt_ctrl for ngspice d_cosim
`timescale 1ns / 1ps

// Keep one input vector and one output vector. The a-device lists each vector's bits from
// the most significant down, so its lists read [rstn csn sclk sdi] and
// [sdo gain dacen therm14 .. therm0 bin3 .. bin0].
module skipt_ctrl_cosim (
  input  logic [3:0]  pins_in,
  output logic [21:0] pins_out
);

  skipt_ctrl ctrl (
    .rstn  (pins_in[3]),
    .csn   (pins_in[2]),
    .sclk  (pins_in[1]),
    .sdi   (pins_in[0]),
    .sdo   (pins_out[21]),
    .gain  (pins_out[20]),
    .dacen (pins_out[19]),
    .therm (pins_out[18:4]),
    .bin   (pins_out[3:0])
  );

endmodule
