`timescale 1ps/1fs

// Drives lna_model with one or two tones and writes its waveforms for the model bench
module lna_drive #(
`include "lna_parameters.svh"
);

    localparam real PI = 3.14159265358979323846;
    localparam real UNITS_PER_SECOND = 1e12;

    logic en, low_gain;
    real rfin, rfout, idd;

    lna_model #(`LNA_MODEL_PASS(NOISE_V_RTHZ, NOISE_LOW_V_RTHZ)) dut
        (.rfin(rfin), .en(en), .low_gain(low_gain), .rfout(rfout), .idd(idd));

    real freq1, amp1, freq2, amp2, en_rise, stop;
    real low_start, toggle1, toggle2;
    string out;
    integer file;
    integer sample;

    // Plusarg numbers, read as text so that a garbled value fails
    function automatic real number(input string name, input bit required, input real fallback);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) begin
            if (required)
                $fatal(1, "lna_drive: +%s= is missing", name);
            return fallback;
        end
        if ($sscanf(text, "%g", value) != 1 || value - value != 0.0)
            $fatal(1, "lna_drive: +%s=%s is not a number", name, text);
        if ($sscanf(text, "%g%s", value, rest) == 2)
            $fatal(1, "lna_drive: +%s=%s ends in \"%s\"", name, text, rest);
        return value;
    endfunction

    // low_gain starts at +low_gain= and flips at +toggle1= and +toggle2=
    task automatic apply(input real time_s);
        en = (time_s >= en_rise) ? 1'b1 : 1'b0;
        low_gain = (low_start != 0.0) ^ (time_s >= toggle1) ^ (time_s >= toggle2);
        rfin = amp1 * $sin(2.0 * PI * freq1 * time_s);
        if (amp2 != 0.0)
            rfin = rfin + amp2 * $sin(2.0 * PI * freq2 * time_s);
    endtask

    initial begin
        freq1 = number("freq1", 1'b1, 0.0);
        amp1 = number("amp1", 1'b1, 0.0);
        amp2 = number("amp2", 1'b0, 0.0);
        freq2 = number("freq2", amp2 != 0.0, 0.0);
        en_rise = number("en_rise", 1'b1, 0.0);
        stop = number("stop", 1'b1, 0.0);
        low_start = number("low_gain", 1'b0, 0.0);
        toggle1 = number("toggle1", $test$plusargs("toggle2="), stop + 1.0);
        toggle2 = number("toggle2", 1'b0, stop + 2.0);
        if (!$value$plusargs("out=%s", out) || out == "")
            $fatal(1, "lna_drive: +out= is missing");
        if (!(freq1 > 0.0) || (amp2 != 0.0 && !(freq2 > 0.0)))
            $fatal(1, "lna_drive: tone frequencies must be positive");
        if (amp1 < 0.0 || amp2 < 0.0)
            $fatal(1, "lna_drive: tone amplitudes must not be negative");
        if (!(en_rise >= 0.0 && stop > en_rise))
            $fatal(1, "lna_drive: need 0 <= en_rise < stop");
        if (low_start != 0.0 && low_start != 1.0)
            $fatal(1, "lna_drive: +low_gain= must be 0 or 1");
        if (!(toggle1 >= 0.0 && toggle2 > toggle1))
            $fatal(1, "lna_drive: need 0 <= toggle1 < toggle2");

        file = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "lna_drive: cannot open %s", out);

        // Rows are written half a step after each model step, then the
        // inputs of the next step are set, so that no input moves on a
        // sampling instant.
        sample = 0;
        apply(0.0);
        #(0.5 * TIME_STEP_S * UNITS_PER_SECOND);
        while (sample * TIME_STEP_S <= stop) begin
            $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %.9e",
                      sample * TIME_STEP_S, rfin, sample * TIME_STEP_S, rfout,
                      sample * TIME_STEP_S, idd);
            sample = sample + 1;
            apply(sample * TIME_STEP_S);
            #(TIME_STEP_S * UNITS_PER_SECOND);
        end
        $fclose(file);
        $finish;
    end

endmodule
