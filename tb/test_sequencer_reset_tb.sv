`timescale 1ns/1ps

module test_sequencer_reset_tb;

    localparam real CLOCK_NS = 25.0;

    // start, pulses and half_period are left unknown through reset
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start;
    logic [7:0] pulses;
    logic [7:0] half_period;
    logic       hit = 1'bx;
    logic       inj_en;
    logic       busy;
    logic       done;
    logic [7:0] count;

    int unknown = 0;
    int points = 0;
    int waited;
    logic hit_unknown = 1'b1;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // hit steps through 0, 1 and x, off the clock grid
    always #17 begin
        if (hit === 1'b0)
            hit = 1'b1;
        else if (hit === 1'b1)
            hit = hit_unknown ? 1'bx : 1'b0;
        else
            hit = 1'b0;
    end

    test_sequencer sequencer (
        .clk, .rst_n, .start, .pulses, .half_period, .hit,
        .inj_en, .busy, .done, .count
    );

    task automatic check_outputs(input string where);
        logic [10:0] bits;
        int found;
        bits = {inj_en, busy, done, count};
        found = 0;
        for (int i = 0; i < 11; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                found = found + 1;
        if (found > 0)
            $display("  %0d unknown output bits %s, at %0t", found, where, $time);
        unknown = unknown + found;
        points = points + 1;
    endtask

    initial begin
        repeat (4) @(negedge clk);
        check_outputs("in reset");

        // release with the burst settings still unknown
        start = 1'b0;
        hit_unknown = 1'b0;
        rst_n = 1'b1;
        check_outputs("at release");
        repeat (20) begin
            @(negedge clk);
            check_outputs("after release");
        end

        // one short burst with a toggling hit
        pulses = 8'd2;
        half_period = 8'd3;
        start = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check_outputs("during the start");
        end
        start = 1'b0;
        waited = 0;
        while (!(done === 1'b1 && busy === 1'b0) && waited < 200) begin
            @(negedge clk);
            check_outputs("during the burst");
            waited = waited + 1;
        end
        repeat (5) begin
            @(negedge clk);
            check_outputs("after the burst");
        end

        // a burst that never ends leaves the outputs untested
        if (unknown == 0 && waited == 200)
            $fatal(1, "reset test: the burst after reset did not finish");

        $display("reset test: %0d check points of 11 output bits", points);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
