// Measurements on the real-number model, shared by the model and logic testbenches.
// The input is updated and the output read on the falling edge of the model's tick,
// halfway between two steps of its states.

localparam real MEASURE_PI = 3.14159265358979323846;

task automatic model_steps(input integer count);
    repeat (count) @(negedge dut.tick);
endtask

// Gain of a small tone at frequency_hz, by correlation over a whole number of periods
// after the sections have settled.
task automatic tone_gain(input real frequency_hz, input real amplitude, output real gain);
    real step_s, phase_step, turn_cos, turn_sin, cosine, sine, rotated, in_phase, quadrature;
    integer settle_steps, window_steps, periods;

    step_s = dut.STEP_NS * 1.0e-9;
    phase_step = 2.0 * MEASURE_PI * frequency_hz * step_s;
    turn_cos = $cos(phase_step);
    turn_sin = $sin(phase_step);
    periods = $rtoi(300.0e-9 * frequency_hz) + 4;
    window_steps = $rtoi(periods / (frequency_hz * step_s) + 0.5);
    settle_steps = $rtoi(100.0e-9 / step_s);

    cosine = 1.0;
    sine = 0.0;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < settle_steps + window_steps; n++) begin
        @(negedge dut.tick);
        if (n >= settle_steps) begin
            in_phase += vout * cosine;
            quadrature += vout * sine;
        end
        vin = amplitude * sine;
        rotated = cosine * turn_cos - sine * turn_sin;
        sine = sine * turn_cos + cosine * turn_sin;
        cosine = rotated;
    end
    vin = 0.0;
    gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / window_steps / amplitude;
endtask

task automatic dc_gain(input real amplitude, output real gain);
    vin = amplitude;
    model_steps($rtoi(200.0e-9 / (dut.STEP_NS * 1.0e-9)));
    gain = vout / amplitude;
    vin = 0.0;
    model_steps($rtoi(100.0e-9 / (dut.STEP_NS * 1.0e-9)));
endtask

// -3 dB point against the gain at DC, by bisection between 100 and 700 MHz
task automatic cutoff(output real f3db_hz);
    real reference, gain, low, high, middle;
    dc_gain(1.0e-3, reference);
    low = 100.0e6;
    high = 700.0e6;
    repeat (16) begin
        middle = 0.5 * (low + high);
        tone_gain(middle, 1.0e-3, gain);
        if (20.0 * $log10(gain / reference) > -3.0)
            low = middle;
        else
            high = middle;
    end
    f3db_hz = 0.5 * (low + high);
endtask
