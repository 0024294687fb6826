`timescale 1ns / 1ps

module tone_harness;

    localparam real PI = 3.14159265358979;

    real samples[];
    real interval;
    real amplitude;
    real seconds;
    real zero;
    string signal;
    int count;

    initial begin
        if (!$value$plusargs("signal=%s", signal)) $fatal(1, "no +signal");
        if (!$value$plusargs("count=%d", count)) count = 800;
        if (!$value$plusargs("interval=%f", interval)) interval = 0.5;
        zero = 0.0;
        samples = new[count];
        foreach (samples[index]) begin
            seconds = index * interval * 1e-9;
            // 12 mV at 10 MHz beside a dc level and larger tones at 20 and 100 MHz
            if (signal == "mixed")
                samples[index] = 0.3 + 0.012 * $cos(2 * PI * 10e6 * seconds + 0.7)
                    + 0.05 * $sin(2 * PI * 20e6 * seconds) + 0.08 * $sin(2 * PI * 100e6 * seconds);
            else if (signal == "sine")
                samples[index] = 2.0 * $sin(2 * PI * 10e6 * seconds);
            else if (signal == "nan")
                samples[index] = index == 5 ? zero / zero : 0.012 * $cos(2 * PI * 10e6 * seconds);
            else
                $fatal(1, "unknown signal %s", signal);
        end
        amplitude = tone::amplitude(samples, interval, 10e6);
        if (amplitude < 0.0) $fatal(1, "no amplitude from %0d samples every %g ns", count, interval);
        $display("amplitude = %.9g", amplitude);
        $finish;
    end

endmodule
