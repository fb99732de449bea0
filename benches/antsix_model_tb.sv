`timescale 1ns / 1ps

// Testbench of the model bench: the cutoff at every code, then SNDR against input level
// from records of 65536 samples at the ADC's 1 GS/s.
module antsix_model_tb;

    real vin = 0.0;
    real vout;
    logic [3:0] trim = 4'd6;

    antsix_filter dut (.vin(vin), .trim(trim), .vout(vout));

    `include "antsix_model_measure.svh"

    localparam integer RECORD = 65536;
    localparam integer TONE_BIN = 2621;       // prime, so the record is coherent and every harmonic lands on its own bin
    localparam real SAMPLE_NS = 1.0;
    localparam real FULL_SCALE_V = 0.2;      // 400 mVpp differential

    // SNDR of one record, the tone's bin against every other bin but DC
    task automatic sndr(input real level_dbfs, output real sndr_db, output real rest_v);
        real amplitude, phase_step, turn_cos, turn_sin, cosine, sine, rotated;
        real bin_step, bin_cos, bin_sin, probe_cos, probe_sin, probe_rotated;
        real sum, square, in_phase, quadrature, signal, total;
        integer per_sample;

        amplitude = FULL_SCALE_V * $pow(10.0, level_dbfs / 20.0);
        per_sample = $rtoi(SAMPLE_NS / dut.STEP_NS + 0.5);
        phase_step = 2.0 * MEASURE_PI * TONE_BIN / RECORD / per_sample;
        turn_cos = $cos(phase_step);
        turn_sin = $sin(phase_step);
        bin_step = 2.0 * MEASURE_PI * TONE_BIN / RECORD;
        bin_cos = $cos(bin_step);
        bin_sin = $sin(bin_step);

        cosine = 1.0;
        sine = 0.0;
        probe_cos = 1.0;
        probe_sin = 0.0;
        sum = 0.0;
        square = 0.0;
        in_phase = 0.0;
        quadrature = 0.0;

        // 2 us to settle, then the record
        for (int n = -2000 * per_sample; n < RECORD * per_sample; n++) begin
            @(negedge dut.tick);
            if (n >= 0 && n % per_sample == 0) begin
                sum += vout;
                square += vout * vout;
                in_phase += vout * probe_cos;
                quadrature += vout * probe_sin;
                probe_rotated = probe_cos * bin_cos - probe_sin * bin_sin;
                probe_sin = probe_sin * bin_cos + probe_cos * bin_sin;
                probe_cos = probe_rotated;
            end
            vin = amplitude * sine;
            rotated = cosine * turn_cos - sine * turn_sin;
            sine = sine * turn_cos + cosine * turn_sin;
            cosine = rotated;
        end
        vin = 0.0;

        signal = 2.0 * (in_phase * in_phase + quadrature * quadrature) / RECORD / RECORD;
        total = square / RECORD - (sum / RECORD) * (sum / RECORD);
        sndr_db = 10.0 * $log10(signal / (total - signal));
        rest_v = $sqrt(total - signal);
    endtask

    initial begin
        real f3db, level, figure, best, rest;
        real levels[8];

        #1;
        if ($test$plusargs("cutoff")) begin
            for (int code = 0; code < 16; code++) begin
                trim = 4'(code);
                cutoff(f3db);
                $display("model_f3db_c%0d = %.4f", code, f3db / 1.0e6);
            end
        end

        if ($test$plusargs("sndr")) begin
            levels = '{-60.0, -40.0, -20.0, -10.0, -6.0, -3.0, -1.0, 0.0};
            trim = 6;
            best = -1.0e9;
            foreach (levels[i]) begin
                sndr(levels[i], figure, rest);
                $display("model_sndr_%0d_dbfs = %.2f", -$rtoi(levels[i]), figure);
                // the lowest level's record holds the noise alone
                if (i == 0)
                    $display("model_noise_mvrms = %.4f", 1000.0 * rest);
                if (figure > best)
                    best = figure;
            end
            $display("dr_db = %.2f", best);
        end
        $finish;
    end

endmodule
