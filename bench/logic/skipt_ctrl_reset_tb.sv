// skipt_ctrl reset from an unknown state
`timescale 1ns / 1ps

module skipt_ctrl_reset_tb;

  logic        rstn, csn, sclk, sdi;
  logic        sdo, gain, dacen;
  logic [14:0] therm;
  logic [3:0]  bin;

  skipt_ctrl dut (.*);

  int bits_checked = 0;
  int unknowns     = 0;
  int wrong_values = 0;

  // Count every output bit that is unknown or differs from its reset value of 0
  task automatic check_outputs(input string where);
    logic [21:0] outputs;
    outputs = {sdo, gain, dacen, therm, bin};
    for (int index = 0; index < $bits(outputs); index++) begin
      bits_checked++;
      if ($isunknown(outputs[index])) begin
        unknowns++;
        $display("reset: output bit %0d is %b %s", index, outputs[index], where);
      end else if (outputs[index] !== 1'b0) begin
        wrong_values++;
        $display("reset: output bit %0d is 1 %s", index, where);
      end
    end
  endtask

  initial begin
    rstn = 1'bx;
    csn  = 1'bx;
    sclk = 1'bx;
    sdi  = 1'bx;

    $display("reset: RSTN low, every other input unknown");
    #1;
    rstn = 1'b0;
    #100;
    check_outputs("in reset");

    $display("reset: CSN high, then RSTN released with SCLK and SDI unknown");
    csn = 1'b1;
    #100;
    rstn = 1'b1;
    #1000;
    check_outputs("after release");

    $display("bits_checked = %0d", bits_checked);
    $display("unknowns = %0d", unknowns);
    $display("wrong_values = %0d", wrong_values);
    $finish;
  end

endmodule
