// skipt_ctrl against its serial protocol
`timescale 1ns / 1ps

module skipt_ctrl_tb;

  localparam real HALF_PERIOD   = 50.0;
  localparam real SETUP         = 10.0;
  localparam real HOLD          = 10.0;
  localparam real LEAD          = 50.0;
  localparam real LAG           = 50.0;
  localparam int  SEED          = 20240611;
  localparam int  RANDOM_FRAMES = 3000;
  localparam int  REPORT_LIMIT  = 20;

  logic        rstn, csn, sclk, sdi;
  logic        sdo, gain, dacen;
  logic [14:0] therm;
  logic [3:0]  bin;

  skipt_ctrl dut (.*);

  int checks   = 0;
  int failures = 0;

  // Reference model, a mode 0 slave written from the frame and pin tables
  logic [9:0]  model_register;
  logic        model_error;
  logic [15:0] model_shift;
  logic [15:0] model_readback;
  int          model_edges;

  always @(negedge rstn) begin
    model_register = '0;
    model_error    = 1'b0;
    model_edges    = 0;
    model_readback = '0;
  end

  always @(negedge csn)
    if (rstn === 1'b1) begin
      model_edges    = 0;
      model_readback = {model_error, 5'b0, model_register};
    end

  always @(posedge sclk)
    if (rstn === 1'b1 && csn === 1'b0) begin
      model_edges++;
      model_shift = {model_shift[14:0], sdi};
    end

  always @(posedge csn)
    if (rstn === 1'b1) begin
      if (model_edges == 16 && model_shift[15:10] == 6'b0) begin
        model_register = model_shift[9:0];
        model_error    = 1'b0;
      end else begin
        model_error = 1'b1;
      end
    end

  // The bit that the host samples on the next rising SCLK edge
  function automatic logic model_next_sdo();
    int edge_number = model_edges + 1;
    return edge_number <= 16 ? model_readback[16 - edge_number] : 1'b0;
  endfunction

  function automatic logic [14:0] model_therm();
    return 15'((16'd1 << model_register[7:4]) - 16'd1);
  endfunction

  // Count and report
  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("logic: FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_outputs(input string where);
    check(gain === model_register[9], $sformatf("%s: gain %b, expected %b", where, gain, model_register[9]));
    check(dacen === model_register[8], $sformatf("%s: dacen %b, expected %b", where, dacen, model_register[8]));
    check(therm === model_therm(), $sformatf("%s: therm %h, expected %h", where, therm, model_therm()));
    check(bin === model_register[3:0], $sformatf("%s: bin %h, expected %h", where, bin, model_register[3:0]));
  endtask

  // Outputs may move only on CSN's rising edge or at reset
  realtime last_csn_rise  = -1.0;
  realtime last_rstn_fall = -1.0;

  always @(posedge csn) last_csn_rise = $realtime;
  always @(negedge rstn) last_rstn_fall = $realtime;

  always @(gain, dacen, therm, bin)
    if ($realtime > 0.0)
      check($realtime == last_csn_rise || $realtime == last_rstn_fall,
            $sformatf("outputs moved away from a CSN rising edge (gain %b, dacen %b, therm %h, bin %h)",
                      gain, dacen, therm, bin));

  // Pulse RSTN while SCLK is low, which stretches the low phase
  task automatic pulse_reset();
    rstn = 1'b0;
    #(HALF_PERIOD / 2);
    check_outputs("in reset");
    check(sdo === 1'b0, $sformatf("sdo %b in reset", sdo));
    rstn = 1'b1;
    #(HALF_PERIOD / 2);
  endtask

  // Send one frame of any length. SDI is valid only from SETUP before to HOLD after each rising
  // edge, and the host samples SDO at both ends of that window. A reset is pulsed before
  // rising edge reset_before + 1 when reset_before is zero or more.
  task automatic send(input logic [63:0] bits, input int length, input real csn_high,
                      input int reset_before = -1);
    logic expected;
    string frame;

    frame = $sformatf("frame %h of %0d bits", bits, length);

    check(sdo === 1'b0, $sformatf("%s: sdo %b before CSN fell", frame, sdo));
    csn = 1'b0;
    #(LEAD - SETUP);

    for (int bit_number = 1; bit_number <= length; bit_number++) begin
      if (bit_number == reset_before + 1)
        pulse_reset();

      sdi = bits[length - bit_number];
      expected = model_next_sdo();
      check(sdo === expected, $sformatf("%s: sdo %b before rising edge %0d, expected %b",
                                        frame, sdo, bit_number, expected));
      #SETUP;
      sclk = 1'b1;
      #HOLD;
      check(sdo === expected, $sformatf("%s: sdo %b after rising edge %0d, expected %b",
                                        frame, sdo, bit_number, expected));
      sdi = 1'bx;
      check_outputs($sformatf("%s, rising edge %0d", frame, bit_number));
      #(HALF_PERIOD - HOLD);
      sclk = 1'b0;
      #(HALF_PERIOD - SETUP);
    end

    if (length == 0) begin
      expected = model_next_sdo();
      check(sdo === expected, $sformatf("%s: sdo %b with no SCLK edge, expected %b", frame, sdo, expected));
    end

    #(LAG + SETUP - HALF_PERIOD);
    csn = 1'b1;
    #(csn_high / 2);
    check_outputs(frame);
    check(sdo === 1'b0, $sformatf("%s: sdo %b after CSN rose", frame, sdo));
    #(csn_high / 2);
  endtask

  task automatic write(input logic [9:0] value, input real csn_high = 200.0);
    send({54'b0, value}, 16, csn_high);
  endtask

  // Malformed frames, each read back and cleared by the next valid frame
  task automatic malformed(input logic [63:0] bits, input int length, input logic [9:0] next);
    send(bits, length, 200.0);
    check(model_error === 1'b1, $sformatf("model error flag %b after frame %h of %0d bits", model_error, bits, length));
    write(next);
    write(next ^ 10'h3ff);
  endtask

  logic [9:0]  value;
  logic [63:0] bits;
  int          length, kind, seed;
  real         csn_high;

  initial begin
    csn  = 1'bx;
    sclk = 1'bx;
    sdi  = 1'bx;
    rstn = 1'bx;
    #1;
    rstn = 1'b0;
    #99;
    csn  = 1'b1;
    sclk = 1'b0;
    #100;
    check_outputs("reset at start");
    rstn = 1'b1;
    #100;

    $display("logic: directed frames");
    write(10'h2a5);
    write(10'h000);
    write(10'h3ff);
    write(10'h100);
    write(10'h200);
    for (int code = 0; code < 256; code += 17)
      write({2'b11, 8'(code)});
    write(10'h00f);
    write(10'h010);
    write(10'h0f0);
    write(10'h0ff);
    write(10'h2a5);

    $display("logic: malformed frames and the error flag");
    malformed(64'h02a5 >> 1, 15, 10'h155);
    malformed({64'h02a5, 1'b1}, 17, 10'h0aa);
    malformed(64'h0, 0, 10'h3c3);
    malformed(64'h1, 1, 10'h081);
    for (int reserved = 10; reserved < 16; reserved++)
      malformed(64'h02a5 | (64'h1 << reserved), 16, 10'(reserved * 37));
    malformed(64'hffff_ffff, 32, 10'h111);
    malformed(64'h0000_02a5_0000_02a5, 48, 10'h222);
    malformed(64'h0000_0000_0000_02a5, 48, 10'h333);
    send(64'h0, 15, 200.0);
    send(64'h0, 0, 200.0);
    send(64'h8000, 16, 200.0);
    write(10'h1e1);
    write(10'h2d2);

    $display("logic: reset in mid-frame");
    write(10'h3a5);
    send(64'h0000_0000_0000_02a5, 16, 200.0, 8);
    write(10'h3a5);
    send({32'h0000_02a5, 16'h035a}, 32, 200.0, 16);
    write(10'h0f0);
    send(64'h0000_0000_0000_02a5, 16, 200.0, 0);
    write(10'h05a);

    $display("logic: back-to-back frames with 10 ns of CSN high");
    for (int index = 0; index < 64; index++)
      write(10'(index * 89 + 5), 10.0);
    send(64'h2a5 >> 1, 15, 10.0);
    write(10'h1c7, 10.0);
    write(10'h238, 10.0);

    $display("logic: every register value, each read back by the next frame");
    for (int index = 0; index < 1024; index++) begin
      write(10'(index * 643 + 77), 20.0);
      if (index % 256 == 255)
        $display("logic: %0d of 1024 values, checks %0d, failures %0d", index + 1, checks, failures);
    end

    $display("logic: %0d random frames, seed %0d", RANDOM_FRAMES, SEED);
    seed = SEED;
    for (int index = 0; index < RANDOM_FRAMES; index++) begin
      bits     = {$random(seed), $random(seed)};
      csn_high = 10.0 + ($unsigned($random(seed)) % 191);
      kind     = $unsigned($random(seed)) % 100;
      if (kind < 70) begin
        send({54'b0, bits[9:0]}, 16, csn_high);
      end else if (kind < 80) begin
        send(bits[15:0], 16, csn_high);
      end else if (kind < 95) begin
        length = $unsigned($random(seed)) % 41;
        send(bits, length, csn_high);
      end else begin
        length = 16 + $unsigned($random(seed)) % 17;
        send(bits, length, csn_high, $unsigned($random(seed)) % length);
      end
      if (index % 500 == 499)
        $display("logic: %0d of %0d random frames, checks %0d, failures %0d",
                 index + 1, RANDOM_FRAMES, checks, failures);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
