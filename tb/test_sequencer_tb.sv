`timescale 1ns/1ps

module test_sequencer_tb;

    localparam real CLOCK_NS = 25.0;
    localparam real ELECTRON = 1.602176634e-19;
    localparam real REFERENCE_E = 1630.0;
    localparam real THRESHOLD_E = 400.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] pulses = 8'd0;
    logic [7:0] half_period = 8'd1;
    logic       inj_en;
    logic       busy;
    logic       done;
    logic [7:0] count;

    real  i_in = 0.0;
    real  inj_hi = 0.9;
    real  inj_lo = 0.9;
    real  vth = 10.0;
    real  out;
    logic channel_hit;

    logic use_channel = 1'b0;
    logic bench_hit = 1'b0;
    logic hit;

    int failures = 0;
    int case_failures;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    assign hit = use_channel ? channel_hit : bench_hit;

    test_sequencer sequencer (
        .clk, .rst_n, .start, .pulses, .half_period, .hit,
        .inj_en, .busy, .done, .count
    );

    // a 1 ns step against the model's 0.1 ns keeps the run short, and still
    // resolves the 6.6 ns rise poles and the threshold crossings well inside
    // one clock cycle
    sweptcharge_model #(.TIME_STEP(1e-9)) channel (
        .i_in, .inj_en, .inj_hi, .inj_lo, .vth, .out, .hit(channel_hit)
    );

    // burst monitor
    // every phase is timed in clock cycles against the burst's own half
    // period, and the count may never fall while a burst runs
    int   cycle = 0;
    int   expected_half = 1;
    int   rises = 0;
    int   high_cycles = 0;
    int   low_cycles = 0;
    int   bad_high = 0;
    int   bad_low = 0;
    int   busy_cycles = 0;
    int   count_drops = 0;
    int   done_while_busy = 0;
    int   done_cycle = -1;
    logic inj_last = 1'b0;
    logic busy_last = 1'b0;
    logic done_last = 1'b0;
    logic [7:0] count_last = 8'd0;

    always @(posedge clk) cycle <= cycle + 1;

    always @(negedge clk) begin
        if (inj_en && !inj_last) begin
            rises = rises + 1;
            if (rises > 1 && low_cycles != expected_half)
                bad_low = bad_low + 1;
            high_cycles = 0;
        end
        if (!inj_en && inj_last) begin
            if (high_cycles != expected_half)
                bad_high = bad_high + 1;
            low_cycles = 0;
        end
        // the last low phase runs on for the two clocks of the count's drain
        if (!busy && busy_last && low_cycles != expected_half + 2)
            bad_low = bad_low + 1;
        if (busy && busy_last && count < count_last)
            count_drops = count_drops + 1;
        if (busy && done)
            done_while_busy = done_while_busy + 1;
        if (done && !done_last)
            done_cycle = cycle;

        if (inj_en)
            high_cycles = high_cycles + 1;
        else
            low_cycles = low_cycles + 1;
        if (busy)
            busy_cycles = busy_cycles + 1;

        inj_last = inj_en;
        busy_last = busy;
        done_last = done;
        count_last = count;
    end

    // bench hit source
    // 30 ns after inj_en rises, edges pulses of 50 ns high and 50 ns low, so
    // the synchroniser takes exactly two samples of each level
    int edges = 0;

    always @(posedge inj_en) begin
        if (!use_channel && edges > 0) begin
            #30;
            repeat (edges) begin
                bench_hit = 1'b1;
                #50;
                bench_hit = 1'b0;
                #50;
            end
        end
    end

    // raw channel hits, chattering edges included
    int channel_edges = 0;

    always @(posedge channel_hit)
        channel_edges = channel_edges + 1;

    // channel peak, for the threshold
    real peak = 0.0;
    logic track_peak = 1'b0;

    always @(out) begin
        if (track_peak && out > peak)
            peak = out;
    end

    // helpers
    // an unknown condition fails, so an x on an output is never a pass
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            case_failures = case_failures + 1;
            $display("  fail: %s", what);
        end
    endtask

    task automatic begin_case(input string name);
        case_failures = 0;
        $display("case %s", name);
    endtask

    task automatic end_case(input string name);
        failures = failures + case_failures;
        if (case_failures == 0)
            $display("  pass");
        else
            $display("  %0d failed checks in %s", case_failures, name);
    endtask

    task automatic clear_monitor(input int half);
        expected_half = half;
        rises = 0;
        bad_high = 0;
        bad_low = 0;
        busy_cycles = 0;
        count_drops = 0;
        done_while_busy = 0;
        done_cycle = -1;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // a start of four cycles, driven away from the active edge
    // hit_after_start puts one hit of three cycles that many cycles after
    // the start, ahead of the first injection
    logic hit_with_start = 1'b0;
    int   hit_after_start = -1;

    task automatic pulse_start(input logic [7:0] length, input logic [7:0] half);
        @(negedge clk);
        pulses = length;
        half_period = half;
        start = 1'b1;
        if (hit_with_start)
            bench_hit = 1'b1;
        if (hit_after_start >= 0)
            fork
                begin
                    cycles(hit_after_start);
                    bench_hit = 1'b1;
                    cycles(3);
                    bench_hit = 1'b0;
                end
            join_none
        cycles(4);
        start = 1'b0;
        if (hit_with_start)
            bench_hit = 1'b0;
    endtask

    task automatic wait_done(input int limit, output logic finished);
        int waited;
        waited = 0;
        while (!(done && !busy) && waited < limit) begin
            @(negedge clk);
            waited = waited + 1;
        end
        finished = done && !busy;
    endtask

    // one burst from start to done, with every burst rule checked
    task automatic burst(input logic [7:0] length, input logic [7:0] half,
                         input int expected, output int start_to_done);
        logic finished;
        int   started;
        int   effective;
        effective = (half == 0) ? 1 : half;
        clear_monitor(effective);
        started = cycle;
        pulse_start(length, half);
        // a burst that runs long is waited out, so the next case starts idle
        wait_done(8 * length * half + 100, finished);
        start_to_done = done_cycle - started;
        check(finished, "done after the burst");
        check(rises == length, $sformatf("%0d injections, expected %0d", rises, length));
        check(bad_high == 0, $sformatf("%0d high phases not %0d cycles", bad_high, effective));
        check(bad_low == 0, $sformatf("%0d low phases not %0d cycles", bad_low, effective));
        check(busy_cycles == 2 * length * effective + 2,
              $sformatf("busy for %0d cycles, expected %0d", busy_cycles, 2 * length * effective + 2));
        check(count_drops == 0, $sformatf("count fell %0d times during the burst", count_drops));
        check(done_while_busy == 0, "done and busy together");
        check(count == expected, $sformatf("count %0d, expected %0d", count, expected));
    endtask

    int   reference_time;
    int   burst_time;
    int   held;
    real  baseline;
    real  sum;
    int   samples;
    logic finished;

    initial begin
        $display("logic bench: test_sequencer with sweptcharge_model, %0.1f MHz", 1.0e3 / CLOCK_NS);

        // reset and power-up with a chattering hit
        repeat (8)
            #37 bench_hit = ~bench_hit;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (12)
            #37 bench_hit = ~bench_hit;

        // hits while idle, the last one rising with the start itself
        begin_case("hits_before_start");
        bench_hit = 1'b0;
        cycles(20);
        repeat (10) begin
            bench_hit = 1'b1;
            cycles(3);
            bench_hit = 1'b0;
            cycles(3);
        end
        check(count == 0 && !busy && !done && !inj_en, "idle after reset with hits");
        edges = 0;
        hit_with_start = 1'b1;
        burst(8'd4, 8'd12, 0, burst_time);
        hit_with_start = 1'b0;
        end_case("hits_before_start");

        // hits after the start but ahead of the first inj_en edge, which
        // pass the same synchroniser latency as the start
        begin_case("hits_before_injection");
        edges = 0;
        for (int delay = 1; delay <= 2; delay++) begin
            hit_after_start = delay;
            burst(8'd4, 8'd12, 0, burst_time);
        end
        hit_after_start = -1;
        end_case("hits_before_injection");

        begin_case("length_1");
        edges = 1;
        burst(8'd1, 8'd12, 1, burst_time);
        end_case("length_1");

        begin_case("length_255");
        edges = 1;
        burst(8'd255, 8'd8, 255, burst_time);
        end_case("length_255");

        // with one count a period and 255 periods at most, the count can only
        // reach the top of its range, so chattering hits drive it there and
        // it must never fall
        begin_case("saturating_count");
        edges = 3;
        burst(8'd255, 8'd8, 255, burst_time);
        end_case("saturating_count");

        begin_case("chattering_hit");
        edges = 4;
        burst(8'd8, 8'd12, 8, burst_time);
        end_case("chattering_hit");

        begin_case("count_held");
        edges = 1;
        burst(8'd6, 8'd12, 6, burst_time);
        repeat (10) begin
            bench_hit = 1'b1;
            cycles(3);
            bench_hit = 1'b0;
            cycles(5);
        end
        cycles(100);
        check(count == 6 && done && !busy && !inj_en, "count and done held after the burst");
        pulse_start(8'd3, 8'd12);
        check(busy && count == 0 && !done, "count and done cleared by the next start");
        wait_done(200, finished);
        check(finished && count == 3, $sformatf("count %0d after the next burst, expected 3", count));
        end_case("count_held");

        begin_case("done_and_busy");
        check(done && !busy, "done held and busy low before the start");
        clear_monitor(3);
        pulse_start(8'd5, 8'd3);
        check(busy && inj_en && !done, "busy and inj_en within four cycles of the start");
        wait_done(100, finished);
        check(finished, "done after the burst");
        check(busy_cycles == 32, $sformatf("busy for %0d cycles, expected 32", busy_cycles));
        check(done_while_busy == 0, "done and busy together");
        clear_monitor(3);
        pulse_start(8'd0, 8'd3);
        cycles(20);
        check(done && !busy && count == 0 && rises == 0 && busy_cycles == 2,
              "a burst of zero pulses gives two busy cycles and done, with no injection");
        end_case("done_and_busy");

        // a hit late in the last period of the shortest bursts still counts,
        // because the count stays open for the synchroniser after the burst
        begin_case("short_half_period");
        edges = 1;
        for (int half = 0; half <= 2; half++)
            burst(8'd1, half[7:0], 1, burst_time);
        burst(8'd255, 8'd3, 255, burst_time);
        end_case("short_half_period");

        // a start left high through a reset is no edge, and starts nothing
        begin_case("start_through_reset");
        @(negedge clk);
        rst_n = 1'b0;
        cycles(2);
        start = 1'b1;
        cycles(4);
        check(!busy && !done && !inj_en && count == 0, "outputs cleared in reset");
        clear_monitor(4);
        rst_n = 1'b1;
        cycles(40);
        check(!busy && !inj_en && rises == 0, "no burst from a start held through reset");
        start = 1'b0;
        cycles(4);
        edges = 1;
        burst(8'd2, 8'd4, 2, burst_time);
        end_case("start_through_reset");

        // a start during the burst, and one held high over its end
        begin_case("start_while_busy");
        edges = 1;
        burst(8'd10, 8'd12, 10, reference_time);
        clear_monitor(12);
        held = cycle;
        pulse_start(8'd10, 8'd12);
        cycles(20);
        pulse_start(8'd200, 8'd1);
        cycles(100);
        pulse_start(8'd3, 8'd40);
        pulses = 8'd10;
        half_period = 8'd12;
        cycles(100);
        check(busy, "busy when the held start rises");
        start = 1'b1;
        wait (done);
        cycles(10);
        start = 1'b0;
        burst_time = done_cycle - held;
        cycles(200);
        check(rises == 10, $sformatf("%0d injections, expected 10", rises));
        check(bad_high == 0 && bad_low == 0, "phases of 12 cycles");
        check(count == 10, $sformatf("count %0d, expected 10", count));
        check(burst_time == reference_time,
              $sformatf("done after %0d cycles, %0d without the extra starts", burst_time, reference_time));
        check(done && !busy && !inj_en, "no burst after the held start");
        end_case("start_while_busy");

        // channel bursts
        // the threshold is set 400 e- above the measured baseline with the
        // gain of one injection, as the transistor benches do
        begin_case("channel_bursts");
        use_channel = 1'b1;
        edges = 0;
        inj_hi = 0.9;
        inj_lo = 0.9 - REFERENCE_E * ELECTRON / channel.cinj;
        vth = 10.0;
        cycles(80);
        sum = 0.0;
        samples = 0;
        repeat (80) begin
            @(negedge clk);
            sum = sum + out;
            samples = samples + 1;
        end
        baseline = sum / samples;
        peak = baseline;
        track_peak = 1'b1;
        burst(8'd1, 8'd40, 0, burst_time);
        track_peak = 1'b0;
        vth = baseline + THRESHOLD_E / REFERENCE_E * (peak - baseline);
        $display("  baseline %0.4f V, peak %0.4f V at 1.63 ke-, threshold %0.4f V", baseline, peak, vth);
        check(peak - baseline > 0.01, "channel responds to the injection");
        channel_edges = 0;
        burst(8'd64, 8'd40, 64, burst_time);
        $display("  charge burst reads %0d from %0d HIT edges", count, channel_edges);
        inj_lo = inj_hi;
        channel_edges = 0;
        burst(8'd64, 8'd40, 0, burst_time);
        $display("  zero burst reads %0d from %0d HIT edges", count, channel_edges);
        end_case("channel_bursts");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "logic bench: time-out");
    end

endmodule
