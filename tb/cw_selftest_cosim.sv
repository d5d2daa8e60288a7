// Sequencer top for d_cosim
`timescale 1ns/1ps

module cw_selftest_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pulse,
    input  logic [7:0] events,
    input  logic [7:0] gap,
    output logic       test,
    output logic       busy,
    output logic       done,
    output logic       pass,
    output logic [7:0] count
);

  // Give the asynchronous reset a falling edge
  // d_cosim sets every input to 0 before any process runs, so a reset that
  // is low from the start makes no edge and the PULSE-clocked counter stays
  // unknown. Hold the reset high for the first picosecond to avoid that.
  logic power_on = 1'b1;
  logic core_rst_n;

  initial #0.001 power_on = 1'b0;

  assign core_rst_n = rst_n || power_on;

  cw_selftest core (
      .clk(clk), .rst_n(core_rst_n), .start(start), .pulse(pulse),
      .events(events), .gap(gap),
      .test(test), .busy(busy), .done(done), .pass(pass), .count(count)
  );

endmodule
