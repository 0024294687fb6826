package tone;

    localparam real PI = 3.14159265358979;

    // amplitude at frequency_hz of samples taken every interval_ns, by a DFT over whole periods;
    // -1 where the samples are too few, hold a value that is not a number, or miss whole periods
    function automatic real amplitude(input real samples[], input real interval_ns, input real frequency_hz);
        real in_phase;
        real quadrature;
        real periods;
        real phase;

        if (samples.size() < 4 || interval_ns <= 0.0 || frequency_hz <= 0.0) return -1.0;
        periods = samples.size() * interval_ns * 1e-9 * frequency_hz;
        if (periods < 0.999 || periods - $floor(periods + 0.5) > 1e-6 || $floor(periods + 0.5) - periods > 1e-6)
            return -1.0;

        in_phase = 0.0;
        quadrature = 0.0;
        foreach (samples[i]) begin
            if (samples[i] != samples[i]) return -1.0;
            phase = 2.0 * PI * frequency_hz * i * interval_ns * 1e-9;
            in_phase += samples[i] * $cos(phase);
            quadrature += samples[i] * $sin(phase);
        end
        return 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples.size();
    endfunction

endpackage
