`timescale 1ps/1fs

// Self-checking testbench of lna_model at the parameters given with -P
module lna_check #(
`include "lna_parameters.svh"
);

    localparam real PI = 3.14159265358979323846;
    localparam real UNITS_PER_SECOND = 1e12;

    // Stimulus
    localparam real F_TONE = 600e6;
    localparam real F_PAIR_LOW = 500e6;
    localparam real F_PAIR_HIGH = 510e6;
    localparam real F_OVERDRIVE = 100e6;
    localparam real TONE_SHARE = 0.01;  // of each range's intercept
    localparam real PAIR_SHARE = 0.1;
    localparam real TOGGLE_V = TONE_SHARE * ((IIP3_V < IIP3_LOW_V) ? IIP3_V : IIP3_LOW_V);

    // Every tone, both products and the beat fit the window in whole periods
    localparam real WINDOW_S = 100e-9;

    // Enable schedule of the models that stay in one range
    localparam real SETTLED_S = DELAY_S + 12.0 * TAU_S;
    localparam real RISE_FIRST_S = 30e-9;
    localparam real FALL_FIRST_S = RISE_FIRST_S + SETTLED_S + WINDOW_S;
    localparam real RISE_SECOND_S = FALL_FIRST_S + 55e-9;
    localparam real FALL_SECOND_S = RISE_SECOND_S + SETTLED_S;

    // The toggled model has its own enable. It steps down to the low range
    // and up again, then low_gain is raised while en is low and en rises.
    // Each range interval lasts 5 ns and a gain window past its settling, so
    // its times are set at the start.
    localparam real TOGGLE_RISE_S = 30e-9;
    localparam real TOGGLE_WINDOW_S = 20e-9;

    // Expected figures
    localparam real ONE_DB_DOWN = 10.0 ** (-1.0 / 20.0);
    localparam real SETTLE_S = DELAY_S + TAU_S * $ln(1.0 / (1.0 - ONE_DB_DOWN));
    localparam real COMPRESSION = 1.0 - 3.0 * PAIR_SHARE ** 2;

    localparam integer MAX_ESTIMATES = 16384;
    localparam integer TRACKERS = 3;
    localparam bit [1:0] TOGGLED = 2'd2;
    localparam integer INTERVALS = 4;

    logic en;
    logic toggle_en, toggle_low, unknown_low_gain;
    real zero_in;
    real tone_in [0:1];
    real pair_in [0:1];
    real overdrive_in [0:1];
    real toggle_in;

    // Models under test, one set in each range. The signal checks use quiet
    // copies, because the noise would swamp the third-order products within
    // a short run. The high-range set sees low_gain at X and Z for most of
    // the run, so that every check of that range also holds X and Z to it.
    for (genvar r = 0; r < 2; r = r + 1) begin : range
        real noisy_rfout, tone_rfout, pair_rfout, overdrive_rfout;
        real noisy_idd, tone_idd, pair_idd, overdrive_idd;
        logic low_gain;
        assign low_gain = (r == 1) ? 1'b1 : unknown_low_gain;

        lna_model #(`LNA_MODEL_PASS(NOISE_V_RTHZ, NOISE_LOW_V_RTHZ)) noisy
            (.rfin(zero_in), .en(en), .low_gain(low_gain), .rfout(noisy_rfout),
             .idd(noisy_idd));

        lna_model #(`LNA_MODEL_PASS(0.0, 0.0)) tone
            (.rfin(tone_in[r]), .en(en), .low_gain(low_gain), .rfout(tone_rfout),
             .idd(tone_idd));

        lna_model #(`LNA_MODEL_PASS(0.0, 0.0)) pair
            (.rfin(pair_in[r]), .en(en), .low_gain(low_gain), .rfout(pair_rfout),
             .idd(pair_idd));

        lna_model #(`LNA_MODEL_PASS(0.0, 0.0)) overdrive
            (.rfin(overdrive_in[r]), .en(en), .low_gain(low_gain), .rfout(overdrive_rfout),
             .idd(overdrive_idd));
    end

    // The toggled model
    real toggle_out, toggle_idd;
    lna_model #(`LNA_MODEL_PASS(0.0, 0.0)) toggled
        (.rfin(toggle_in), .en(toggle_en), .low_gain(toggle_low), .rfout(toggle_out),
         .idd(toggle_idd));

    integer failures = 0;

    // Outputs of the range models, gathered each sample
    real noisy_out [0:1];
    real tone_out [0:1];
    real pair_out [0:1];
    real overdrive_out [0:1];

    // Sample bookkeeping
    integer window_samples;
    integer window_end;
    integer toggle_window_samples;
    integer toggle_window_end [0:2];
    logic en_previous, toggle_en_previous, toggle_low_previous;

    // Per-sample checks
    integer not_finite = 0;
    integer not_zero = 0;
    integer wrong_supply = 0;
    real first_bad_time = -1.0;

    // Noise statistics
    real noise_squares [0:1];
    real noise_lags [0:1];
    integer noise_count [0:1];
    integer lag_count [0:1];
    real noise_previous [0:1];
    bit noise_previous_valid;

    // Discrete Fourier sums over the window, one channel for each signal and
    // tone in each range
    localparam bit [2:0] TONE_IN = 0, TONE_OUT = 1, PAIR_IN = 2, PAIR_LOW = 3,
                         PAIR_HIGH = 4, PRODUCT_LOW = 5, PRODUCT_HIGH = 6;
    real cosine_sums [0:1][0:6];
    real sine_sums [0:1][0:6];
    real cosines [0:4];
    real sines [0:4];

    // Toggled model, its events, the share where the step up starts, and
    // input, output and expected amplitude at the tone in each of its windows
    real down_time, up_time, off_time, swap_time, on_time, end_time, stop_time;
    real down_settle, up_settle, up_from;
    real toggle_cosine [0:2][0:1];
    real toggle_sine [0:2][0:1];
    real toggle_expected [0:2];

    // Overdrive extremes over the window
    real overdrive_highest [0:1];
    real overdrive_lowest [0:1];
    real crest_lowest [0:1];
    real trough_highest [0:1];

    // Settling, half-cycle amplitude estimates of a quiet tone, one tracker
    // for each range model and one for the toggled model
    real estimate_value [0:TRACKERS-1][0:MAX_ESTIMATES-1];
    real estimate_time [0:TRACKERS-1][0:MAX_ESTIMATES-1];
    integer estimate_count [0:TRACKERS-1];
    real start_time [0:TRACKERS-1];
    real last_output [0:TRACKERS-1];
    real older_output [0:TRACKERS-1];
    integer outputs_seen [0:TRACKERS-1];
    real positive_peak [0:TRACKERS-1];
    real negative_peak [0:TRACKERS-1];
    real positive_time [0:TRACKERS-1];
    real negative_time [0:TRACKERS-1];
    logic positive_seen [0:TRACKERS-1];
    logic negative_seen [0:TRACKERS-1];
    real settle_measured [0:TRACKERS-1][0:INTERVALS-1];
    integer settle_count [0:TRACKERS-1];

    function automatic real distance(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic bit finite(input real value);
        return (value - value) == 0.0;
    endfunction

    // Range figures, 0 for the high range and 1 for the low range
    function automatic real gain_db_of(input bit r);
        return r ? GAIN_LOW_DB : GAIN_DB;
    endfunction

    function automatic real iip3_of(input bit r);
        return r ? IIP3_LOW_V : IIP3_V;
    endfunction

    function automatic real noise_of(input bit r);
        return r ? NOISE_LOW_V_RTHZ : NOISE_V_RTHZ;
    endfunction

    function automatic real low_pass_gain(input real frequency, input real corner);
        return 1.0 / $sqrt(1.0 + (frequency / corner) ** 2);
    endfunction

    function automatic real high_pass_gain(input real frequency);
        return (frequency / F_LOW_HZ) / $sqrt(1.0 + (frequency / F_LOW_HZ) ** 2);
    endfunction

    // Gain at the tone for a range share, moved in dB as the model states
    function automatic real tone_gain_db(input real share);
        real corner;
        corner = F_HIGH_HZ * (F_HIGH_LOW_HZ / F_HIGH_HZ) ** share;
        return GAIN_DB + share * (GAIN_LOW_DB - GAIN_DB)
             + 20.0 * $log10(high_pass_gain(F_TONE) * low_pass_gain(F_TONE, corner));
    endfunction

    // Share at a time after a range step, as the model states it
    function automatic real share_after(input real from, input real target, input real elapsed);
        real rest;
        rest = (elapsed < RANGE_DELAY_S) ? 1.0
             : (1.0 - RANGE_JUMP) * $exp(-(elapsed - RANGE_DELAY_S) / RANGE_TAU_S);
        return target + (from - target) * rest;
    endfunction

    // Output amplitude of the toggled model, settled in a range
    function automatic real toggle_amplitude(input real share);
        return TOGGLE_V * 10.0 ** (tone_gain_db(share) / 20.0);
    endfunction

    // 1 dB settling of a range step, from the rest of the step where the
    // tone gain enters the band, found by bisection
    function automatic real range_settle(input real from, input real target);
        real rest_in, rest_out, middle, final_db;
        final_db = tone_gain_db(target);
        if (distance(tone_gain_db(from) - final_db) <= 1.0)
            return RANGE_DELAY_S;
        rest_in = 0.0;
        rest_out = 1.0;
        for (int round = 0; round < 60; round = round + 1) begin
            middle = 0.5 * (rest_in + rest_out);
            if (distance(tone_gain_db(target + (from - target) * middle) - final_db) <= 1.0)
                rest_in = middle;
            else
                rest_out = middle;
        end
        if (1.0 - RANGE_JUMP <= rest_in)
            return RANGE_DELAY_S;
        return RANGE_DELAY_S + RANGE_TAU_S * $ln((1.0 - RANGE_JUMP) / rest_in);
    endfunction

    // A step that lands inside the band at once is seen by the first peak
    // estimate wholly after it, up to a period and a quarter late
    function automatic real range_tolerance(input real settle);
        return (settle - RANGE_DELAY_S < 2.0 / F_TONE) ? 1.5 / F_TONE : 0.2e-9;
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

    // low_gain of the high-range set, X through the first interval and Z
    // after a short low
    function automatic logic unknown_at(input real time_s);
        if (time_s < FALL_FIRST_S + 10e-9) return 1'bx;
        if (time_s < FALL_FIRST_S + 25e-9) return 1'b0;
        return 1'bz;
    endfunction

    task automatic apply(input real time_s);
        real tone, pair, overdrive;
        en = enable_at(time_s);
        unknown_low_gain = unknown_at(time_s);
        toggle_en = (time_s >= TOGGLE_RISE_S && time_s < off_time)
                 || (time_s >= on_time && time_s < end_time);
        toggle_low = (time_s >= down_time && time_s < up_time) || time_s >= swap_time;
        tone = $sin(2.0 * PI * F_TONE * time_s);
        pair = $sin(2.0 * PI * F_PAIR_LOW * time_s) + $sin(2.0 * PI * F_PAIR_HIGH * time_s);
        overdrive = $sin(2.0 * PI * F_OVERDRIVE * time_s);
        zero_in = 0.0;
        tone_in[0] = TONE_SHARE * IIP3_V * tone;
        tone_in[1] = TONE_SHARE * IIP3_LOW_V * tone;
        pair_in[0] = PAIR_SHARE * IIP3_V * pair;
        pair_in[1] = PAIR_SHARE * IIP3_LOW_V * pair;
        overdrive_in[0] = IIP3_V * overdrive;
        overdrive_in[1] = IIP3_LOW_V * overdrive;
        toggle_in = TOGGLE_V * tone;
    endtask

    task automatic verdict(input string name, input real measured, input real expected,
                           input real tolerance, input string unit);
        bit good;
        good = finite(measured) && (distance(measured - expected) <= tolerance);
        if (!good) failures = failures + 1;
        $display("%-20s %-4s measured %.6g expected %.6g tolerance %.3g %s",
                 name, good ? "ok" : "FAIL", measured, expected, tolerance, unit);
    endtask

    task automatic count(input string name, input integer bad);
        if (bad != 0) failures = failures + 1;
        $display("%-20s %-4s %0d bad samples", name, bad == 0 ? "ok" : "FAIL", bad);
    endtask

    // Finite everywhere, zero output and leakage while disabled
    task automatic check_sample(input real time_s, input logic enable, input real value,
                                input real supply);
        bit bad;
        bad = 1'b0;
        if (!finite(value) || !finite(supply)) begin
            not_finite = not_finite + 1;
            bad = 1'b1;
        end
        if (enable !== 1'b1 && value != 0.0) begin
            not_zero = not_zero + 1;
            bad = 1'b1;
        end
        if (supply != ((enable === 1'b1) ? IDD_ON_A : IDD_OFF_A)) begin
            wrong_supply = wrong_supply + 1;
            bad = 1'b1;
        end
        if (bad && first_bad_time < 0.0) begin
            first_bad_time = time_s;
            $display("first bad sample at %g s: en %b rfout %g idd %g",
                     time_s, enable, value, supply);
        end
    endtask

    // Tone, pair and the two products
    function automatic real window_frequency(input integer channel);
        case (channel)
            0: return F_TONE;
            1: return F_PAIR_LOW;
            2: return F_PAIR_HIGH;
            3: return 2.0 * F_PAIR_LOW - F_PAIR_HIGH;
            default: return 2.0 * F_PAIR_HIGH - F_PAIR_LOW;
        endcase
    endfunction

    task automatic accumulate(input bit r, input bit [2:0] channel, input real cosine,
                              input real sine, input real value);
        cosine_sums[r][channel] = cosine_sums[r][channel] + value * cosine;
        sine_sums[r][channel] = sine_sums[r][channel] + value * sine;
    endtask

    function automatic real amplitude(input bit r, input bit [2:0] channel);
        return 2.0 / window_samples
             * $sqrt(cosine_sums[r][channel] ** 2 + sine_sums[r][channel] ** 2);
    endfunction

    // Gain of the toggled model over one of its windows
    function automatic real toggle_gain_db(input bit [1:0] window);
        return 20.0 * $log10($sqrt(toggle_cosine[window][1] ** 2 + toggle_sine[window][1] ** 2)
                           / $sqrt(toggle_cosine[window][0] ** 2 + toggle_sine[window][0] ** 2));
    endfunction

    // Final amplitude of each interval of the toggled model, none for the first
    function automatic real toggle_final(input integer interval);
        if (interval == 0)
            return 0.0;
        return toggle_amplitude((interval == 2) ? 0.0 : 1.0);
    endfunction

    // Settling trackers
    task automatic restart_tracker(input bit [1:0] tracker, input real time_s);
        estimate_count[tracker] = 0;
        outputs_seen[tracker] = 0;
        positive_seen[tracker] = 1'b0;
        negative_seen[tracker] = 1'b0;
        start_time[tracker] = time_s;
    endtask

    // A positive and the following negative peak (or the reverse) give one
    // amplitude estimate, which cancels the decaying offset that the high-pass
    // leaves after each enable.
    task automatic track(input bit [1:0] tracker, input real time_s, input real value);
        bit peak;
        real last, older;
        peak = 1'b0;
        last = last_output[tracker];
        older = older_output[tracker];
        if (outputs_seen[tracker] >= 2) begin
            if (last > 0.0 && last > older && last >= value) begin
                positive_peak[tracker] = last;
                positive_time[tracker] = time_s - TIME_STEP_S;
                positive_seen[tracker] = 1'b1;
                peak = 1'b1;
            end
            if (last < 0.0 && last < older && last <= value) begin
                negative_peak[tracker] = last;
                negative_time[tracker] = time_s - TIME_STEP_S;
                negative_seen[tracker] = 1'b1;
                peak = 1'b1;
            end
        end
        if (peak && positive_seen[tracker] && negative_seen[tracker]) begin
            if (estimate_count[tracker] >= MAX_ESTIMATES)
                $fatal(1, "lna_check: more than %0d amplitude estimates", MAX_ESTIMATES);
            estimate_value[tracker][estimate_count[tracker]] =
                (positive_peak[tracker] - negative_peak[tracker]) / 2.0;
            estimate_time[tracker][estimate_count[tracker]] =
                (positive_time[tracker] + negative_time[tracker]) / 2.0;
            estimate_count[tracker] = estimate_count[tracker] + 1;
        end
        older_output[tracker] = last;
        last_output[tracker] = value;
        outputs_seen[tracker] = outputs_seen[tracker] + 1;
    endtask

    // Settling ends where the estimates last enter the 1 dB band around the
    // final amplitude, interpolated between two of them. The last estimate
    // stands for the final amplitude unless one is given.
    task automatic settle_interval(input bit [1:0] tracker, input real final_given);
        real final_value, low, high, crossing;
        real value_before, value_after, time_before, time_after;
        integer index;
        if (estimate_count[tracker] < 2 || settle_count[tracker] >= INTERVALS) begin
            $display("settling             FAIL interval from %g s holds %0d estimates",
                     start_time[tracker], estimate_count[tracker]);
            failures = failures + 1;
        end else begin
            final_value = (final_given > 0.0) ? final_given
                        : estimate_value[tracker][estimate_count[tracker] - 1];
            low = final_value * ONE_DB_DOWN;
            high = final_value / ONE_DB_DOWN;
            index = estimate_count[tracker] - 1;
            while (index > 0 && estimate_value[tracker][index - 1] >= low
                   && estimate_value[tracker][index - 1] <= high)
                index = index - 1;
            if (index == 0) begin
                crossing = estimate_time[tracker][0];
            end else begin
                value_before = estimate_value[tracker][index - 1];
                value_after = estimate_value[tracker][index];
                time_before = estimate_time[tracker][index - 1];
                time_after = estimate_time[tracker][index];
                if (value_before < low)
                    crossing = time_before + (low - value_before)
                             * (time_after - time_before) / (value_after - value_before);
                else
                    crossing = time_before + (value_before - high)
                             * (time_after - time_before) / (value_before - value_after);
            end
            settle_measured[tracker][settle_count[tracker]] = crossing - start_time[tracker];
            settle_count[tracker] = settle_count[tracker] + 1;
        end
    endtask

    // One range's window sums, extremes, tracker and noise statistics
    task automatic observe(input bit r, input real time_s, input bit in_window);
        if (en === 1'b1) begin
            track({1'b0, r}, time_s, tone_out[r]);
            noise_squares[r] = noise_squares[r] + noisy_out[r] * noisy_out[r];
            noise_count[r] = noise_count[r] + 1;
            if (noise_previous_valid) begin
                noise_lags[r] = noise_lags[r] + noisy_out[r] * noise_previous[r];
                lag_count[r] = lag_count[r] + 1;
            end
            noise_previous[r] = noisy_out[r];
        end

        if (in_window) begin
            accumulate(r, TONE_IN, cosines[0], sines[0], tone_in[r]);
            accumulate(r, TONE_OUT, cosines[0], sines[0], tone_out[r]);
            accumulate(r, PAIR_IN, cosines[1], sines[1], pair_in[r]);
            accumulate(r, PAIR_LOW, cosines[1], sines[1], pair_out[r]);
            accumulate(r, PAIR_HIGH, cosines[2], sines[2], pair_out[r]);
            accumulate(r, PRODUCT_LOW, cosines[3], sines[3], pair_out[r]);
            accumulate(r, PRODUCT_HIGH, cosines[4], sines[4], pair_out[r]);
            if (overdrive_out[r] > overdrive_highest[r])
                overdrive_highest[r] = overdrive_out[r];
            if (overdrive_out[r] < overdrive_lowest[r])
                overdrive_lowest[r] = overdrive_out[r];
            if (overdrive_in[r] > 0.999 * iip3_of(r) && overdrive_out[r] < crest_lowest[r])
                crest_lowest[r] = overdrive_out[r];
            if (overdrive_in[r] < -0.999 * iip3_of(r) && overdrive_out[r] > trough_highest[r])
                trough_highest[r] = overdrive_out[r];
        end
    endtask

    // Input, output and expected amplitude of the toggled model in one window
    task automatic observe_toggled(input bit [1:0] window, input real time_s);
        real phase, share;
        phase = 2.0 * PI * F_TONE * time_s;
        toggle_cosine[window][0] = toggle_cosine[window][0] + toggle_in * $cos(phase);
        toggle_sine[window][0] = toggle_sine[window][0] + toggle_in * $sin(phase);
        toggle_cosine[window][1] = toggle_cosine[window][1] + toggle_out * $cos(phase);
        toggle_sine[window][1] = toggle_sine[window][1] + toggle_out * $sin(phase);
        case (window)
            2'd0: share = share_after(0.0, 1.0, time_s - seen(down_time));
            2'd1: share = share_after(up_from, 0.0, time_s - seen(up_time));
            default: share = 1.0;
        endcase
        toggle_expected[window] = toggle_expected[window] + 10.0 ** (tone_gain_db(share) / 20.0);
    endtask

    task automatic record(input integer sample);
        real time_s;
        bit in_window;
        time_s = sample * TIME_STEP_S;

        noisy_out[0] = range[0].noisy_rfout;
        noisy_out[1] = range[1].noisy_rfout;
        tone_out[0] = range[0].tone_rfout;
        tone_out[1] = range[1].tone_rfout;
        pair_out[0] = range[0].pair_rfout;
        pair_out[1] = range[1].pair_rfout;
        overdrive_out[0] = range[0].overdrive_rfout;
        overdrive_out[1] = range[1].overdrive_rfout;
        check_sample(time_s, en, range[0].noisy_rfout, range[0].noisy_idd);
        check_sample(time_s, en, range[1].noisy_rfout, range[1].noisy_idd);
        check_sample(time_s, en, range[0].tone_rfout, range[0].tone_idd);
        check_sample(time_s, en, range[1].tone_rfout, range[1].tone_idd);
        check_sample(time_s, en, range[0].pair_rfout, range[0].pair_idd);
        check_sample(time_s, en, range[1].pair_rfout, range[1].pair_idd);
        check_sample(time_s, en, range[0].overdrive_rfout, range[0].overdrive_idd);
        check_sample(time_s, en, range[1].overdrive_rfout, range[1].overdrive_idd);
        check_sample(time_s, toggle_en, toggle_out, toggle_idd);

        // Edges as the models saw them
        if (en === 1'b1 && en_previous !== 1'b1) begin
            restart_tracker(2'd0, time_s);
            restart_tracker(2'd1, time_s);
        end
        // Only the two long intervals are judged. The short pulses between
        // them exercise the restart and en at X and Z.
        if (en !== 1'b1 && en_previous === 1'b1
            && (distance(time_s - FALL_FIRST_S) <= TIME_STEP_S
                || distance(time_s - FALL_SECOND_S) <= TIME_STEP_S)) begin
            settle_interval(2'd0, 0.0);
            settle_interval(2'd1, 0.0);
        end
        en_previous = en;

        // Every event of the toggled model closes one interval
        if (toggle_en === 1'b1 && toggle_en_previous !== 1'b1) begin
            restart_tracker(TOGGLED, time_s);
        end else if (toggle_en === 1'b1 && toggle_low !== toggle_low_previous) begin
            settle_interval(TOGGLED, toggle_final(settle_count[TOGGLED]));
            restart_tracker(TOGGLED, time_s);
        end else if (toggle_en !== 1'b1 && toggle_en_previous === 1'b1) begin
            settle_interval(TOGGLED, toggle_final(settle_count[TOGGLED]));
        end
        toggle_en_previous = toggle_en;
        toggle_low_previous = toggle_low;

        in_window = sample >= window_end - window_samples && sample < window_end;
        if (in_window) begin
            for (int channel = 0; channel < 5; channel = channel + 1) begin
                cosines[channel] = $cos(2.0 * PI * window_frequency(channel) * time_s);
                sines[channel] = $sin(2.0 * PI * window_frequency(channel) * time_s);
            end
        end
        observe(1'b0, time_s, in_window);
        observe(1'b1, time_s, in_window);
        noise_previous_valid = (en === 1'b1);

        if (toggle_en === 1'b1)
            track(TOGGLED, time_s, toggle_out);
        for (bit [1:0] window = 0; window < 3; window = window + 1) begin
            if (sample >= toggle_window_end[window] - toggle_window_samples
                && sample < toggle_window_end[window])
                observe_toggled(window, time_s);
        end
    endtask

    task automatic report_range(input bit r, input string prefix);
        real shape, tone_gain, small_signal, low_product, high_product, compression;
        real density, correlation, clamp, iip3, pair;
        bit [1:0] tracker;
        tracker = {1'b0, r};
        iip3 = iip3_of(r);
        pair = PAIR_SHARE * iip3;
        shape = high_pass_gain(F_TONE)
              * low_pass_gain(F_TONE, (r == 0) ? F_HIGH_HZ : F_HIGH_LOW_HZ);

        // Gain at 600 MHz
        tone_gain = amplitude(r, TONE_OUT) / amplitude(r, TONE_IN);
        verdict({prefix, "gain_600m"}, 20.0 * $log10(tone_gain),
                gain_db_of(r) + 20.0 * $log10(shape), 0.02, "dB");

        // Intercept against the small-signal gain, both products
        small_signal = tone_gain / shape;
        low_product = amplitude(r, PRODUCT_LOW) / low_pass_gain(2.0 * F_PAIR_LOW - F_PAIR_HIGH,
            (r == 0) ? F_HIGH_HZ : F_HIGH_LOW_HZ);
        high_product = amplitude(r, PRODUCT_HIGH) / low_pass_gain(2.0 * F_PAIR_HIGH - F_PAIR_LOW,
            (r == 0) ? F_HIGH_HZ : F_HIGH_LOW_HZ);
        verdict({prefix, "iip3_low"}, pair * $sqrt(small_signal * pair / low_product),
                iip3, 0.01 * iip3, "V");
        verdict({prefix, "iip3_high"}, pair * $sqrt(small_signal * pair / high_product),
                iip3, 0.01 * iip3, "V");

        // A compressive cubic loses 3 (A / IIP3)^2 of the tone
        compression = amplitude(r, PAIR_LOW)
                    / (amplitude(r, PAIR_IN) * small_signal * high_pass_gain(F_PAIR_LOW)
                       * low_pass_gain(F_PAIR_LOW, (r == 0) ? F_HIGH_HZ : F_HIGH_LOW_HZ));
        verdict({prefix, "compression"}, compression, COMPRESSION, 0.003, "ratio");

        // Clamp holds the peak of the cubic and stays there
        clamp = 10.0 ** (gain_db_of(r) / 20.0) * iip3 / 3.0;
        verdict({prefix, "clamp_highest"}, overdrive_highest[r], clamp, 0.002 * clamp, "V");
        verdict({prefix, "clamp_crest"}, crest_lowest[r], clamp, 0.002 * clamp, "V");
        verdict({prefix, "clamp_lowest"}, overdrive_lowest[r], -clamp, 0.002 * clamp, "V");
        verdict({prefix, "clamp_trough"}, trough_highest[r], -clamp, 0.002 * clamp, "V");

        // Settling after the first rise and after the toggles
        if (settle_count[tracker] != 2) begin
            $display("%-20s FAIL %0d of 2 intervals measured", {prefix, "settling"},
                     settle_count[tracker]);
            failures = failures + 1;
        end else begin
            verdict({prefix, "settle_first"}, settle_measured[tracker][0], SETTLE_S, 0.2e-9, "s");
            verdict({prefix, "settle_restart"}, settle_measured[tracker][1], SETTLE_S, 0.2e-9, "s");
        end

        // Output noise, white at the given density
        if (noise_count[r] < 1000 || lag_count[r] < 1000) begin
            $display("%-20s FAIL %0d samples", {prefix, "noise"}, noise_count[r]);
            failures = failures + 1;
        end else if (noise_of(r) == 0.0) begin
            verdict({prefix, "noise_density"}, $sqrt(noise_squares[r] / noise_count[r]),
                    0.0, 0.0, "V/rtHz");
        end else begin
            density = $sqrt(noise_squares[r] / noise_count[r] * 2.0 * TIME_STEP_S);
            correlation = (noise_lags[r] / lag_count[r]) / (noise_squares[r] / noise_count[r]);
            verdict({prefix, "noise_density"}, density, noise_of(r), 0.02 * noise_of(r),
                    "V/rtHz");
            verdict({prefix, "noise_lag_one"}, correlation, 0.0, 0.02, "ratio");
        end
    endtask

    // Mean expected gain over a window of the toggled model
    function automatic real expected_gain_db(input bit [1:0] window);
        return 20.0 * $log10(toggle_expected[window] / toggle_window_samples);
    endfunction

    task automatic report;
        $display("parameters GAIN_DB %g F_LOW_HZ %g F_HIGH_HZ %g IIP3_V %g NOISE_V_RTHZ %g",
                 GAIN_DB, F_LOW_HZ, F_HIGH_HZ, IIP3_V, NOISE_V_RTHZ);
        $display("parameters GAIN_LOW_DB %g F_HIGH_LOW_HZ %g IIP3_LOW_V %g NOISE_LOW_V_RTHZ %g",
                 GAIN_LOW_DB, F_HIGH_LOW_HZ, IIP3_LOW_V, NOISE_LOW_V_RTHZ);
        $display("parameters DELAY_S %g TAU_S %g RANGE_DELAY_S %g RANGE_JUMP %g RANGE_TAU_S %g",
                 DELAY_S, TAU_S, RANGE_DELAY_S, RANGE_JUMP, RANGE_TAU_S);
        $display("parameters IDD_ON_A %g IDD_OFF_A %g TIME_STEP_S %g SEED %0d",
                 IDD_ON_A, IDD_OFF_A, TIME_STEP_S, SEED);

        count("finite", not_finite);
        count("disabled_zero", not_zero);
        count("supply", wrong_supply);

        report_range(1'b0, "");
        report_range(1'b1, "low_");

        // Toggled model, down and up with en high, then raised while en is low
        if (settle_count[TOGGLED] != INTERVALS) begin
            $display("range_settling       FAIL %0d of %0d intervals measured",
                     settle_count[TOGGLED], INTERVALS);
            failures = failures + 1;
        end else begin
            verdict("range_down_settle", settle_measured[TOGGLED][1], down_settle,
                    range_tolerance(down_settle), "s");
            verdict("range_up_settle", settle_measured[TOGGLED][2], up_settle,
                    range_tolerance(up_settle), "s");
            verdict("range_off_settle", settle_measured[TOGGLED][3], SETTLE_S, 0.2e-9, "s");
        end
        verdict("range_down_gain", toggle_gain_db(0), expected_gain_db(0), 0.02, "dB");
        verdict("range_up_gain", toggle_gain_db(1), expected_gain_db(1), 0.02, "dB");
        verdict("range_off_gain", toggle_gain_db(2), expected_gain_db(2), 0.02, "dB");
    endtask

    // First sample that the models see at or after a time
    function automatic integer sample_at(input real time_s);
        integer sample;
        sample = $rtoi(time_s / TIME_STEP_S) - 2;
        while (sample * TIME_STEP_S < time_s)
            sample = sample + 1;
        return sample;
    endfunction

    function automatic real seen(input real time_s);
        return sample_at(time_s) * TIME_STEP_S;
    endfunction

    integer sample;

    initial begin
        for (int r = 0; r < 2; r = r + 1) begin
            for (int channel = 0; channel <= PRODUCT_HIGH; channel = channel + 1) begin
                cosine_sums[r][channel] = 0.0;
                sine_sums[r][channel] = 0.0;
            end
            noise_squares[r] = 0.0;
            noise_lags[r] = 0.0;
            noise_count[r] = 0;
            lag_count[r] = 0;
            overdrive_highest[r] = -1.0e30;
            overdrive_lowest[r] = 1.0e30;
            crest_lowest[r] = 1.0e30;
            trough_highest[r] = -1.0e30;
        end
        for (int window = 0; window < 3; window = window + 1) begin
            toggle_cosine[window][0] = 0.0;
            toggle_cosine[window][1] = 0.0;
            toggle_sine[window][0] = 0.0;
            toggle_sine[window][1] = 0.0;
            toggle_expected[window] = 0.0;
        end
        for (int tracker = 0; tracker < TRACKERS; tracker = tracker + 1)
            settle_count[tracker] = 0;
        restart_tracker(2'd0, 0.0);
        restart_tracker(2'd1, 0.0);
        restart_tracker(TOGGLED, 0.0);
        noise_previous_valid = 1'b0;

        // Each window ends on the first sample that sees the next event
        window_samples = $rtoi(WINDOW_S / TIME_STEP_S + 0.5);
        window_end = sample_at(FALL_FIRST_S);
        toggle_window_samples = $rtoi(TOGGLE_WINDOW_S / TIME_STEP_S + 0.5);
        down_time = TOGGLE_RISE_S + SETTLED_S;
        down_settle = range_settle(0.0, 1.0);
        up_time = down_time + down_settle + 5e-9 + TOGGLE_WINDOW_S;
        up_from = share_after(0.0, 1.0, seen(up_time) - seen(down_time));
        up_settle = range_settle(up_from, 0.0);
        off_time = up_time + up_settle + 5e-9 + TOGGLE_WINDOW_S;
        swap_time = off_time + 10e-9;
        on_time = off_time + 20e-9;
        end_time = on_time + SETTLED_S + TOGGLE_WINDOW_S;
        stop_time = ((end_time > FALL_SECOND_S) ? end_time : FALL_SECOND_S) + 10e-9;
        toggle_window_end[0] = sample_at(up_time);
        toggle_window_end[1] = sample_at(off_time);
        toggle_window_end[2] = sample_at(end_time);

        sample = 0;
        apply(0.0);
        en_previous = 1'b0;
        toggle_en_previous = 1'b0;
        toggle_low_previous = 1'b0;

        // Read each model step half a step after it and set the inputs of
        // the next one, so that no input moves on a sampling instant.
        #(0.5 * TIME_STEP_S * UNITS_PER_SECOND);
        while (sample * TIME_STEP_S <= stop_time) begin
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
