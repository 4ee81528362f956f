`timescale 1ns/1ps

// fixed stimulus for model/seq_timing.py
module vref_seq_timing;

  // frames for a steady hold
  localparam int FRAMES = 8;
  localparam int MAX_CLOCKS = 100_000;

  // inputs
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       fast_mode = 1'b1;
  logic [3:0] trim = 4'd8;
  logic       bias_ok = 1'b0;

  // The outputs are left open and dumped from inside the instance, so that a new output of the
  // RTL needs no edit here.
  vref_seq dut (
      .clk(clk), .rst_n(rst_n), .enable(enable), .fast_mode(fast_mode), .trim(trim),
      .bias_ok(bias_ok)
  );

  always #5 clk = ~clk;

  // fast start, then slow mode
  initial begin
    $dumpfile("vref_seq_timing.vcd");
    $dumpvars(1, dut);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) enable = 1'b1;
    repeat (3) @(negedge clk);
    bias_ok = 1'b1;

    repeat (FRAMES) @(posedge dut.p1);
    @(negedge clk) fast_mode = 1'b0;
    repeat (FRAMES + 1) @(posedge dut.p1);
    @(negedge clk);
    $finish;
  end

  // watchdog
  initial begin
    repeat (MAX_CLOCKS) @(posedge clk);
    $fatal(1, "fewer than %0d frames in each mode after %0d clocks", FRAMES, MAX_CLOCKS);
  end

endmodule
