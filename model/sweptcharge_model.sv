`timescale 1ns/1ps

module sweptcharge_model #(
    // typical corner, as the model bench fits it
    parameter real    CF_EFF = 2.751e-15,   // F
    parameter real    RISE_TAU = 7.722e-9,  // s, each of the two rise poles
    parameter real    IEX = 0.8284e-9,      // A
    parameter real    VT = 25.865e-3,       // V
    parameter real    ENC = 72.4,           // e- rms
    parameter real    BASELINE = 0.6477,    // V
    parameter real    CINJ = 9.245e-15,     // F
    parameter real    HYSTERESIS = 3.4e-3,  // V, the discriminator's at tt
    parameter real    HOLD = 361e-9,        // s, the discriminator's hold-off at tt
    parameter integer SEED = 1,
    parameter real    TIME_STEP = 0.25e-9   // s
) (
    input  real  i_in,
    input  logic inj_en,
    input  real  inj_hi,
    input  real  inj_lo,
    input  real  vth,
    output real  out,
    output logic hit
);

    localparam real ELECTRON = 1.602176634e-19;

    real cf_eff;
    real rise_tau;
    real iex;
    real vt;
    real enc;
    real baseline;
    real cinj;
    real hysteresis;
    real hold;
    integer seed;
    real time_step;

    real charge = 0.0;
    real current = 0.0;
    realtime last_change = 0.0;
    logic inj_last = 1'bx;

    real feedback = 0.0;
    real first = 0.0;
    real second = 0.0;
    real noise = 0.0;

    real reset_keep;
    real pole_step;
    real small_gain;
    real noise_rms;
    real noise_keep;
    real noise_new;
    integer noise_steps;
    integer noise_count = 0;
    real spare = 0.0;
    logic spare_ready = 1'b0;

    // discriminator with the hysteresis and hold-off of the transistor one
    logic fire = 1'b0;
    realtime released = 0.0;

    initial hit = 1'b0;

    always @(out or vth) begin
        if (out > vth)
            fire = 1'b1;
        else if (out < vth - hysteresis)
            fire = 1'b0;
    end

    always @(fire) begin
        if (fire)
            hit = 1'b1;
        else
            released = $realtime;
    end

    // HIT falls at the first model step after the comparator has stayed low
    // for the hold time
    task hold_off();
        if (hit && !fire && ($realtime - released) * 1e-9 >= hold)
            hit = 1'b0;
    endtask

    // run-time parameters

    // A plusarg of a parameter's name in lower case (+cf_eff=2.9e-15) replaces
    // its value, so one compiled model serves every corner. A value that is
    // not exactly one finite number stops the run.
    function automatic real real_argument(input string name, input real fallback);
        string text;
        string rest;
        real value;
        integer count;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        count = $sscanf(text, "%g%s", value, rest);
        if (count != 1 || !(value - value == 0.0))
            $fatal(1, "sweptcharge_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic integer integer_argument(input string name, input integer fallback);
        string text;
        string rest;
        integer value;
        integer count;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        count = $sscanf(text, "%d%s", value, rest);
        if (count != 1)
            $fatal(1, "sweptcharge_model: +%s=%s is not an integer", name, text);
        return value;
    endfunction

    // gaussian source, Box-Muller on the seeded generator, both outputs used
    function real uniform();
        integer unsigned word;
        word = $random(seed);
        return (word + 0.5) / 4294967296.0;
    endfunction

    function real gaussian();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // detector charge

    // The input current is integrated exactly between its changes, so a
    // pulse narrower than the time step still delivers all of its charge.
    task settle();
        charge = charge + current * ($realtime - last_change) * 1e-9;
        last_change = $realtime;
    endtask

    always @(i_in) begin
        settle();
        current = i_in;
    end

    // test injection, electrons on the rising edge and the opposite charge on
    // the falling one; an edge from an unknown level injects nothing
    always @(inj_en) begin
        if (inj_last === 1'b0 && inj_en === 1'b1)
            charge = charge + cinj * (inj_hi - inj_lo);
        else if (inj_last === 1'b1 && inj_en === 1'b0)
            charge = charge - cinj * (inj_hi - inj_lo);
        inj_last = inj_en;
    end

    // reset

    // Exact solution of cf_eff dv/dt = -iex (1 - exp(-v/vt)) over one span,
    // in which exp(v/vt) - 1 decays by keep. Under 1e-3 vt the linear decay
    // is taken, which saves the simulator's slow math calls at rest.
    function real relax(input real level, input real keep);
        real ratio;
        ratio = level / vt;
        if (ratio < 1e-3 && ratio > -1e-3) return level * keep;
        return vt * (ratio + $ln(keep + (1.0 - keep) * $exp(-ratio)));
    endfunction

    // Peak of OUT over the charge step that caused it, for a small charge,
    // from the same recurrences as advance. Past 50 rise constants the peak
    // is reached even with no reset current.
    function real small_signal_peak();
        real level;
        real one;
        real two;
        real peak;
        integer steps;
        level = 1.0;
        one = 0.0;
        two = 0.0;
        peak = 0.0;
        steps = $rtoi(50.0 * rise_tau / time_step) + 1;
        repeat (steps) begin
            level = level * reset_keep * reset_keep;
            one = one + (level - one) * pole_step;
            two = two + (one - two) * pole_step;
            if (two > peak)
                peak = two;
        end
        return peak;
    endfunction

    // channel

    // cf_eff dv/dt = i_in + injection - iex (1 - exp(-v/vt)), the reset taken
    // as a saturating current, then two equal rise poles in series to OUT.
    // Detector leakage is left out, because the leakage loop supplies it.
    // The noise is an estimate from .noise, since ngspice devices are silent
    // in transient. It is band-limited by one pole at rise_tau, with the rms
    // of enc electrons at the model's own small-signal peak gain, and drawn
    // about ten times in rise_tau.
    task advance();
        settle();
        feedback = relax(feedback, reset_keep);
        feedback = feedback + charge / cf_eff;
        charge = 0.0;
        feedback = relax(feedback, reset_keep);
        first = first + (feedback - first) * pole_step;
        second = second + (first - second) * pole_step;
        noise_count = noise_count + 1;
        if (noise_rms > 0.0 && noise_count >= noise_steps) begin
            noise = noise * noise_keep + noise_rms * noise_new * gaussian();
            noise_count = 0;
        end
        out = baseline + second + noise;
        hold_off();
    endtask

    initial begin
        cf_eff = real_argument("cf_eff", CF_EFF);
        rise_tau = real_argument("rise_tau", RISE_TAU);
        iex = real_argument("iex", IEX);
        vt = real_argument("vt", VT);
        enc = real_argument("enc", ENC);
        baseline = real_argument("baseline", BASELINE);
        cinj = real_argument("cinj", CINJ);
        hysteresis = real_argument("hysteresis", HYSTERESIS);
        hold = real_argument("hold", HOLD);
        seed = integer_argument("seed", SEED);
        time_step = real_argument("time_step", TIME_STEP);

        if (!(cf_eff > 0.0)) $fatal(1, "sweptcharge_model: cf_eff %g is not positive", cf_eff);
        if (!(rise_tau > 0.0)) $fatal(1, "sweptcharge_model: rise_tau %g is not positive", rise_tau);
        if (iex < 0.0) $fatal(1, "sweptcharge_model: iex %g is negative", iex);
        if (!(vt > 0.0)) $fatal(1, "sweptcharge_model: vt %g is not positive", vt);
        if (enc < 0.0) $fatal(1, "sweptcharge_model: enc %g is negative", enc);
        if (cinj < 0.0) $fatal(1, "sweptcharge_model: cinj %g is negative", cinj);
        if (hysteresis < 0.0) $fatal(1, "sweptcharge_model: hysteresis %g is negative", hysteresis);
        if (hold < 0.0) $fatal(1, "sweptcharge_model: hold %g is negative", hold);
        if (!(time_step >= 1e-12)) $fatal(1, "sweptcharge_model: time_step %g is under the 1 ps resolution", time_step);

        $display("sweptcharge_model: cf_eff=%.9g rise_tau=%.9g iex=%.9g vt=%.9g enc=%.9g baseline=%.9g cinj=%.9g hysteresis=%.9g hold=%.9g seed=%0d time_step=%.9g",
                 cf_eff, rise_tau, iex, vt, enc, baseline, cinj, hysteresis, hold, seed, time_step);

        // each relax call covers half a step, with the charge between them
        reset_keep = $exp(-iex * time_step / (2.0 * cf_eff * vt));
        pole_step = 1.0 - $exp(-time_step / rise_tau);
        small_gain = small_signal_peak();
        noise_rms = enc * ELECTRON / cf_eff * small_gain;
        noise_steps = $rtoi(rise_tau / (10.0 * time_step));
        if (noise_steps < 1) noise_steps = 1;
        noise_keep = $exp(-noise_steps * time_step / rise_tau);
        noise_new = $sqrt(1.0 - noise_keep * noise_keep);
        noise = noise_rms * gaussian();
        out = baseline + noise;

        // a level set by a declaration raises no event, so it is read here
        inj_last = inj_en;

        forever begin
            #(time_step * 1e9);
            advance();
        end
    end

endmodule
