// Sequencer reset test
`timescale 1ns/1ps

module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       pulse = 1'b0;
  logic [7:0] events = 8'd8;
  logic [7:0] gap = 8'd4;
  logic       test, busy, done, pass;
  logic [7:0] count;

  logic [11:0] outputs;
  logic [11:0] unknown = '0;
  bit          watching = 1'b0;
  int          samples = 0;

  always #5 clk = !clk;

  cw_selftest dut (
      .clk(clk), .rst_n(rst_n), .start(start), .pulse(pulse),
      .events(events), .gap(gap),
      .test(test), .busy(busy), .done(done), .pass(pass), .count(count)
  );

  assign outputs = {test, busy, done, pass, count};

  // Drive PULSE while in reset
  always #7 pulse = !pulse;

  // Sample every output each nanosecond
  always #1 begin
    if (watching) begin
      samples++;
      for (int i = 0; i < 12; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
    end
  end

  initial begin
    $display("reset test starting");

    // Assert reset with the inputs driven
    #2 rst_n = 1'b0;
    #0.5 watching = 1'b1;
    start = 1'b1;
    repeat (8) @(negedge clk);
    start = 1'b0;
    repeat (4) @(negedge clk);
    $display("in reset: outputs %b", outputs);

    // Release and watch the first clocks
    #3 rst_n = 1'b1;
    repeat (20) @(negedge clk);
    $display("after release: outputs %b", outputs);

    $display("samples %0d, unknown bits %b", samples, unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
