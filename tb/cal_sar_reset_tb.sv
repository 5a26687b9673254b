// Reset test of the calibration controller and its co-simulation wrapper.

`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int OUTPUTS = 14;

    logic        rst_n;                        // unknown until the power-on reset

    `include "cal_sar_harness.svh"

    // DECISION PATTERN
    int unsigned pattern = 32'h0bad_5eed;

    always @(negedge clk) begin
        pattern = pattern * 1103515245 + 12345;
        decision <= #100 pattern[17];
    end

    // UNKNOWN OUTPUTS
    logic [2 * OUTPUTS - 1:0] seen_unknown = '0;
    logic                     armed = 1'b0;
    int                       samples = 0;
    int                       done_rises = 0;

    task automatic sample();
        logic [2 * OUTPUTS - 1:0] values;
        values = {cosim_bits, code, done, cal_limit, cal_hold, cal_step, cal_strobe, cal_fast, cal_start,
                  cal_restore};
        for (int i = 0; i < 2 * OUTPUTS; i++) begin
            if ((values[i] === 1'bx || values[i] === 1'bz) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("unknown output bit %0d at %0.3f us", i, $realtime / 1000.0);
            end
        end
        samples++;
    endtask

    always @(clk) if (armed) #1 sample();
    always @(posedge done) if (armed) done_rises++;

    initial begin
        // Power-on reset before the first clock edge, checked without a clock
        #200;
        rst_n = 1'b0;
        armed = 1'b1;
        #1 sample();

        // Release between edges, calibrate, recal and calibrate again
        #(5 * PERIOD - 201);
        rst_n = 1'b1;
        repeat (160) @(negedge clk);
        restore_request = 1'b1;
        repeat (2) @(negedge clk);
        restore_request = 1'b0;
        recal = 1'b1;
        repeat (3) @(negedge clk);
        recal = 1'b0;
        repeat (160) @(negedge clk);

        // Asynchronous reset in the middle of a trial, with recal high through the release
        repeat (90) @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1 sample();
        recal = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (200) @(negedge clk);

        // A run that did not reach the third done has not driven every output, so it gives no figure.
        if (done_rises < 3) $fatal(1, "only %0d searches ended", done_rises);
        $display("%0d samples, %0d searches", samples, done_rises);
        $display("reset_unknowns = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
