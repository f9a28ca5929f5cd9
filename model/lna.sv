`timescale 1ps/1fs

// Real-number model of the whole LNA, from the pad node rfin to the mixer
// input. Each sample of rfin passes through a bilinear first-order high-pass,
// the cubic a1 x + a3 x^3 clamped where its slope reaches zero, an exact
// exponential low-pass step and the enable envelope, and white noise from the
// model's own seeded generator is added. low_gain high selects the low gain
// range, and a toggle with en high moves the gain, intercept and upper corner
// in dB by a range share that steps after RANGE_DELAY_S, RANGE_JUMP of the way
// at once and the rest with RANGE_TAU_S. While en is low, X or Z the output is
// exactly zero, the filters are cleared and the share follows low_gain at
// once, and a low_gain of X or Z counts as the high range.
module lna_model #(
`include "lna_parameters.svh"
) (
    input  real  rfin,
    input  logic en,
    input  logic low_gain,
    output real  rfout,
    output real  idd
);

    localparam real PI = 3.14159265358979323846;
    localparam real UNITS_PER_SECOND = 1e12;  // timescale unit of 1 ps

    // Bilinear high-pass, y = POLE y' + GAIN (x - x')
    localparam real OMEGA_LOW_STEP = 2.0 * PI * F_LOW_HZ * TIME_STEP_S;
    localparam real HIGH_PASS_POLE = (2.0 - OMEGA_LOW_STEP) / (2.0 + OMEGA_LOW_STEP);
    localparam real HIGH_PASS_GAIN = 2.0 / (2.0 + OMEGA_LOW_STEP);

    // One-sided density up to the Nyquist frequency
    localparam real NOISE_SIGMA = NOISE_V_RTHZ * $sqrt(1.0 / (2.0 * TIME_STEP_S));
    localparam real NOISE_LOW_SIGMA = NOISE_LOW_V_RTHZ * $sqrt(1.0 / (2.0 * TIME_STEP_S));

    // The envelope and the range step are taken as complete once what is
    // left of them is under 1e-9, which saves an exponential every step.
    localparam real ENVELOPE_DONE_S = DELAY_S + TAU_S * $ln(1e9);
    localparam real RANGE_DONE_S = RANGE_DELAY_S + RANGE_TAU_S * $ln(1e9);

    real input_previous;
    real high_passed;
    real low_passed;
    real enable_time;
    logic enabled;
    bit [63:0] noise_state;
    real noise_spare;
    logic noise_spare_ready;

    // Range share and the terms that follow it
    real range_share;
    real range_from;
    real range_target;
    real range_time;
    real terms_share;
    real a1, a3, x_limit, low_pass_step, noise_sigma;

    // Noise generator
    function automatic bit [63:0] splitmix(input bit [63:0] word);
        word = word + 64'h9E3779B97F4A7C15;
        word = (word ^ (word >> 30)) * 64'hBF58476D1CE4E5B9;
        word = (word ^ (word >> 27)) * 64'h94D049BB133111EB;
        return word ^ (word >> 31);
    endfunction

    function automatic bit [63:0] xorshift(input bit [63:0] word);
        word = word ^ (word << 13);
        word = word ^ (word >> 7);
        return word ^ (word << 17);
    endfunction

    // Uniform on (0, 1], so that the logarithm stays finite
    function automatic real uniform(input bit [63:0] word);
        return (real'(word >> 11) + 1.0) / (2.0 ** 53);
    endfunction

    // Box-Muller gives two samples for each pair of draws. The sine sample
    // is kept for the next step.
    task automatic gaussian(output real value);
        real radius, angle;
        if (noise_spare_ready) begin
            value = noise_spare;
            noise_spare_ready = 1'b0;
        end else begin
            noise_state = xorshift(noise_state);
            radius = $sqrt(-2.0 * $ln(uniform(noise_state)));
            noise_state = xorshift(noise_state);
            angle = 2.0 * PI * uniform(noise_state);
            value = radius * $cos(angle);
            noise_spare = radius * $sin(angle);
            noise_spare_ready = 1'b1;
        end
    endtask

    // Gain, intercept and corner at the present share, in dB between the
    // ranges. The noise moves linearly, because either density may be zero.
    task automatic range_terms;
        real gain_db, iip3, f_high;
        gain_db = GAIN_DB + range_share * (GAIN_LOW_DB - GAIN_DB);
        iip3 = IIP3_V * (IIP3_LOW_V / IIP3_V) ** range_share;
        f_high = F_HIGH_HZ * (F_HIGH_LOW_HZ / F_HIGH_HZ) ** range_share;
        a1 = 10.0 ** (gain_db / 20.0);
        a3 = -4.0 * a1 / (3.0 * iip3 * iip3);
        x_limit = iip3 / 2.0;
        low_pass_step = 1.0 - $exp(-2.0 * PI * f_high * TIME_STEP_S);
        noise_sigma = NOISE_SIGMA + range_share * (NOISE_LOW_SIGMA - NOISE_SIGMA);
        terms_share = range_share;
    endtask

    // Transfer
    function automatic real cubic(input real x);
        real limited;
        limited = (x > x_limit) ? x_limit : ((x < -x_limit) ? -x_limit : x);
        return a1 * limited + a3 * limited * limited * limited;
    endfunction

    function automatic real envelope(input real elapsed);
        if (elapsed < DELAY_S)
            return 0.0;
        if (elapsed >= ENVELOPE_DONE_S)
            return 1.0;
        return 1.0 - $exp(-(elapsed - DELAY_S) / TAU_S);
    endfunction

    // Part of a range step still to go, RANGE_JUMP of it at once after
    // RANGE_DELAY_S and the rest with RANGE_TAU_S
    function automatic real range_rest(input real elapsed);
        if (elapsed < RANGE_DELAY_S)
            return 1.0;
        if (elapsed >= RANGE_DONE_S)
            return 0.0;
        return (1.0 - RANGE_JUMP) * $exp(-(elapsed - RANGE_DELAY_S) / RANGE_TAU_S);
    endfunction

    task automatic clear(input real target);
        input_previous = 0.0;
        high_passed = 0.0;
        low_passed = 0.0;
        enabled = 1'b0;
        range_share = target;
        range_from = target;
        range_target = target;
        rfout = 0.0;
        idd = IDD_OFF_A;
    endtask

    // One model step. Enable and range are sampled here, so a pulse shorter
    // than a step is not seen.
    task automatic step;
        real now;
        real target;
        real noise;
        now = $realtime / UNITS_PER_SECOND;
        target = (low_gain === 1'b1) ? 1.0 : 0.0;
        if (en !== 1'b1) begin
            clear(target);
        end else begin
            if (!enabled) begin
                enabled = 1'b1;
                enable_time = now;
            end

            // Range step, from wherever the share stands
            if (target != range_target) begin
                range_from = range_share;
                range_target = target;
                range_time = now;
            end
            if (range_share != range_target)
                range_share = range_target
                            + (range_from - range_target) * range_rest(now - range_time);
            if (range_share != terms_share)
                range_terms();

            high_passed = HIGH_PASS_POLE * high_passed
                        + HIGH_PASS_GAIN * (rfin - input_previous);
            input_previous = rfin;
            low_passed = low_passed + low_pass_step * (cubic(high_passed) - low_passed);
            rfout = envelope(now - enable_time) * low_passed;

            // The generator is skipped without noise, to save run time
            if (noise_sigma > 0.0) begin
                gaussian(noise);
                rfout = rfout + noise_sigma * noise;
            end
            idd = IDD_ON_A;
        end
    endtask

    initial begin
        if (!(TIME_STEP_S > 0.0 && F_LOW_HZ > 0.0 && F_HIGH_HZ > F_LOW_HZ
              && F_HIGH_LOW_HZ > F_LOW_HZ && IIP3_V > 0.0 && IIP3_LOW_V > 0.0
              && NOISE_V_RTHZ >= 0.0 && NOISE_LOW_V_RTHZ >= 0.0
              && DELAY_S >= 0.0 && TAU_S > 0.0 && RANGE_DELAY_S >= 0.0
              && RANGE_JUMP >= 0.0 && RANGE_JUMP <= 1.0 && RANGE_TAU_S > 0.0))
            $fatal(1, "lna_model: parameters out of range");
        noise_state = splitmix({32'd0, SEED[31:0]});
        noise_spare_ready = 1'b0;
        enable_time = 0.0;
        range_time = 0.0;
        clear((low_gain === 1'b1) ? 1.0 : 0.0);
        terms_share = -1.0;
        range_terms();
        forever begin
            step();
            #(TIME_STEP_S * UNITS_PER_SECOND);
        end
    end

endmodule
