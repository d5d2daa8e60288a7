// Front-end model for the sequencer
`timescale 1ns/1ps

module cw_frontend_model #(
    parameter real DELAY_MIN_NS = 1.0,
    parameter real DELAY_MAX_NS = 9.0,
    parameter real WIDTH_NS     = 4.0,
    parameter real DEAD_NS      = 10.0,
    parameter real SPACING_MIN_NS = 6.0,
    parameter real SPACING_MAX_NS = 9.0,
    parameter int  EXTRA        = 0,
    parameter int  SEED         = 1
) (
    input  logic test,
    output logic pulse
);

  int  extra;
  int  seed;
  real armed_at;

  // Take the extra pulses from +extra=N when given
  initial begin
    pulse    = 1'b0;
    seed     = SEED;
    armed_at = 0.0;
    if (!$value$plusargs("extra=%d", extra))
      extra = EXTRA;
  end

  // Draw a time between two bounds
  // The delay spans most of a clk period, so that PULSE lands at every phase
  // of the sequencer clock.
  function automatic real draw(input real low, input real high);
    int unsigned step;
    step = $unsigned($random(seed)) % 1001;
    return low + (high - low) * step / 1000.0;
  endfunction

  // Quench once per injection, then repeat for the extra pulses
  // An injection inside the dead time is ignored, as the front end is not
  // armed then.
  always @(posedge test) begin
    if ($realtime >= armed_at) begin
      real spacing;

      #(draw(DELAY_MIN_NS, DELAY_MAX_NS));
      armed_at = $realtime + DEAD_NS;
      pulse = 1'b1;
      #(WIDTH_NS) pulse = 1'b0;

      for (int k = 0; k < extra; k++) begin
        spacing = draw(SPACING_MIN_NS, SPACING_MAX_NS);
        #(spacing - WIDTH_NS) pulse = 1'b1;
        armed_at = $realtime + DEAD_NS;
        #(WIDTH_NS) pulse = 1'b0;
      end
    end
  end

endmodule
