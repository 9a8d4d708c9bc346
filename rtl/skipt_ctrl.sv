// SKIPT serial control
`timescale 1ns / 1ps

module skipt_ctrl (
  input  logic        rstn, csn, sclk, sdi,
  output logic        sdo, gain, dacen,
  output logic [14:0] therm,
  output logic [3:0]  bin
);

  logic [15:0] shift;
  logic [4:0]  count;
  logic [3:0]  code_high;
  logic        error;
  logic        stale_set, stale_clear;
  logic        first_set, first_clear;
  logic        sdo_bit;

  logic        stale, first, valid;
  logic [4:0]  edges;
  logic [15:0] readback;
  logic [3:0]  code_high_next;
  logic [14:0] therm_next;

  // Each frame flag is a pair of flip-flops in two clock domains. CSN's rising edge sets the
  // flag and an SCLK edge of the next frame clears it, so nothing has to clear the edge count
  // at the instant that the apply register samples it.
  assign stale = stale_set ^ stale_clear;
  assign first = first_set ^ first_clear;

  // Count only this frame's rising edges
  assign edges = stale ? 5'd0 : count;

  // Judge the frame and gather the readback word
  assign valid    = edges == 5'd16 && shift[15:10] == 6'b0;
  assign readback = {error, 5'b0, gain, dacen, code_high, bin};

  // Decode ahead of the output flip-flops
  assign code_high_next = shift[7:4];

  always_comb
    for (int i = 0; i < 15; i++)
      therm_next[i] = code_high_next > i;

  // Shift in and count on rising SCLK
  always_ff @(posedge sclk or negedge rstn)
    if (!rstn) begin
      shift       <= '0;
      count       <= '0;
      stale_clear <= 1'b0;
    end else if (!csn) begin
      shift       <= {shift[14:0], sdi};
      stale_clear <= stale_set;
      if (stale)
        count <= 5'd1;
      else if (count != 5'd17)
        count <= count + 5'd1;
    end

  // Send readback bits 14 to 0 on falling SCLK
  always_ff @(negedge sclk or negedge rstn)
    if (!rstn) begin
      sdo_bit     <= 1'b0;
      first_clear <= 1'b0;
    end else if (!csn) begin
      sdo_bit     <= !edges[4] && readback[~edges[3:0]];
      first_clear <= first_set;
    end

  // Apply or refuse the frame on rising CSN
  always_ff @(posedge csn or negedge rstn)
    if (!rstn) begin
      gain      <= 1'b0;
      dacen     <= 1'b0;
      code_high <= '0;
      bin       <= '0;
      therm     <= '0;
      error     <= 1'b0;
      stale_set <= 1'b1;
      first_set <= 1'b1;
    end else begin
      stale_set <= !stale_clear;
      first_set <= !first_clear;
      error     <= !valid;
      if (valid) begin
        gain      <= shift[9];
        dacen     <= shift[8];
        code_high <= code_high_next;
        bin       <= shift[3:0];
        therm     <= therm_next;
      end
    end

  // Bit 15 goes out from CSN's falling edge, before any SCLK edge, so it takes the gated path
  assign sdo = !csn && (first ? error : sdo_bit);

endmodule
