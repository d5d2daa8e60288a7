// Self-test sequencer
`timescale 1ns/1ps

module cw_selftest (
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

  localparam int SETTLE_CLOCKS = 8;

  typedef enum logic [1:0] {
    IDLE,
    FIRING,
    SETTLING,
    FINISHED
  } state_t;

  // Count PULSE edges in PULSE's own domain
  // The front end can quench again 7.5 ns after a quench, so several PULSE
  // edges can fall into one clk period. The Gray code changes one bit per
  // pulse, so every clk sample reads either the old or the new value, and no
  // more than 15 pulses may arrive between two clk samples.
  logic [3:0] pulse_binary;
  logic [3:0] pulse_gray;
  logic [3:0] pulse_next;

  assign pulse_next = pulse_binary + 4'd1;

  always_ff @(posedge pulse or negedge rst_n) begin
    if (!rst_n) begin
      pulse_binary <= '0;
      pulse_gray   <= '0;
    end else begin
      pulse_binary <= pulse_next;
      pulse_gray   <= pulse_next ^ (pulse_next >> 1);
    end
  end

  // Synchronise the Gray count
  logic [3:0] gray_first;
  logic [3:0] gray_second;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_first  <= '0;
      gray_second <= '0;
    end else begin
      gray_first  <= pulse_gray;
      gray_second <= gray_first;
    end
  end

  // Convert to binary
  logic [3:0] sampled;

  assign sampled[3] = gray_second[3];
  assign sampled[2] = sampled[3] ^ gray_second[2];
  assign sampled[1] = sampled[2] ^ gray_second[1];
  assign sampled[0] = sampled[1] ^ gray_second[0];

  // Pulses since the previous sample
  logic [3:0] previous;
  logic [3:0] increment;
  logic [8:0] total;

  assign increment = sampled - previous;
  assign total     = {1'b0, count} + {5'd0, increment};

  // Synchronise start and find its rising edge
  logic [1:0] start_sync;
  logic       start_last;
  logic       start_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
    end
  end

  assign start_rise = start_sync[1] && !start_last;

  // Accumulate the count
  // Start clears only the count. The last sample stays as the base, so the
  // Gray counter needs no clear across the clock domains. The count
  // saturates at 255 to avoid wrapping back onto a passing value.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      count    <= '0;
    end else begin
      previous <= sampled;
      if (start_rise)
        count <= '0;
      else if (total[8])
        count <= 8'hff;
      else
        count <= total[7:0];
    end
  end

  // Sequence the injections
  // A gap below 2 is raised to 2, so that every injection has a TEST edge.
  state_t     state;
  logic [7:0] remaining;
  logic [7:0] timer;
  logic [7:0] spacing;

  assign spacing = (gap < 8'd2) ? 8'd2 : gap;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      remaining <= '0;
      timer     <= '0;
      test      <= 1'b0;
    end else begin
      test <= 1'b0;
      if (start_rise) begin
        remaining <= events;
        if (events == 8'd0) begin
          timer <= 8'(SETTLE_CLOCKS);
          state <= SETTLING;
        end else begin
          timer <= 8'd0;
          state <= FIRING;
        end
      end else begin
        case (state)
          FIRING:
            if (timer == 8'd0) begin
              test      <= 1'b1;
              remaining <= remaining - 8'd1;
              if (remaining == 8'd1) begin
                timer <= 8'(SETTLE_CLOCKS);
                state <= SETTLING;
              end else begin
                timer <= spacing - 8'd1;
              end
            end else begin
              timer <= timer - 8'd1;
            end

          // Wait for the last PULSE to clear the synchroniser
          SETTLING:
            if (timer == 8'd0)
              state <= FINISHED;
            else
              timer <= timer - 8'd1;

          default: ;
        endcase
      end
    end
  end

  // Report
  assign busy = (state == FIRING) || (state == SETTLING);
  assign done = (state == FINISHED);
  assign pass = done && (count == events);

endmodule
