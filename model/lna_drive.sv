`timescale 1ps/1fs

// Drives lna_model with one or two tones and an enable edge, and writes rfin,
// rfout and idd in ngspice wrdata layout for the model bench
module lna_drive #(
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

    real freq1, amp1, freq2, amp2, en_rise, stop;
    string out;
    integer file;
    logic en;
    real rfin, rfout, idd, now;
    longint sample;

    lna_model #(
        .GAIN_DB(GAIN_DB), .F_LOW_HZ(F_LOW_HZ), .F_HIGH_HZ(F_HIGH_HZ), .IIP3_V(IIP3_V),
        .NOISE_V_RTHZ(NOISE_V_RTHZ), .DELAY_S(DELAY_S), .TAU_S(TAU_S),
        .IDD_ON_A(IDD_ON_A), .IDD_OFF_A(IDD_OFF_A), .TIME_STEP_S(TIME_STEP_S), .SEED(SEED)
    ) model (.rfin(rfin), .en(en), .rfout(rfout), .idd(idd));

    function automatic real tone(input real time_s);
        return amp1 * $sin(2.0 * PI * freq1 * time_s) + amp2 * $sin(2.0 * PI * freq2 * time_s);
    endfunction

    // Stimulus from plusargs, every one required
    initial begin
        if (!$value$plusargs("freq1=%f", freq1) || !$value$plusargs("amp1=%f", amp1)
            || !$value$plusargs("freq2=%f", freq2) || !$value$plusargs("amp2=%f", amp2)
            || !$value$plusargs("en_rise=%f", en_rise) || !$value$plusargs("stop=%f", stop)
            || !$value$plusargs("out=%s", out))
            $fatal(1, "lna_drive: needs +freq1 +amp1 +freq2 +amp2 +en_rise +stop +out");
        file = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "lna_drive: cannot write %s", out);
        en = 1'b0;
        rfin = 0.0;
    end

    // The input is set half a step ahead of the model's samples, and each row
    // is written half a step after its sample, so no row races the model.
    initial begin
        sample = 0;
        now = 0.0;
        rfin = tone(now);
        forever begin
            #(TIME_STEP_S * UNITS_PER_SECOND / 2.0);
            en = (now + TIME_STEP_S >= en_rise);
            $fwrite(file, "%.9e %.9e %.9e %.9e %.9e %.9e\n", now, rfin, now, rfout, now, idd);
            if (now > stop) begin
                $fclose(file);
                $finish;
            end
            sample = sample + 1;
            now = sample * TIME_STEP_S;
            rfin = tone(now);
            #(TIME_STEP_S * UNITS_PER_SECOND / 2.0);
        end
    end

endmodule
