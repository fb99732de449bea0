`timescale 1ns / 1ps

// Known answers of the model, read at the output of its first section
module antsix_model_test_tb;

    real vin = 0.0;
    real model_out;
    real vout;
    logic [3:0] trim = 4'd6;

    antsix_filter dut (.vin(vin), .trim(trim), .vout(model_out));

    always @(dut.section_in[1]) vout = dut.section_in[1];

    `include "antsix_model_measure.svh"

    // amplitude of a harmonic of a 10 MHz tone, by correlation over 40 periods
    task automatic harmonics(input real amplitude, output real first, output real third);
        real step_s, phase, in1, qu1, in3, qu3;
        integer settle_steps, window_steps;
        step_s = dut.STEP_NS * 1.0e-9;
        settle_steps = $rtoi(200.0e-9 / step_s + 0.5);
        window_steps = $rtoi(4.0e-6 / step_s + 0.5);
        in1 = 0.0;
        qu1 = 0.0;
        in3 = 0.0;
        qu3 = 0.0;
        for (int n = 0; n < settle_steps + window_steps; n++) begin
            @(negedge dut.tick);
            phase = 2.0 * MEASURE_PI * 10.0e6 * n * step_s;
            if (n >= settle_steps) begin
                in1 += vout * $cos(phase);
                qu1 += vout * $sin(phase);
                in3 += vout * $cos(3.0 * phase);
                qu3 += vout * $sin(3.0 * phase);
            end
            vin = amplitude * $sin(phase);
        end
        first = 2.0 * $sqrt(in1 * in1 + qu1 * qu1) / window_steps;
        third = 2.0 * $sqrt(in3 * in3 + qu3 * qu3) / window_steps;
    endtask

    initial begin
        real f3db, first, third;
        #1;
        if ($test$plusargs("cutoff")) begin
            cutoff(f3db);
            $display("section_f3db_mhz = %.4f", f3db / 1.0e6);
        end
        if ($test$plusargs("hd3")) begin
            harmonics(0.2, first, third);
            $display("hd3_db = %.4f", 20.0 * $log10(third / first));
        end
        $finish;
    end

endmodule
