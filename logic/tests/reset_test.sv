// =============================================================================
// reset_test.sv    unknown outputs of the mode controller after reset
// =============================================================================
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 10.0;
    localparam int  CYCLES = 600;

    logic clk = 0;
    logic rst_n, speed_req;
    logic [2:0] outputs_full;
    logic [2:0] outputs_short;
    int   unknowns = 0;
    int   samples  = 0;
    int   seed     = 5;
    bit   sampling = 0;

    always #(PERIOD / 2) clk = !clk;

    // Counts as built, and counts short enough for SPEED to move in the run
    mode_control full (
        .clk(clk), .rst_n(rst_n), .speed_req(speed_req),
        .speed(outputs_full[2]), .track(outputs_full[1]), .ready(outputs_full[0])
    );

    mode_control #(.CHANGE_CYCLES(30), .STARTUP_CYCLES(50)) short_counts (
        .clk(clk), .rst_n(rst_n), .speed_req(speed_req),
        .speed(outputs_short[2]), .track(outputs_short[1]), .ready(outputs_short[0])
    );

    // Each output bit at X or Z counts once per sample
    task automatic sample;
        int i;
        for (i = 0; i < 3; i++) begin
            samples += 2;
            if (outputs_full[i] !== 1'b0 && outputs_full[i] !== 1'b1) unknowns++;
            if (outputs_short[i] !== 1'b0 && outputs_short[i] !== 1'b1) unknowns++;
        end
    endtask

    always @(posedge clk) if (sampling) #1 sample;
    always @(negedge clk) if (sampling) sample;
    always @(outputs_full or outputs_short) if (sampling) #0.1 sample;

    initial begin
        int n, gap;

        // Reset from the first instant, clock running, request random
        rst_n     = 0;
        speed_req = $random(seed);
        #0.5 sampling = 1;
        sample;
        repeat (4) @(posedge clk);
        #3.7 rst_n = 1;

        // Random request timing, with two resets in the run
        for (n = 0; n < CYCLES; n += gap) begin
            gap = 1 + {$random(seed)} % 25;
            repeat (gap) @(posedge clk);
            #(0.2 + ({$random(seed)} % 96) * 0.1) speed_req = $random(seed);
            if (n > 200 && n < 226 || n > 420 && n < 446) begin
                #2.3 rst_n = 0;
                #0.5 sample;
                repeat (3) @(posedge clk);
                #6.6 rst_n = 1;
            end
        end

        if (samples == 0) $fatal(1, "no output was sampled");
        $display("samples: %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
