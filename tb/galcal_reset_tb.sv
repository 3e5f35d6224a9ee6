// Calibration sequencer reset test

`timescale 1ns / 1ps

module galcal_reset_tb;

  localparam real CLOCK_NS = 40.0;
  localparam int OUTPUT_BITS = 17;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic load = 1'b0;
  logic [7:0] trim_in = 8'h5A;
  logic [3:0] code_in = 4'd11;
  logic cmp = 1'b0;
  logic [7:0] trim;
  logic [3:0] code;
  logic calen, calrst, calint, calchp, done;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  bit watching = 1'b0;

  assign outputs = {trim, code, calen, calrst, calint, calchp, done};

  galcal dut (.*);

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // note every output bit that is not 0 or 1 once reset is applied
  always @(negedge clk or posedge clk) begin
    if (watching) begin
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
    end
  end

  initial begin
    int unknowns;

    // let the registers start unknown with the clock running
    repeat (4) @(posedge clk);
    $display("before reset: trim %b, code %b, calen %b, calrst %b, calint %b, calchp %b, done %b",
             trim, code, calen, calrst, calint, calchp, done);

    // apply RST_N between clock edges, release it in step with the clock
    #7 rst_n = 1'b0;
    #1 watching = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 watching = 1'b0;

    $display("after reset: trim %b, code %b, calen %b, calrst %b, calint %b, calchp %b, done %b",
             trim, code, calen, calrst, calint, calchp, done);
    unknowns = $countones(ever_unknown);
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if (ever_unknown[i]) $display("unknown output bit %0d", i);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
