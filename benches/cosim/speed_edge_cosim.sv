// =============================================================================
// speed_edge_cosim.sv    mode controller with requests at fixed frames
// =============================================================================
`timescale 1ns / 1ps

module speed_edge_cosim (
    input  logic [1:0] stimulus,
    output logic [3:0] control
);

  logic       clk, rst_n;
  logic       speed_req, speed, track, ready;
  logic       negative, flip_due, track_before, speed_before;
  logic [1:0] changes;
  logic       second_valid;

  assign {clk, rst_n} = stimulus;
  assign control = {speed, track, ready, negative};

  // ---------------------------------------------------------------------------
  // Mode controller
  // ---------------------------------------------------------------------------
  // Cut start-up count, as in the mixed-signal run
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
  // Requests and input sign
  // ---------------------------------------------------------------------------
  // The request turns over early in the second valid frame of each segment,
  // so every change falls on a valid frame whose predecessor is valid too
  // and saw the same input. The input sign turns at the first track start
  // after the first and the third change, which puts each direction of
  // change at both signs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      speed_req    <= 1'b0;
      second_valid <= 1'b0;
      negative     <= 1'b0;
      flip_due     <= 1'b0;
      changes      <= '0;
      track_before <= 1'b1;
      speed_before <= 1'b0;
    end else begin
      track_before <= track;
      speed_before <= speed;

      if (track && !track_before && ready) begin
        second_valid <= !second_valid;
        if (second_valid) speed_req <= !speed_req;
      end

      if (speed != speed_before) begin
        changes      <= changes + 2'd1;
        second_valid <= 1'b0;
        if (!changes[0]) flip_due <= 1'b1;
      end

      if (track && !track_before && flip_due) begin
        negative <= !negative;
        flip_due <= 1'b0;
      end
    end

endmodule
