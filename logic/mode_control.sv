// =============================================================================
// mode_control.sv    speed, array frame and ready of the driver
// =============================================================================
`timescale 1ns / 1ps

module mode_control #(
    parameter int CHANGE_CYCLES  = 30,
    parameter int STARTUP_CYCLES = 1200
) (
    input  logic clk,
    input  logic rst_n,
    input  logic speed_req,
    output logic speed,
    output logic track,
    output logic ready
);

    localparam int TRACK_FAST = 8;
    localparam int TRACK_SLOW = 32;
    localparam int HOLD       = 12;
    localparam int WAIT_MAX   = (STARTUP_CYCLES > CHANGE_CYCLES) ? STARTUP_CYCLES : CHANGE_CYCLES;
    localparam int WAIT_BITS  = $clog2(WAIT_MAX + 1);
    localparam int PHASE_BITS = $clog2(TRACK_SLOW);

    // -------------------------------------------------------------------------
    // Parameter checks
    // -------------------------------------------------------------------------

    // A change count shorter than the hold phase would let ready rise at the
    // first track start of the new frame.
    if (CHANGE_CYCLES < HOLD) begin : change_count_check
        $error("CHANGE_CYCLES must be at least the 12-cycle hold phase");
    end

    if (STARTUP_CYCLES < 1) begin : startup_count_check
        $error("STARTUP_CYCLES must be at least 1");
    end

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    // Reset is asserted at once and released on the clock, so every register
    // below leaves reset in the same cycle.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [1:0] request_sync;
    logic       request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) request_sync <= '0;
        else          request_sync <= {request_sync[0], speed_req};

    assign request = request_sync[1];

    // -------------------------------------------------------------------------
    // Array frame
    // -------------------------------------------------------------------------

    logic [PHASE_BITS-1:0] phase_left;
    logic                  hold_start;
    logic                  track_start;

    assign hold_start  =  track && phase_left == '0;
    assign track_start = !track && phase_left == '0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            track      <= 1'b1;
            phase_left <= PHASE_BITS'(TRACK_SLOW - 1);
        end else if (phase_left == '0) begin
            track      <= !track;
            phase_left <= track ? PHASE_BITS'(HOLD - 1)
                        : speed ? PHASE_BITS'(TRACK_FAST - 1)
                        :         PHASE_BITS'(TRACK_SLOW - 1);
        end else begin
            phase_left <= phase_left - 1'b1;
        end

    // -------------------------------------------------------------------------
    // Speed and ready
    // -------------------------------------------------------------------------

    logic [WAIT_BITS-1:0] wait_left;
    logic                 started;
    logic                 change;
    logic                 change_due;

    assign change = hold_start && started && request != speed;

    // A change is decided at the hold start and applied one cycle later.
    // SPEED moved on the hold-start edge itself would race the array's
    // bottom-plate switch and shift the sample just taken by up to 4.5 mV.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            speed      <= 1'b0;
            ready      <= 1'b0;
            started    <= 1'b0;
            change_due <= 1'b0;
            wait_left  <= WAIT_BITS'(STARTUP_CYCLES - 1);
        end else begin
            if (wait_left != '0) wait_left <= wait_left - 1'b1;
            else                 started   <= 1'b1;

            change_due <= change;

            if (change_due) begin
                speed     <= !speed;
                ready     <= 1'b0;
                wait_left <= WAIT_BITS'(CHANGE_CYCLES - 1);
            end else if (track_start && wait_left == '0) begin
                ready     <= 1'b1;
            end
        end

endmodule
