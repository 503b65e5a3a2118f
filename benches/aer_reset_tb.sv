// Controller reset test

`timescale 1ns / 1ps

module aer_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int  UNKNOWN_CLOCKS = 3;
  localparam int  RESET_CLOCKS = 4;
  localparam int  RUN_CLOCKS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic spike = 1'bx;
  logic ack = 1'bx;
  logic req;
  logic reset;

  int checked_bits = 0;
  int unknown_outputs = 0;

  aer_handshake dut (
    .clk   (clk),
    .rst_n (rst_n),
    .spike (spike),
    .ack   (ack),
    .req   (req),
    .reset (reset)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count an output bit that is X or Z
  task automatic check_bit(input string name, input logic value, input string when);
    checked_bits++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("aer_reset_tb: %s is %b %s at %0t", name, value, when, $time);
    end
  endtask

  task automatic check_outputs(input string when);
    check_bit("req", req, when);
    check_bit("reset", reset, when);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Run a few clocks with everything unknown
    $display("aer_reset_tb: %0d clocks with rst_n, spike and ack unknown", UNKNOWN_CLOCKS);
    repeat (UNKNOWN_CLOCKS) @(posedge clk);
    $display("aer_reset_tb: req = %b, reset = %b before reset", req, reset);

    // Assert reset between clock edges
    @(negedge clk);
    rst_n = 1'b0;
    $display("aer_reset_tb: rst_n asserted at %0t, spike and ack still unknown", $time);
    repeat (RESET_CLOCKS) @(posedge clk);
    #1;
    check_outputs("under reset");

    // Drive the inputs, then release reset between clock edges
    @(negedge clk);
    spike = 1'b0;
    ack = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    $display("aer_reset_tb: rst_n released at %0t with spike and ack low", $time);

    // Check after every rising edge
    repeat (RUN_CLOCKS) begin
      @(posedge clk);
      #1;
      check_outputs("after release");
    end

    $display("aer_reset_tb: req = %b, reset = %b after %0d clocks", req, reset, RUN_CLOCKS);
    $display("checked_bits = %0d", checked_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
