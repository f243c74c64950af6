`timescale 1ns/1ps

module model_step_tb;

    localparam real ELECTRON = 1.602176634e-19;

    real i_in = 0.0;
    logic inj_en = 1'b0;
    real inj_hi = 0.45;
    real inj_lo = 0.45;
    real vth = 2.0;
    real out;
    logic hit;

    sweptcharge_model model (
        .i_in(i_in), .inj_en(inj_en), .inj_hi(inj_hi), .inj_lo(inj_lo),
        .vth(vth), .out(out), .hit(hit)
    );

    real charge;
    real start;
    real stop;
    real interval;
    real inject_rise;
    real inject_fall;
    string record;
    integer handle;

    function automatic real argument(input string name, input real fallback);
        string text;
        string rest;
        real value;
        integer count;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        count = $sscanf(text, "%g%s", value, rest);
        if (count != 1 || !(value - value == 0.0))
            $fatal(1, "model_step_tb: +%s=%s is not a number", name, text);
        return value;
    endfunction

    // detector pulse, 0.5 ns edges and 1 ns flat, as the transistor benches

    // unit trapezoid at time t after its start
    function automatic real shape(input real t);
        if (t <= 0.0 || t >= 2.0e-9) return 0.0;
        if (t < 0.5e-9) return t / 0.5e-9;
        if (t > 1.5e-9) return (2.0e-9 - t) / 0.5e-9;
        return 1.0;
    endfunction

    // Each 10 ps slice carries the trapezoid's exact mean over the slice, so
    // the pulse holds exactly the charge asked for.
    task pulse(input real electrons);
        real height;
        real from;
        integer slice;
        height = electrons * ELECTRON / 1.5e-9;
        for (slice = 0; slice < 200; slice = slice + 1) begin
            from = slice * 10.0e-12;
            i_in = height * (shape(from) + shape(from + 10.0e-12)) / 2.0;
            #0.01;
        end
        i_in = 0.0;
    endtask

    initial begin
        charge = argument("charge", 0.0);
        start = argument("start", 300.0e-9);
        stop = argument("stop", 1.0e-6);
        interval = argument("sample", 0.1e-9);
        inject_rise = argument("inject_rise", -1.0);
        inject_fall = argument("inject_fall", -1.0);
        inj_hi = argument("inject_high", 0.45);
        inj_lo = argument("inject_low", 0.45);
        vth = argument("threshold", 2.0);
        if ($test$plusargs("inject_from_unknown")) inj_en = 1'bx;
        if (!$value$plusargs("table=%s", record))
            $fatal(1, "model_step_tb: no +table=PATH");
        if (!(interval > 0.0 && stop > interval))
            $fatal(1, "model_step_tb: sample step %g and stop %g do not make a record", interval, stop);
        handle = $fopen(record, "w");
        if (handle == 0) $fatal(1, "model_step_tb: cannot write %s", record);
        $fwrite(handle, "time out hit\n");
    end

    initial begin
        #(start * 1e9);
        if (charge != 0.0) pulse(charge);
    end

    initial begin
        if (inject_rise >= 0.0) begin
            #(inject_rise * 1e9);
            inj_en = 1'b1;
        end
    end

    initial begin
        if (inject_fall >= 0.0) begin
            #(inject_fall * 1e9);
            inj_en = 1'b0;
        end
    end

    // samples fall midway between model steps of the same length
    initial begin
        #(interval * 0.5e9);
        while ($realtime * 1e-9 < stop) begin
            $fwrite(handle, "%.12e %.12e %0d\n", $realtime * 1e-9, out, hit);
            #(interval * 1e9);
        end
        $fclose(handle);
        $finish;
    end

endmodule
