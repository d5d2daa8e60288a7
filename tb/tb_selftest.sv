// Sequencer testbench around the front-end model
`timescale 1ns/1ps
`include "cw_frontend_timing.svh"

module tb_selftest;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [7:0] events = 8'd0;
  logic [7:0] gap = 8'd4;
  logic       test, busy, done, pass, pulse;
  logic [7:0] count;

  int failures = 0;
  int counted = -1;

  always #5 clk = !clk;

  cw_selftest dut (
      .clk(clk), .rst_n(rst_n), .start(start), .pulse(pulse),
      .events(events), .gap(gap),
      .test(test), .busy(busy), .done(done), .pass(pass), .count(count)
  );

  // Take the dead time, the PULSE width and the shortest PULSE delay from the
  // model at tt. The injection path ahead of the avalanche is not in the model,
  // so the delay is spread over most of a clk period beyond it, which also
  // lands PULSE at every phase of the sequencer clock.
  cw_frontend_model #(
      .DELAY_MIN_NS(`CW_MODEL_DETECT_NS),
      .DELAY_MAX_NS(`CW_MODEL_DETECT_NS + 8.0),
      .WIDTH_NS(`CW_MODEL_WIDTH_NS),
      .DEAD_NS(`CW_MODEL_DEAD_NS),
      .SEED(7)
  ) frontend (.test(test), .pulse(pulse));

  // Count TEST pulses independently of the sequencer
  int injections = 0;

  always @(posedge test) injections++;

  // Run one self-test and check it
  task automatic run_case(input string name, input int number, input int spacing,
                          input int extra, input int expected);
    int         clocks;
    bit         finished;
    logic [7:0] at_done;

    $display("case %s: %0d events, gap %0d, %0d extra pulses", name, number, spacing, extra);
    events = 8'(number);
    gap = 8'(spacing);
    frontend.extra = extra;
    injections = 0;

    @(negedge clk) start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;

    // Wait for done, bounded by clocks
    finished = 1'b0;
    for (clocks = 0; clocks < number * (spacing < 2 ? 2 : spacing) + 64; clocks++) begin
      @(negedge clk);
      if (done) begin
        finished = 1'b1;
        break;
      end
    end

    if (!finished) begin
      $display("  FAIL: done not reached after %0d clocks", clocks);
      failures++;
      return;
    end

    $display("  count %0d, expected %0d, injections %0d, pass %0b, after %0d clocks",
             count, expected, injections, pass, clocks);
    if (count !== 8'(expected)) begin
      $display("  FAIL: count");
      failures++;
    end
    if (injections != number) begin
      $display("  FAIL: injections");
      failures++;
    end
    if (pass !== (expected == number)) begin
      $display("  FAIL: pass");
      failures++;
    end
    if (busy !== 1'b0) begin
      $display("  FAIL: busy after done");
      failures++;
    end

    // Catch pulses that arrive after done
    at_done = count;
    repeat (10) @(negedge clk);
    if (count !== at_done) begin
      $display("  FAIL: count moved to %0d after done", count);
      failures++;
    end
  endtask

  initial begin
    $display("sequencer bench starting");
    #2 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // Main case
    run_case("single", 64, 4, 0, 64);
    counted = count;
    $display("counted = %0d", counted);

    // Re-quench and afterpulse cases
    run_case("double", 32, 4, 1, 64);
    run_case("double", 64, 4, 1, 128);
    run_case("triple", 32, 4, 2, 96);
    run_case("triple", 64, 4, 2, 192);

    // Spacing and restart cases
    run_case("top", 8, 4, 0, 8);
    run_case("wide", 16, 7, 0, 16);
    run_case("narrow", 16, 1, 0, 16);
    run_case("empty", 0, 4, 0, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
