`timescale 1ps/1fs

// Real-number model of the whole LNA, from the pad node rfin to the mixer
// input. It samples rfin every TIME_STEP_S and passes each sample through a
// bilinear first-order high-pass, the cubic a1 x + a3 x^3 clamped where its
// slope reaches zero, an exact exponential first-order low-pass step and the
// enable envelope, then adds white output noise from its own seeded
// generator. While en is low, X or Z the output is exactly zero, the filters
// are cleared and the supply current is the disabled figure.
module lna_model #(
    parameter real    GAIN_DB      = 17.6,
    parameter real    F_LOW_HZ     = 4e6,
    parameter real    F_HIGH_HZ    = 3e9,
    parameter real    IIP3_V       = 0.2,
    parameter real    NOISE_V_RTHZ = 12e-9,
    parameter real    DELAY_S      = 30e-9,
    parameter real    TAU_S        = 15e-9,
    parameter real    IDD_ON_A     = 6.4e-3,
    parameter real    IDD_OFF_A    = 0.7e-6,
    parameter real    TIME_STEP_S  = 5e-12,
    parameter integer SEED         = 1
) (
    input  real  rfin,
    input  logic en,
    output real  rfout,
    output real  idd
);

    localparam real PI = 3.14159265358979323846;
    localparam real UNITS_PER_SECOND = 1e12;  // timescale unit of 1 ps

    // Cubic
    localparam real A1 = 10.0 ** (GAIN_DB / 20.0);
    localparam real A3 = -4.0 * A1 / (3.0 * IIP3_V * IIP3_V);
    localparam real X_LIMIT = IIP3_V / 2.0;

    // Bilinear high-pass, y = POLE y' + GAIN (x - x')
    localparam real OMEGA_LOW_STEP = 2.0 * PI * F_LOW_HZ * TIME_STEP_S;
    localparam real HIGH_PASS_POLE = (2.0 - OMEGA_LOW_STEP) / (2.0 + OMEGA_LOW_STEP);
    localparam real HIGH_PASS_GAIN = 2.0 / (2.0 + OMEGA_LOW_STEP);

    // Exact low-pass step
    localparam real LOW_PASS_STEP = 1.0 - $exp(-2.0 * PI * F_HIGH_HZ * TIME_STEP_S);

    // One-sided density up to the Nyquist frequency
    localparam real NOISE_SIGMA = NOISE_V_RTHZ * $sqrt(1.0 / (2.0 * TIME_STEP_S));

    real input_previous;
    real high_passed;
    real low_passed;
    real enable_time;
    logic enabled;
    bit [63:0] noise_state;
    real noise_spare;
    logic noise_spare_ready;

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

    // Transfer
    function automatic real cubic(input real x);
        real limited;
        limited = (x > X_LIMIT) ? X_LIMIT : ((x < -X_LIMIT) ? -X_LIMIT : x);
        return A1 * limited + A3 * limited * limited * limited;
    endfunction

    function automatic real envelope(input real elapsed);
        if (elapsed < DELAY_S)
            return 0.0;
        return 1.0 - $exp(-(elapsed - DELAY_S) / TAU_S);
    endfunction

    task automatic clear;
        input_previous = 0.0;
        high_passed = 0.0;
        low_passed = 0.0;
        enabled = 1'b0;
        rfout = 0.0;
        idd = IDD_OFF_A;
    endtask

    // One model step. Enable is sampled here, so a low pulse shorter than a
    // step does not restart the envelope.
    task automatic step;
        real now;
        real noise;
        now = $realtime / UNITS_PER_SECOND;
        if (en !== 1'b1) begin
            clear();
        end else begin
            if (!enabled) begin
                enabled = 1'b1;
                enable_time = now;
            end
            high_passed = HIGH_PASS_POLE * high_passed
                        + HIGH_PASS_GAIN * (rfin - input_previous);
            input_previous = rfin;
            low_passed = low_passed + LOW_PASS_STEP * (cubic(high_passed) - low_passed);
            rfout = envelope(now - enable_time) * low_passed;

            // The generator is skipped without noise, to save run time
            if (NOISE_SIGMA > 0.0) begin
                gaussian(noise);
                rfout = rfout + NOISE_SIGMA * noise;
            end
            idd = IDD_ON_A;
        end
    endtask

    initial begin
        if (!(TIME_STEP_S > 0.0 && F_LOW_HZ > 0.0 && F_HIGH_HZ > F_LOW_HZ
              && IIP3_V > 0.0 && NOISE_V_RTHZ >= 0.0 && DELAY_S >= 0.0 && TAU_S > 0.0))
            $fatal(1, "lna_model: parameters out of range");
        noise_state = splitmix({32'd0, SEED[31:0]});
        noise_spare_ready = 1'b0;
        enable_time = 0.0;
        clear();
        forever begin
            step();
            #(TIME_STEP_S * UNITS_PER_SECOND);
        end
    end

endmodule
