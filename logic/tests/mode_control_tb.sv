// =============================================================================
// mode_control_tb.sv    self-checking testbench of the mode controller
// =============================================================================
`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Scoreboard
// -----------------------------------------------------------------------------

// Judges the outputs against the frame, SPEED and ready rules from the pins
// alone. Times are taken from the simulator clock, never from the RTL state.
module mode_control_scoreboard #(
    parameter int  CHANGE_CYCLES  = 30,
    parameter int  STARTUP_CYCLES = 1200,
    parameter real PERIOD         = 10.0
) (
    input logic clk,
    input logic rst_n,
    input logic speed_req,
    input logic speed,
    input logic track,
    input logic ready
);

    localparam int  TRACK_FAST    = 8;
    localparam int  TRACK_SLOW    = 32;
    localparam int  HOLD          = 12;
    localparam real TOLERANCE     = 0.001;

    // The controller leaves reset on the second rising edge after rst_n
    // rises, and acts on the request as sampled two rising edges before. A
    // request that moves within WINDOW of an edge may be sampled either way,
    // so no check rests on that sample.
    localparam int  RESET_EDGES   = 2;
    localparam int  REQUEST_EDGES = 2;
    localparam real WINDOW        = 0.15;
    localparam int  EXPIRY_EDGE   = RESET_EDGES + STARTUP_CYCLES;

    int checks    = 0;
    int failures  = 0;
    int changes   = 0;
    int valid     = 0;
    int samples   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("miss: %s at %0.1f ns (%m)", what, $realtime);
        end
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b < TOLERANCE) && (b - a < TOLERANCE);
    endfunction

    // Pin history
    real release_time;
    real change_time;
    real ready_time;
    real rise_time;
    real fall_time;
    real last_negedge;
    real last_posedge;
    real last_move;
    int  edges;
    bit  released;
    bit  changed;
    bit  rise_seen;
    bit  fall_seen;
    bit  length_seen;
    bit  ready_at_rise;
    real last_length;
    bit  previous_speed;
    bit  previous_track;
    bit  previous_ready;
    bit  fell_before;
    bit  expected_known;
    bit  expected_speed;
    bit  [REQUEST_EDGES:0] request_value;
    bit  [REQUEST_EDGES:0] request_clean;

    initial begin
        released     = 0;
        edges        = 0;
        last_negedge = 0.0;
        last_posedge = 0.0;
        last_move    = -1.0e9;
    end

    always @(negedge clk) last_negedge = $realtime;
    always @(posedge clk) last_posedge = $realtime;
    always @(speed_req)   last_move    = $realtime;

    // Request as sampled at each rising edge, newest in bit 0
    always @(posedge clk) begin : request_sample
        real t;
        bit  value;
        t     = $realtime;
        value = speed_req;
        #(WINDOW);
        request_value = {request_value[REQUEST_EDGES-1:0], value};
        request_clean = {request_clean[REQUEST_EDGES-1:0], last_move < t - WINDOW};
    end

    // Reset
    always @(negedge rst_n) begin
        released = 0;
        #0.5;
        check(speed === 1'b0 && track === 1'b1 && ready === 1'b0, "outputs not at their reset values");
    end

    always @(posedge rst_n) begin : release_check
        real phase;
        phase = $realtime - last_posedge;
        check(phase > WINDOW && phase < PERIOD - WINDOW, "rst_n released within the setup window of a clock edge");
        release_time   = $realtime;
        released       = 1;
        edges          = 0;
        changed        = 0;
        rise_seen      = 0;
        fall_seen      = 0;
        length_seen    = 0;
        previous_speed = speed;
        previous_track = track;
        previous_ready = ready;
        fell_before    = 0;
        expected_known = 0;
    end

    // Outputs move only on a rising clock edge or at reset
    always @(speed or track or ready)
        if (rst_n === 1'b1 && released)
            check(clk === 1'b1 && near($realtime - last_negedge, PERIOD / 2), "output changed between clock edges");

    // Each rising edge, numbered from the release of rst_n
    always @(posedge clk) begin : edge_check
        real t;
        bit  speed_moved, track_rose, track_fell, ready_rose, ready_fell;
        bit  eligible, in_reset;

        t        = $realtime;
        in_reset = rst_n === 1'b0;
        if (released) edges++;

        #1;
        if (rst_n !== 1'b1 || !released) begin
            if (in_reset && rst_n === 1'b0)
                check(speed === 1'b0 && track === 1'b1 && ready === 1'b0, "outputs left their reset values in reset");
            disable edge_check;
        end

        // Reduction XOR gives x for any x or z bit; $isunknown on a
        // concatenation is not reliable in Icarus.
        check((^{speed, track, ready}) !== 1'bx, "output unknown");
        if ((^{speed, track, ready}) === 1'bx) disable edge_check;

        speed_moved = speed != previous_speed;
        track_rose  =  track && !previous_track;
        track_fell  = !track &&  previous_track;
        ready_rose  =  ready && !previous_ready;
        ready_fell  = !ready &&  previous_ready;

        // SPEED
        // A change needs a hold start after the expiry edge and moves SPEED
        // one edge later.
        if (edges <= EXPIRY_EDGE + 1)
            check(!speed, "SPEED high before a change could follow the start-up count");

        // SPEED moves one edge after a hold start, never on the hold start
        // itself, where the array's bottom-plate switch opens.
        if (speed_moved) begin
            changes++;
            check(fell_before, "SPEED changed other than one cycle after a hold start");
            check(!ready, "ready still high after a SPEED change");
            change_time = t;
            changed     = 1;
        end

        if (fell_before && expected_known)
            check(speed == expected_speed,
                  speed_moved ? "SPEED changed against the request two edges before the hold start"
                              : "SPEED did not follow the request two edges before the hold start");

        expected_known = track_fell && edges > EXPIRY_EDGE && request_clean[REQUEST_EDGES];
        expected_speed = request_value[REQUEST_EDGES];

        // ready
        if (ready_fell)
            check(speed_moved, "ready fell without a SPEED change");

        if (ready_rose) begin
            ready_time = t;
            check(track_rose, "ready rose outside a track start");
        end

        // Samples
        if (track_rose) begin
            samples++;
            eligible = edges >= EXPIRY_EDGE
                    && (!changed || t - change_time >= CHANGE_CYCLES * PERIOD - TOLERANCE);
            if (ready) valid++;
            check(ready == eligible, ready ? "ready high at a track start within a count"
                                           : "ready low at a track start after its counts expired");
        end

        // Frame
        if (track_rose) begin
            if (fall_seen)
                check(near(t - fall_time, HOLD * PERIOD), "hold phase length");
            rise_seen     = 1;
            rise_time     = t;
            ready_at_rise = ready;
        end

        if (track_fell) begin
            if (!fall_seen)
                check(edges == RESET_EDGES + TRACK_SLOW, "first hold start not a slow track phase after the release");
            if (rise_seen) begin
                check(near(t - rise_time, (previous_speed ? TRACK_FAST : TRACK_SLOW) * PERIOD),
                      "track phase length against SPEED");
                if (length_seen && !near(t - rise_time, last_length))
                    check(!ready_at_rise, "frame changed while ready was high");
                last_length = t - rise_time;
                length_seen = 1;
            end
            fall_seen = 1;
            fall_time = t;
        end

        previous_speed = speed;
        previous_track = track;
        previous_ready = ready;
        fell_before    = track_fell;
    end

endmodule

// -----------------------------------------------------------------------------
// Count boundaries
// -----------------------------------------------------------------------------

// One controller with counts overridden at instantiation, under rounds of a
// reset followed by random requests. The request is held through each reset,
// high in even rounds and low in odd ones, until the first frames after the
// start-up count have passed.
module count_case #(
    parameter int  CHANGE_CYCLES  = 32,
    parameter int  STARTUP_CYCLES = 44,
    parameter int  SEED           = 1,
    parameter real PERIOD         = 10.0
) (
    output logic done
);

    localparam int SLOW_FRAME = 44;
    localparam int ROUNDS     = 16;
    localparam int REQUESTS   = 250;

    logic clk = 0;
    logic rst_n, speed_req;
    logic speed, track, ready;
    int   seed = SEED;

    // Own clock, stopped once the rounds are over
    initial while (done !== 1'b1) #(PERIOD / 2) clk = !clk;

    mode_control #(
        .CHANGE_CYCLES(CHANGE_CYCLES), .STARTUP_CYCLES(STARTUP_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .speed_req(speed_req),
        .speed(speed), .track(track), .ready(ready)
    );

    mode_control_scoreboard #(
        .CHANGE_CYCLES(CHANGE_CYCLES), .STARTUP_CYCLES(STARTUP_CYCLES), .PERIOD(PERIOD)
    ) board (
        .clk(clk), .rst_n(rst_n), .speed_req(speed_req),
        .speed(speed), .track(track), .ready(ready)
    );

    initial begin
        int round, gap, n;
        done      = 0;
        rst_n     = 0;
        speed_req = 1;
        repeat (3) @(posedge clk);

        for (round = 0; round < ROUNDS; round++) begin
            #(0.3 + ({$random(seed)} % 95) * 0.1) rst_n = 1;
            repeat (STARTUP_CYCLES + 2 * SLOW_FRAME) @(posedge clk);

            for (n = 0; n < REQUESTS; n++) begin
                gap = 1 + {$random(seed)} % 120;
                repeat (gap) @(posedge clk);
                #(0.3 + ({$random(seed)} % 95) * 0.1) speed_req = $random(seed);
            end

            #1.7 rst_n = 0;
            speed_req = round % 2 != 0;
            repeat (2) @(posedge clk);
        end

        #(0.3 + ({$random(seed)} % 95) * 0.1) rst_n = 1;
        speed_req = 0;
        repeat (STARTUP_CYCLES + 200) @(posedge clk);
        done = 1;
    end

endmodule

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------

module mode_control_tb;

    localparam real PERIOD         = 10.0;
    localparam int  CHANGE_CYCLES  = 30;
    localparam int  STARTUP_CYCLES = 1200;
    localparam int  TRACK_FAST     = 8;
    localparam int  TRACK_SLOW     = 32;
    localparam int  FAST_FRAME     = 20;
    localparam int  SLOW_FRAME     = 44;

    logic clk = 0;
    logic rst_n, speed_req;
    logic speed, track, ready;
    logic [5:0] done;

    int   seed = 7;
    int   stalls = 0;
    real  offsets [3] = '{0.5, 5.0, 9.5};

    always #(PERIOD / 2) clk = !clk;

    mode_control dut (
        .clk(clk), .rst_n(rst_n), .speed_req(speed_req),
        .speed(speed), .track(track), .ready(ready)
    );

    mode_control_scoreboard #(
        .CHANGE_CYCLES(CHANGE_CYCLES), .STARTUP_CYCLES(STARTUP_CYCLES), .PERIOD(PERIOD)
    ) board (
        .clk(clk), .rst_n(rst_n), .speed_req(speed_req),
        .speed(speed), .track(track), .ready(ready)
    );

    // SPEED moves one cycle after the hold start, so change counts of 31 and
    // 55 cycles end exactly on the second track start after a change to fast
    // and to slow, and 32 and 56 one cycle after it. A count of 12, the
    // smallest allowed, ends one cycle after the first track start.
    // The first hold start comes 34 edges after the release of rst_n and the
    // first track start 46, so start-up counts of 31, 32 and 33 expire one
    // edge before, on and one edge after that hold start, and 43, 44 and 45
    // do the same around that track start.
    count_case #(.CHANGE_CYCLES(12), .STARTUP_CYCLES(31), .SEED(11)) counts_12_31 (.done(done[0]));
    count_case #(.CHANGE_CYCLES(31), .STARTUP_CYCLES(32), .SEED(12)) counts_31_32 (.done(done[1]));
    count_case #(.CHANGE_CYCLES(32), .STARTUP_CYCLES(33), .SEED(13)) counts_32_33 (.done(done[2]));
    count_case #(.CHANGE_CYCLES(55), .STARTUP_CYCLES(43), .SEED(14)) counts_55_43 (.done(done[3]));
    count_case #(.CHANGE_CYCLES(56), .STARTUP_CYCLES(44), .SEED(15)) counts_56_44 (.done(done[4]));
    count_case #(.CHANGE_CYCLES(30), .STARTUP_CYCLES(45), .SEED(16)) counts_30_45 (.done(done[5]));

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    // Waits for ready with SPEED at the request, then for the next track
    // start, and leaves the caller just after that rising edge.
    task automatic settle(input int limit);
        int cycles;
        cycles = 0;
        while (!(ready && speed == speed_req && track) && cycles < limit) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        while (track && cycles < limit) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        while (!track && cycles < limit) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        if (cycles >= limit) begin
            stalls++;
            $display("miss: no ready track start within %0d cycles at %0.1f ns", limit, $realtime);
        end
    endtask

    // Moves to cycle k of the frame (0 is the track start) and offset within it
    task automatic align(input int cycle, input real offset);
        repeat (cycle) @(posedge clk);
        #(offset - 0.1);
    endtask

    task automatic power_up(input bit request, input real offset);
        rst_n = 0;
        speed_req = request;
        repeat (5) @(posedge clk);
        #(offset);
        rst_n = 1;
    endtask

    // -------------------------------------------------------------------------
    // Main sequence
    // -------------------------------------------------------------------------

    task automatic run_main;
        int frame, cycle, width, gap, n;
        real offset;

        // Fast request held through reset, then a slow one
        power_up(1, 3.0);
        settle(STARTUP_CYCLES + 300);
        $display("start-up, fast request: SPEED after %0.1f ns, ready after %0.1f ns",
                 board.change_time - board.release_time, board.ready_time - board.release_time);
        power_up(0, 7.0);
        settle(STARTUP_CYCLES + 300);
        $display("start-up, slow request: ready after %0.1f ns", board.ready_time - board.release_time);

        // Fast request arriving around the end of the start-up count
        for (n = -60; n <= 60; n += 7) begin
            power_up(0, 2.5);
            repeat (STARTUP_CYCLES + n) @(posedge clk);
            #4.0 speed_req = 1;
            settle(STARTUP_CYCLES + 300);
        end

        // Every alignment of a request to both frames, both ways
        foreach (offsets[o]) begin
            for (cycle = 0; cycle < SLOW_FRAME; cycle++) begin
                speed_req = 0;
                settle(400);
                align(cycle, offsets[o]);
                speed_req = 1;
                settle(400);
                align(cycle % FAST_FRAME, offsets[o]);
                speed_req = 0;
                settle(400);
            end
        end

        // A second request at every cycle of a change, both ways. The first
        // request comes early in a track phase and is decided at its end.
        for (gap = 0; gap <= CHANGE_CYCLES + SLOW_FRAME + 4; gap++) begin
            for (n = 0; n < 2; n++) begin
                speed_req = n;
                settle(400);
                align(0, 3.3);
                speed_req = !n;
                repeat ((n ? TRACK_FAST : TRACK_SLOW) + gap) @(posedge clk);
                #2.2 speed_req = n;
                settle(600);
            end
        end

        // Requests shorter than a frame, every alignment
        for (width = 0; width < SLOW_FRAME; width += (width < 4) ? 1 : 5) begin
            for (n = 0; n < 2; n++) begin
                frame = n ? FAST_FRAME : SLOW_FRAME;
                for (cycle = 0; cycle < frame; cycle++) begin
                    speed_req = n;
                    settle(400);
                    align(cycle, offsets[cycle % 3]);
                    speed_req = !n;
                    if (width == 0) #0.3;
                    else            repeat (width) @(posedge clk) #1.3;
                    speed_req = n;
                    settle(600);
                end
            end
        end

        // Random requests and resets, fixed seed
        power_up(1, 4.4);
        settle(STARTUP_CYCLES + 300);
        for (n = 0; n < 3000; n++) begin
            gap = 1 + {$random(seed)} % 90;
            repeat (gap) @(posedge clk);
            offset = 0.2 + ({$random(seed)} % 96) * 0.1;
            #(offset) speed_req = $random(seed);
            if (n % 500 == 250) begin
                #(offset) rst_n = 0;
                repeat (3) @(posedge clk);
                #(offset) rst_n = 1;
            end
        end
        settle(STARTUP_CYCLES + 300);
    endtask

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------

    initial begin
        int checks, failures, empty;
        speed_req = 0;
        rst_n     = 0;

        run_main;
        wait (&done);

        checks   = board.checks
                 + counts_12_31.board.checks + counts_31_32.board.checks + counts_32_33.board.checks
                 + counts_55_43.board.checks + counts_56_44.board.checks + counts_30_45.board.checks;
        failures = board.failures + stalls
                 + counts_12_31.board.failures + counts_31_32.board.failures + counts_32_33.board.failures
                 + counts_55_43.board.failures + counts_56_44.board.failures + counts_30_45.board.failures;
        empty    = (board.valid == 0)
                 + (counts_12_31.board.valid == 0) + (counts_31_32.board.valid == 0)
                 + (counts_32_33.board.valid == 0) + (counts_55_43.board.valid == 0)
                 + (counts_56_44.board.valid == 0) + (counts_30_45.board.valid == 0);

        $display("changes: %0d, samples: %0d, valid: %0d (default counts)", board.changes, board.samples, board.valid);
        if (empty != 0) begin
            $display("miss: %0d scoreboards saw no valid sample", empty);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
