// =============================================================================
// driver_cosim.sv    mode controller and CDS pattern for d_cosim
// =============================================================================
`timescale 1ns / 1ps

module driver_cosim (
    input  logic [2:0] stimulus,
    output logic [5:0] control
);

  logic       clk, rst_n, speed_req;
  logic       speed, track, ready;
  logic [2:0] step, code;

  assign {clk, rst_n, speed_req} = stimulus;
  assign control = {speed, track, ready, code};

  // ---------------------------------------------------------------------------
  // Mode controller
  // ---------------------------------------------------------------------------
  // The mixed-signal run starts from the driver's operating point rather than
  // a supply ramp, so the start-up count is cut to 16 cycles here. The full
  // count is checked by the controller's own testbench.
  mode_control #(
      .STARTUP_CYCLES(16)
  ) controller (
      .clk      (clk),
      .rst_n    (rst_n),
      .speed_req(speed_req),
      .speed    (speed),
      .track    (track),
      .ready    (ready)
  );

  // ---------------------------------------------------------------------------
  // CDS pattern
  // ---------------------------------------------------------------------------
  // A new code at each track start (the CDS edge), in the order 0 7 1 6 2 5
  // 3 4, so that neighbouring frames jump by most of the range.
  always_ff @(posedge track or negedge rst_n)
    if (!rst_n) step <= '0;
    else step <= step + 3'd1;

  assign code = step[0] ? 3'd7 - {1'b0, step[2:1]} : {1'b0, step[2:1]};

endmodule
