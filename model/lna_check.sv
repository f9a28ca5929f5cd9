`timescale 1ps/1fs

// Self-checking testbench of lna_model at the parameters given with -P
module lna_check #(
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
);

    localparam real PI = 3.14159265358979323846;
    localparam real UNITS_PER_SECOND = 1e12;
    localparam real A1 = 10.0 ** (GAIN_DB / 20.0);

    // Stimulus
    localparam real F_TONE = 600e6;
    localparam real F_PAIR_LOW = 500e6;
    localparam real F_PAIR_HIGH = 510e6;
    localparam real F_OVERDRIVE = 100e6;
    localparam real TONE_V = IIP3_V / 100.0;
    localparam real PAIR_V = IIP3_V / 10.0;
    localparam real OVERDRIVE_V = IIP3_V;

    // Every tone, both products and the beat fit the window in whole periods
    localparam real WINDOW_S = 100e-9;

    // Enable schedule
    localparam real SETTLED_S = DELAY_S + 12.0 * TAU_S;
    localparam real RISE_FIRST_S = 30e-9;
    localparam real FALL_FIRST_S = RISE_FIRST_S + SETTLED_S + WINDOW_S;
    localparam real RISE_SECOND_S = FALL_FIRST_S + 55e-9;
    localparam real FALL_SECOND_S = RISE_SECOND_S + SETTLED_S;
    localparam real STOP_S = FALL_SECOND_S + 10e-9;

    // Expected figures
    localparam real ONE_DB_DOWN = 10.0 ** (-1.0 / 20.0);
    localparam real SETTLE_S = DELAY_S + TAU_S * $ln(1.0 / (1.0 - ONE_DB_DOWN));
    localparam real CLAMP_V = A1 * IIP3_V / 3.0;
    localparam real COMPRESSION = 1.0 - 3.0 * (PAIR_V / IIP3_V) ** 2;

    localparam integer MAX_ESTIMATES = 16384;

    logic en;
    real zero_in, tone_in, pair_in, overdrive_in;
    real noisy_out, tone_out, pair_out, overdrive_out;
    real noisy_idd, tone_idd, pair_idd, overdrive_idd;

    // Models under test
    lna_model #(
        .GAIN_DB(GAIN_DB), .F_LOW_HZ(F_LOW_HZ), .F_HIGH_HZ(F_HIGH_HZ), .IIP3_V(IIP3_V),
        .NOISE_V_RTHZ(NOISE_V_RTHZ), .DELAY_S(DELAY_S), .TAU_S(TAU_S),
        .IDD_ON_A(IDD_ON_A), .IDD_OFF_A(IDD_OFF_A), .TIME_STEP_S(TIME_STEP_S), .SEED(SEED)
    ) noisy (.rfin(zero_in), .en(en), .rfout(noisy_out), .idd(noisy_idd));

    // The signal checks use quiet copies, because the noise would swamp the
    // third-order products within a short run.
    lna_model #(
        .GAIN_DB(GAIN_DB), .F_LOW_HZ(F_LOW_HZ), .F_HIGH_HZ(F_HIGH_HZ), .IIP3_V(IIP3_V),
        .NOISE_V_RTHZ(0.0), .DELAY_S(DELAY_S), .TAU_S(TAU_S),
        .IDD_ON_A(IDD_ON_A), .IDD_OFF_A(IDD_OFF_A), .TIME_STEP_S(TIME_STEP_S), .SEED(SEED)
    ) tone (.rfin(tone_in), .en(en), .rfout(tone_out), .idd(tone_idd));

    lna_model #(
        .GAIN_DB(GAIN_DB), .F_LOW_HZ(F_LOW_HZ), .F_HIGH_HZ(F_HIGH_HZ), .IIP3_V(IIP3_V),
        .NOISE_V_RTHZ(0.0), .DELAY_S(DELAY_S), .TAU_S(TAU_S),
        .IDD_ON_A(IDD_ON_A), .IDD_OFF_A(IDD_OFF_A), .TIME_STEP_S(TIME_STEP_S), .SEED(SEED)
    ) pair (.rfin(pair_in), .en(en), .rfout(pair_out), .idd(pair_idd));

    lna_model #(
        .GAIN_DB(GAIN_DB), .F_LOW_HZ(F_LOW_HZ), .F_HIGH_HZ(F_HIGH_HZ), .IIP3_V(IIP3_V),
        .NOISE_V_RTHZ(0.0), .DELAY_S(DELAY_S), .TAU_S(TAU_S),
        .IDD_ON_A(IDD_ON_A), .IDD_OFF_A(IDD_OFF_A), .TIME_STEP_S(TIME_STEP_S), .SEED(SEED)
    ) overdrive (.rfin(overdrive_in), .en(en), .rfout(overdrive_out), .idd(overdrive_idd));

    integer failures = 0;

    // Sample bookkeeping
    integer window_samples;
    integer window_end;
    logic en_previous;
    real rise_time;

    // Per-sample checks
    integer not_finite = 0;
    integer not_zero = 0;
    integer wrong_supply = 0;
    real first_bad_time = -1.0;

    // Noise statistics
    real noise_squares = 0.0;
    real noise_lags = 0.0;
    integer noise_count = 0;
    integer lag_count = 0;
    real noise_previous;
    bit noise_previous_valid = 1'b0;

    // Discrete Fourier sums over the window, one channel for each signal and tone
    localparam bit [2:0] TONE_IN = 0, TONE_OUT = 1, PAIR_IN = 2, PAIR_LOW = 3,
                         PAIR_HIGH = 4, PRODUCT_LOW = 5, PRODUCT_HIGH = 6;
    real cosine_sums[0:6];
    real sine_sums[0:6];

    // Overdrive extremes over the window
    real overdrive_highest = -1.0e30;
    real overdrive_lowest = 1.0e30;
    real crest_lowest = 1.0e30;
    real trough_highest = -1.0e30;

    // Settling, half-cycle amplitude estimates of the quiet tone
    real estimate_value[0:MAX_ESTIMATES-1];
    real estimate_time[0:MAX_ESTIMATES-1];
    integer estimate_count;
    real last_output, older_output;
    integer outputs_seen;
    real positive_peak, negative_peak, positive_time, negative_time;
    logic positive_seen, negative_seen;
    real settle_measured[0:1];
    integer settle_count = 0;

    function automatic real distance(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic bit finite(input real value);
        return (value - value) == 0.0;
    endfunction

    function automatic real low_pass_gain(input real frequency);
        return 1.0 / $sqrt(1.0 + (frequency / F_HIGH_HZ) ** 2);
    endfunction

    function automatic real high_pass_gain(input real frequency);
        return (frequency / F_LOW_HZ) / $sqrt(1.0 + (frequency / F_LOW_HZ) ** 2);
    endfunction

    function automatic logic enable_at(input real time_s);
        real after;
        if (time_s < 10e-9) return 1'bx;
        if (time_s < 20e-9) return 1'bz;
        if (time_s < RISE_FIRST_S) return 1'b0;
        if (time_s < FALL_FIRST_S) return 1'b1;
        after = time_s - FALL_FIRST_S;
        if (after < 5e-9) return 1'b0;
        if (after < 15e-9) return 1'b1;
        if (after < 20e-9) return 1'bx;
        if (after < 30e-9) return 1'b1;
        if (after < 35e-9) return 1'bz;
        if (time_s < RISE_SECOND_S) return 1'b0;
        if (time_s < FALL_SECOND_S) return 1'b1;
        return 1'b0;
    endfunction

    task automatic apply(input real time_s);
        en = enable_at(time_s);
        zero_in = 0.0;
        tone_in = TONE_V * $sin(2.0 * PI * F_TONE * time_s);
        pair_in = PAIR_V * ($sin(2.0 * PI * F_PAIR_LOW * time_s)
                          + $sin(2.0 * PI * F_PAIR_HIGH * time_s));
        overdrive_in = OVERDRIVE_V * $sin(2.0 * PI * F_OVERDRIVE * time_s);
    endtask

    task automatic verdict(input string name, input real measured, input real expected,
                           input real tolerance, input string unit);
        bit good;
        good = finite(measured) && (distance(measured - expected) <= tolerance);
        if (!good) failures = failures + 1;
        $display("%-16s %-4s measured %.6g expected %.6g tolerance %.3g %s",
                 name, good ? "ok" : "FAIL", measured, expected, tolerance, unit);
    endtask

    task automatic count(input string name, input integer bad);
        if (bad != 0) failures = failures + 1;
        $display("%-16s %-4s %0d bad samples", name, bad == 0 ? "ok" : "FAIL", bad);
    endtask

    // Finite everywhere, zero output and leakage while disabled
    task automatic check_sample(input real time_s, input real value, input real supply);
        bit bad;
        bad = 1'b0;
        if (!finite(value) || !finite(supply)) begin
            not_finite = not_finite + 1;
            bad = 1'b1;
        end
        if (en !== 1'b1 && value != 0.0) begin
            not_zero = not_zero + 1;
            bad = 1'b1;
        end
        if (supply != ((en === 1'b1) ? IDD_ON_A : IDD_OFF_A)) begin
            wrong_supply = wrong_supply + 1;
            bad = 1'b1;
        end
        if (bad && first_bad_time < 0.0) begin
            first_bad_time = time_s;
            $display("first bad sample at %g s: en %b rfout %g idd %g",
                     time_s, en, value, supply);
        end
    endtask

    task automatic accumulate(input bit [2:0] channel, input real frequency,
                              input real time_s, input real value);
        cosine_sums[channel] = cosine_sums[channel] + value * $cos(2.0 * PI * frequency * time_s);
        sine_sums[channel] = sine_sums[channel] + value * $sin(2.0 * PI * frequency * time_s);
    endtask

    function automatic real amplitude(input bit [2:0] channel);
        return 2.0 / window_samples * $sqrt(cosine_sums[channel] ** 2 + sine_sums[channel] ** 2);
    endfunction

    // Settling tracker
    task automatic restart_tracker;
        estimate_count = 0;
        outputs_seen = 0;
        positive_seen = 1'b0;
        negative_seen = 1'b0;
    endtask

    // A positive and the following negative peak (or the reverse) give one
    // amplitude estimate, which cancels the decaying offset that the high-pass
    // leaves after each enable.
    task automatic track(input real time_s, input real value);
        bit peak;
        peak = 1'b0;
        if (outputs_seen >= 2) begin
            if (last_output > 0.0 && last_output > older_output && last_output >= value) begin
                positive_peak = last_output;
                positive_time = time_s - TIME_STEP_S;
                positive_seen = 1'b1;
                peak = 1'b1;
            end
            if (last_output < 0.0 && last_output < older_output && last_output <= value) begin
                negative_peak = last_output;
                negative_time = time_s - TIME_STEP_S;
                negative_seen = 1'b1;
                peak = 1'b1;
            end
        end
        if (peak && positive_seen && negative_seen) begin
            if (estimate_count >= MAX_ESTIMATES) begin
                $fatal(1, "lna_check: more than %0d amplitude estimates", MAX_ESTIMATES);
            end
            estimate_value[estimate_count] = (positive_peak - negative_peak) / 2.0;
            estimate_time[estimate_count] = (positive_time + negative_time) / 2.0;
            estimate_count = estimate_count + 1;
        end
        older_output = last_output;
        last_output = value;
        outputs_seen = outputs_seen + 1;
    endtask

    // The last estimate stands for the final gain. Settling ends where the
    // estimates last enter the 1 dB band, interpolated between two of them.
    task automatic settle_interval;
        real final_value, low, high, crossing;
        integer index;
        if (estimate_count < 2) begin
            $display("settling         FAIL interval from %g s holds %0d estimates",
                     rise_time, estimate_count);
            failures = failures + 1;
        end else begin
            final_value = estimate_value[estimate_count - 1];
            low = final_value * ONE_DB_DOWN;
            high = final_value / ONE_DB_DOWN;
            index = estimate_count - 1;
            while (index > 0 && estimate_value[index - 1] >= low
                   && estimate_value[index - 1] <= high)
                index = index - 1;
            if (index == 0) begin
                crossing = estimate_time[0];
            end else if (estimate_value[index - 1] < low) begin
                crossing = estimate_time[index - 1] + (low - estimate_value[index - 1])
                         * (estimate_time[index] - estimate_time[index - 1])
                         / (estimate_value[index] - estimate_value[index - 1]);
            end else begin
                crossing = estimate_time[index - 1] + (estimate_value[index - 1] - high)
                         * (estimate_time[index] - estimate_time[index - 1])
                         / (estimate_value[index - 1] - estimate_value[index]);
            end
            settle_measured[settle_count] = crossing - rise_time;
            settle_count = settle_count + 1;
        end
    endtask

    task automatic record(input integer sample);
        real time_s;
        time_s = sample * TIME_STEP_S;

        check_sample(time_s, noisy_out, noisy_idd);
        check_sample(time_s, tone_out, tone_idd);
        check_sample(time_s, pair_out, pair_idd);
        check_sample(time_s, overdrive_out, overdrive_idd);

        // Edges as the models saw them
        if (en === 1'b1 && en_previous !== 1'b1) begin
            rise_time = time_s;
            restart_tracker();
        end
        // Only the two long intervals are judged. The short pulses between
        // them exercise the restart and en at X and Z.
        if (en !== 1'b1 && en_previous === 1'b1
            && (distance(time_s - FALL_FIRST_S) <= TIME_STEP_S
                || distance(time_s - FALL_SECOND_S) <= TIME_STEP_S))
            settle_interval();
        en_previous = en;

        if (en === 1'b1) begin
            track(time_s, tone_out);
            noise_squares = noise_squares + noisy_out * noisy_out;
            noise_count = noise_count + 1;
            if (noise_previous_valid) begin
                noise_lags = noise_lags + noisy_out * noise_previous;
                lag_count = lag_count + 1;
            end
            noise_previous = noisy_out;
            noise_previous_valid = 1'b1;
        end else begin
            noise_previous_valid = 1'b0;
        end

        if (sample >= window_end - window_samples && sample < window_end) begin
            accumulate(TONE_IN, F_TONE, time_s, tone_in);
            accumulate(TONE_OUT, F_TONE, time_s, tone_out);
            accumulate(PAIR_IN, F_PAIR_LOW, time_s, pair_in);
            accumulate(PAIR_LOW, F_PAIR_LOW, time_s, pair_out);
            accumulate(PAIR_HIGH, F_PAIR_HIGH, time_s, pair_out);
            accumulate(PRODUCT_LOW, 2.0 * F_PAIR_LOW - F_PAIR_HIGH, time_s, pair_out);
            accumulate(PRODUCT_HIGH, 2.0 * F_PAIR_HIGH - F_PAIR_LOW, time_s, pair_out);
            overdrive_highest = (overdrive_out > overdrive_highest) ? overdrive_out : overdrive_highest;
            overdrive_lowest = (overdrive_out < overdrive_lowest) ? overdrive_out : overdrive_lowest;
            if (overdrive_in > 0.999 * OVERDRIVE_V && overdrive_out < crest_lowest)
                crest_lowest = overdrive_out;
            if (overdrive_in < -0.999 * OVERDRIVE_V && overdrive_out > trough_highest)
                trough_highest = overdrive_out;
        end
    endtask

    task automatic report;
        real tone_gain, small_signal, low_product, high_product, compression;
        real density, correlation;

        $display("parameters GAIN_DB %g F_LOW_HZ %g F_HIGH_HZ %g IIP3_V %g NOISE_V_RTHZ %g",
                 GAIN_DB, F_LOW_HZ, F_HIGH_HZ, IIP3_V, NOISE_V_RTHZ);
        $display("parameters DELAY_S %g TAU_S %g IDD_ON_A %g IDD_OFF_A %g TIME_STEP_S %g SEED %0d",
                 DELAY_S, TAU_S, IDD_ON_A, IDD_OFF_A, TIME_STEP_S, SEED);

        count("finite", not_finite);
        count("disabled_zero", not_zero);
        count("supply", wrong_supply);

        // Gain at 600 MHz
        tone_gain = amplitude(TONE_OUT) / amplitude(TONE_IN);
        verdict("gain_600m", 20.0 * $log10(tone_gain),
                GAIN_DB + 20.0 * $log10(high_pass_gain(F_TONE) * low_pass_gain(F_TONE)),
                0.02, "dB");

        // Intercept against the small-signal gain, both products
        small_signal = tone_gain / (high_pass_gain(F_TONE) * low_pass_gain(F_TONE));
        low_product = amplitude(PRODUCT_LOW)
                    / low_pass_gain(2.0 * F_PAIR_LOW - F_PAIR_HIGH);
        high_product = amplitude(PRODUCT_HIGH)
                     / low_pass_gain(2.0 * F_PAIR_HIGH - F_PAIR_LOW);
        verdict("iip3_low", PAIR_V * $sqrt(small_signal * PAIR_V / low_product),
                IIP3_V, 0.01 * IIP3_V, "V");
        verdict("iip3_high", PAIR_V * $sqrt(small_signal * PAIR_V / high_product),
                IIP3_V, 0.01 * IIP3_V, "V");

        // A compressive cubic loses 3 (A / IIP3)^2 of the tone
        compression = amplitude(PAIR_LOW)
                    / (amplitude(PAIR_IN) * small_signal
                       * high_pass_gain(F_PAIR_LOW) * low_pass_gain(F_PAIR_LOW));
        verdict("compression", compression, COMPRESSION, 0.003, "ratio");

        // Clamp holds the peak of the cubic and stays there
        verdict("clamp_highest", overdrive_highest, CLAMP_V, 0.002 * CLAMP_V, "V");
        verdict("clamp_crest", crest_lowest, CLAMP_V, 0.002 * CLAMP_V, "V");
        verdict("clamp_lowest", overdrive_lowest, -CLAMP_V, 0.002 * CLAMP_V, "V");
        verdict("clamp_trough", trough_highest, -CLAMP_V, 0.002 * CLAMP_V, "V");

        // Settling after the first rise and after the toggles
        if (settle_count != 2) begin
            $display("settling         FAIL %0d of 2 intervals measured", settle_count);
            failures = failures + 1;
        end else begin
            verdict("settle_first", settle_measured[0], SETTLE_S, 0.2e-9, "s");
            verdict("settle_restart", settle_measured[1], SETTLE_S, 0.2e-9, "s");
        end

        // Output noise, white at the given density
        if (noise_count < 1000 || lag_count < 1000) begin
            $display("noise            FAIL %0d samples", noise_count);
            failures = failures + 1;
        end else if (NOISE_V_RTHZ == 0.0) begin
            verdict("noise_density", $sqrt(noise_squares / noise_count), 0.0, 0.0, "V/rtHz");
        end else begin
            density = $sqrt(noise_squares / noise_count * 2.0 * TIME_STEP_S);
            correlation = (noise_lags / lag_count) / (noise_squares / noise_count);
            verdict("noise_density", density, NOISE_V_RTHZ, 0.02 * NOISE_V_RTHZ, "V/rtHz");
            verdict("noise_lag_one", correlation, 0.0, 0.02, "ratio");
        end
    endtask

    integer sample;

    initial begin
        for (int channel = 0; channel <= PRODUCT_HIGH; channel = channel + 1) begin
            cosine_sums[channel] = 0.0;
            sine_sums[channel] = 0.0;
        end

        // The window ends on the first sample that the models see disabled
        window_samples = $rtoi(WINDOW_S / TIME_STEP_S + 0.5);
        window_end = $rtoi(FALL_FIRST_S / TIME_STEP_S) - 2;
        while (window_end * TIME_STEP_S < FALL_FIRST_S)
            window_end = window_end + 1;
        restart_tracker();

        sample = 0;
        apply(0.0);
        en_previous = 1'b0;

        // Read each model step half a step after it and set the inputs of
        // the next one, so that no input moves on a sampling instant.
        #(0.5 * TIME_STEP_S * UNITS_PER_SECOND);
        while (sample * TIME_STEP_S <= STOP_S) begin
            record(sample);
            sample = sample + 1;
            apply(sample * TIME_STEP_S);
            #(TIME_STEP_S * UNITS_PER_SECOND);
        end

        report();
        if (failures != 0)
            $fatal(1, "lna_check: %0d checks failed", failures);
        $display("PASS lna_check");
        $finish;
    end

endmodule
