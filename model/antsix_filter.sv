`timescale 1ns / 1ps

// One section of the real-number model: a second-order low-pass in state-space form
// with a zero, followed by the real pole of the follower that drives the next section,
//   x'' = w0^2 (A w - x) - (w0/Q) x',   z = x + tz x',   tp y' + y = z,
//   w = v - c3 v^3,   v = u + n,
// where n is the section's input-referred noise. The trim code k scales f0 through the bank
// capacitance, which goes as 1/f0^2 and is quadratic in k (two banks, each linear in k), so
// 1/f0^2 is interpolated through the codes 0, 6 and 15 that the block benches measure. Q and
// the follower's pole go through the same three codes. Each code is discretized once by the
// trapezoidal rule with f0 and the pole prewarped, and the states advance on every rising edge
// of tick. The output is registered, so each section adds one step of delay and nothing else.
// A follower pole of zero time constant is no pole. A time constant under T/pi puts the pole
// above the step's Nyquist rate, where prewarping has no meaning, and it stops the simulation
// at whichever code it falls, as a negative one does.
module antsix_filter_section #(
    parameter int INDEX = 1
) (
    input  bit         tick,
    input  logic [3:0] code,
    input  real        u,
    output real        y
);

    localparam real PI = 3.14159265358979323846;

    real gain, cubic, zero_s;
    real step_s = 1.0;
    integer seed = 1;

    // x' = Ad x + Bd (w_old + w_new), Ad = (I - hM)^-1 (I + hM), Bd = (I - hM)^-1 hN,
    // with M = [0 1; -w0^2 -w0/Q] and N = [0; A w0^2]; then the pole, y' = a y + b (z_old + z_new)
    real a11[16], a12[16], a21[16], a22[16], b1[16], b2[16], pole_a[16], pole_b[16];
    real noise_sigma;

    real k11, k12, k21, k22, l1, l2, m1, m2;
    logic [3:0] loaded = 4'bx;
    real position = 0.0, velocity = 0.0, drive = 0.0, shaped = 0.0, lagged = 0.0;
    real v, w, sum, next, zeroed;

    // quadratic through the values at codes 0, 6 and 15
    function automatic real through_codes(input real at0, at6, at15, input integer k);
        return at0 * (k - 6) * (k - 15) / 90.0 - at6 * k * (k - 15) / 54.0 + at15 * k * (k - 6) / 135.0;
    endfunction

    function automatic real prewarped(input real f_hz);
        return 2.0 / step_s * $tan(PI * f_hz * step_s);
    endfunction

    task automatic configure(input real step, input integer noise_seed,
                             input real f0_code0, f0_code6, f0_code15, q_code0, q_code6, q_code15,
                             input real zero_ns, pole_code0_ns, pole_code6_ns, pole_code15_ns,
                             input real dc_gain, c3, density);
        real h, w0, q, det, capacitance, lag_s, half;
        step_s = step;
        seed = noise_seed;
        gain = dc_gain;
        cubic = c3;
        zero_s = zero_ns * 1.0e-9;

        h = 0.5 * step_s;
        for (int k = 0; k < 16; k++) begin
            capacitance = through_codes(1.0 / (f0_code0 * f0_code0), 1.0 / (f0_code6 * f0_code6),
                                        1.0 / (f0_code15 * f0_code15), k);
            w0 = prewarped(1.0 / $sqrt(capacitance));
            q = through_codes(q_code0, q_code6, q_code15, k);
            det = 1.0 + h * w0 / q + h * h * w0 * w0;
            a11[k] = (1.0 + h * w0 / q - h * h * w0 * w0) / det;
            a12[k] = 2.0 * h / det;
            a21[k] = -2.0 * h * w0 * w0 / det;
            a22[k] = (1.0 - h * w0 / q - h * h * w0 * w0) / det;
            b1[k] = h * h * gain * w0 * w0 / det;
            b2[k] = h * gain * w0 * w0 / det;

            lag_s = through_codes(pole_code0_ns, pole_code6_ns, pole_code15_ns, k) * 1.0e-9;
            if (lag_s < 0)
                $fatal(1, "antsix_filter model: section%0d's follower pole is %g ns at code %0d, below zero",
                       INDEX, lag_s * 1.0e9, k);
            if (lag_s > 0 && lag_s < step_s / PI)
                $fatal(1, "antsix_filter model: section%0d's follower pole of %g ns at code %0d is under T/pi = %.4f ns, above the model's Nyquist rate (0 is no pole)",
                       INDEX, lag_s * 1.0e9, k, step_s / PI * 1.0e9);
            if (lag_s > 0) begin
                half = $tan(step_s / (2.0 * lag_s));
                pole_a[k] = (1.0 - half) / (1.0 + half);
                pole_b[k] = half / (1.0 + half);
            end else begin
                pole_a[k] = 0.0;
                pole_b[k] = -1.0;
            end
        end

        // White noise of density e held over a step T has a sigma of e / sqrt(2T).
        // $dist_normal returns an integer, so it is drawn in millionths.
        noise_sigma = density / $sqrt(2.0 * step_s) * 1.0e-6;
    endtask

    // Starts at the settled output for a constant input u0.
    task automatic settle(input real u0);
        drive = u0 - cubic * u0 * u0 * u0;
        position = gain * drive;
        velocity = 0.0;
        shaped = position;
        lagged = position;
        y = position;
    endtask

    always @(posedge tick) begin
        if (code !== loaded) begin
            loaded = code;
            k11 = a11[code];
            k12 = a12[code];
            k21 = a21[code];
            k22 = a22[code];
            l1 = b1[code];
            l2 = b2[code];
            m1 = pole_a[code];
            m2 = pole_b[code];
        end

        v = u;
        if (noise_sigma != 0)
            v = v + noise_sigma * $dist_normal(seed, 0, 1000000);
        w = v - cubic * v * v * v;
        sum = drive + w;
        next = k11 * position + k12 * velocity + l1 * sum;
        velocity = k21 * position + k22 * velocity + l2 * sum;
        position = next;
        drive = w;

        zeroed = position + zero_s * velocity;
        if (m2 < 0)
            lagged = zeroed;
        else
            lagged = m1 * lagged + m2 * (shaped + zeroed);
        shaped = zeroed;
        y <= lagged;
    end

endmodule


// Real-number model of the antsix cascade, for records too long for the transistors: three
// sections and the output buffer, a gain with one real pole. The parameters are fitted per
// corner from the block benches and read at time zero from the file named by
// +antsix_params=FILE, one "name value" pair a line. Noise is an estimate from .noise, white at
// each section input, drawn from +antsix_seed=N, and +antsix_noiseless turns it off. A missing, garbled or incomplete file stops
// the simulation with $fatal.
module antsix_filter (
    input  real        vin,
    input  logic [3:0] trim,
    output real        vout
);

    localparam real STEP_NS = 0.125;
    localparam real PI = 3.14159265358979323846;
    localparam int SECTIONS = 3;
    localparam int PER_SECTION = 13;

    bit tick = 0;
    real section_in[SECTIONS + 1];
    real parameters[SECTIONS][PER_SECTION];
    real buffer_gain, buffer_pole_hz;
    real buffer_a, buffer_b, buffer_in, buffer_out;
    string names[PER_SECTION];
    integer times[SECTIONS][PER_SECTION];
    integer times_buffer[2];


    assign section_in[0] = vin;

    genvar g;
    for (g = 0; g < SECTIONS; g++) begin : section
        antsix_filter_section #(.INDEX(g + 1)) stage (
            .tick(tick), .code(trim), .u(section_in[g]), .y(section_in[g + 1])
        );
    end

    // parameter file

    task automatic fail(input string message);
        $fatal(1, "antsix_filter model: %s", message);
    endtask

    function automatic bit finite(input real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    task automatic read_parameters(input string path);
        integer file, fields, line_number;
        string line, name, extra;
        real value;
        bit known;

        names = '{"f0_code0_hz", "f0_code6_hz", "f0_code15_hz", "q_code0", "q_code6", "q_code15", "zero_ns",
                  "pole_code0_ns", "pole_code6_ns", "pole_code15_ns", "gain", "cubic", "noise_density"};
        for (int s = 0; s < SECTIONS; s++)
            for (int p = 0; p < PER_SECTION; p++)
                times[s][p] = 0;
        times_buffer = '{0, 0};

        file = $fopen(path, "r");
        if (file == 0)
            fail($sformatf("parameter file \"%s\" can't be read", path));
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            // A third field is looked for in a scan of its own, because $sscanf in Verilator
            // returns -1 when the line ends before the last conversion.
            fields = $sscanf(line, "%s %g", name, value);
            if (fields == 2 && $sscanf(line, "%s %g %s", name, value, extra) == 3)
                fields = 3;
            if (fields != 2)
                fail($sformatf("%s line %0d is not a name and a number", path, line_number));
            if (!finite(value))
                fail($sformatf("%s line %0d: %s is not finite", path, line_number, name));

            known = 0;
            for (int s = 0; s < SECTIONS; s++)
                for (int p = 0; p < PER_SECTION; p++)
                    if (name == $sformatf("section%0d_%s", s + 1, names[p])) begin
                        parameters[s][p] = value;
                        times[s][p]++;
                        known = 1;
                    end
            if (name == "buffer_gain") begin
                buffer_gain = value;
                times_buffer[0]++;
                known = 1;
            end
            if (name == "buffer_pole_hz") begin
                buffer_pole_hz = value;
                times_buffer[1]++;
                known = 1;
            end
            if (!known)
                fail($sformatf("%s line %0d: unknown parameter %s", path, line_number, name));
        end
        $fclose(file);

        for (int s = 0; s < SECTIONS; s++)
            for (int p = 0; p < PER_SECTION; p++)
                if (times[s][p] != 1)
                    fail($sformatf("%s gives section%0d_%s %0d times", path, s + 1, names[p], times[s][p]));
        if (times_buffer[0] != 1 || times_buffer[1] != 1)
            fail($sformatf("%s must give buffer_gain and buffer_pole_hz once each", path));
        // The prewarped step holds f0 only well below half the step rate.
        for (int s = 0; s < SECTIONS; s++) begin
            for (int p = 0; p < PER_SECTION; p++)
                if ((p < 6 && (parameters[s][p] <= 0 || parameters[s][p] > 0.25e9 / STEP_NS))
                        || (p >= 6 && p < 10 && parameters[s][p] < 0) || (p == 12 && parameters[s][p] < 0))
                    fail($sformatf("%s: section%0d_%s is out of its range", path, s + 1, names[p]));
        end
        if (buffer_pole_hz <= 0 || buffer_pole_hz > 0.45e9 / STEP_NS)
            fail($sformatf("%s: buffer_pole_hz is out of its range", path));
    endtask

    // output buffer, trapezoidal with its pole prewarped
    task automatic configure_buffer();
        real half;
        half = $tan(PI * buffer_pole_hz * STEP_NS * 1.0e-9);
        buffer_a = (1.0 - half) / (1.0 + half);
        buffer_b = half * buffer_gain / (1.0 + half);
    endtask

    always @(posedge tick) begin
        buffer_out = buffer_a * buffer_out + buffer_b * (buffer_in + section_in[SECTIONS]);
        buffer_in = section_in[SECTIONS];
        vout <= buffer_out;
    end

    initial begin
        string path;
        integer seed;
        real level;

        if (!$value$plusargs("antsix_params=%s", path))
            fail("no parameter file; give +antsix_params=FILE");
        if (!$value$plusargs("antsix_seed=%d", seed))
            seed = 1;
        read_parameters(path);
        if ($test$plusargs("antsix_noiseless"))
            for (int s = 0; s < SECTIONS; s++)
                parameters[s][12] = 0.0;
        section[0].stage.configure(STEP_NS * 1.0e-9, seed,
            parameters[0][0], parameters[0][1], parameters[0][2], parameters[0][3], parameters[0][4], parameters[0][5],
            parameters[0][6], parameters[0][7], parameters[0][8], parameters[0][9], parameters[0][10], parameters[0][11], parameters[0][12]);
        section[1].stage.configure(STEP_NS * 1.0e-9, seed + 1,
            parameters[1][0], parameters[1][1], parameters[1][2], parameters[1][3], parameters[1][4], parameters[1][5],
            parameters[1][6], parameters[1][7], parameters[1][8], parameters[1][9], parameters[1][10], parameters[1][11], parameters[1][12]);
        section[2].stage.configure(STEP_NS * 1.0e-9, seed + 2,
            parameters[2][0], parameters[2][1], parameters[2][2], parameters[2][3], parameters[2][4], parameters[2][5],
            parameters[2][6], parameters[2][7], parameters[2][8], parameters[2][9], parameters[2][10], parameters[2][11], parameters[2][12]);
        configure_buffer();

        // start settled at the input's first value
        #0;
        level = vin;
        section[0].stage.settle(level);
        level = section[0].stage.position;
        section[1].stage.settle(level);
        level = section[1].stage.position;
        section[2].stage.settle(level);
        level = section[2].stage.position;
        buffer_in = level;
        buffer_out = buffer_gain * level;
        vout = buffer_out;

        forever begin
            #(STEP_NS / 2) tick = 1;
            #(STEP_NS / 2) tick = 0;
        end
    end

endmodule
