`timescale 1ns / 1ps

// Self-checking testbench of antsix_trim_reg around the filter's model. Every code is
// loaded through the configuration interface and read back on each side of its clock
// edge, and the model's cutoff must fall as the code rises and rise again on the way
// down, one step at a time.
module antsix_logic_tb;

    localparam real CLOCK_NS = 20.0;
    localparam logic [3:0] RESET_CODE = 4'd6;
    localparam real LARGEST_STEP = 0.063;     // the bank's step at code 0

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic load = 1'b0;
    logic [3:0] data = 4'd0;
    logic [3:0] trim;

    real vin = 0.0;
    real vout;

    integer failures = 0;
    integer checks = 0;
    real rising[16];

    antsix_trim_reg register (.clk(clk), .rst_n(rst_n), .load(load), .data(data), .trim(trim));
    antsix_filter dut (.vin(vin), .trim(trim), .vout(vout));

    `include "antsix_model_measure.svh"

    always #(CLOCK_NS / 2) clk = ~clk;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // data and load change a quarter period after a rising edge, and trim is read 1 ns
    // either side of the next rising edge, so a register that takes the code on the
    // falling edge fails.
    task automatic write_code(input logic [3:0] code);
        logic [3:0] held;
        @(posedge clk);
        #(CLOCK_NS / 4);
        held = trim;
        data = code;
        load = 1'b1;
        #(CLOCK_NS * 3 / 4 - 1);
        check(trim === held, $sformatf("code %b 1 ns before the edge that loads %0d, expected %0d", trim, code, held));
        #2;
        check(trim === code, $sformatf("code %b 1 ns after the edge that loads %0d", trim, code));
        #(CLOCK_NS / 4 - 1);
        load = 1'b0;
        data = ~code;
    endtask

    initial begin
        real f3db, previous;

        // reset
        #(CLOCK_NS * 2.3);
        check(trim === RESET_CODE, $sformatf("code %b in reset, expected %0d", trim, RESET_CODE));
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(trim === RESET_CODE, $sformatf("code %b after reset, expected %0d", trim, RESET_CODE));

        // no load, no change
        data = 4'd11;
        repeat (3) @(posedge clk);
        #1;
        check(trim === RESET_CODE, $sformatf("code %b changed without load", trim));

        // every code, upward
        for (int code = 0; code < 16; code++) begin
            write_code(code);
            cutoff(f3db);
            rising[code] = f3db;
            $display("code %2d: model cutoff %.2f MHz", code, f3db / 1.0e6);
            if (code > 0) begin
                check(f3db < previous, $sformatf("cutoff rose from code %0d to %0d", code - 1, code));
                check(previous / f3db - 1.0 < LARGEST_STEP,
                      $sformatf("cutoff step %.1f%% from code %0d to %0d", 100.0 * (previous / f3db - 1.0), code - 1, code));
            end
            previous = f3db;
        end

        // and down again
        for (int code = 14; code >= 0; code--) begin
            write_code(code);
            cutoff(f3db);
            check(f3db > previous, $sformatf("cutoff fell from code %0d to %0d", code + 1, code));
            check(f3db / rising[code] - 1.0 < 1.0e-3 && rising[code] / f3db - 1.0 < 1.0e-3,
                  $sformatf("code %0d gives %.2f MHz down and %.2f MHz up", code, f3db / 1.0e6, rising[code] / 1.0e6));
            previous = f3db;
        end

        // reset acts at once, between clock edges
        write_code(4'd13);
        @(posedge clk);
        #(CLOCK_NS / 3);
        rst_n = 1'b0;
        #1;
        check(trim === RESET_CODE, $sformatf("code %b 1 ns into a reset between edges", trim));
        #(CLOCK_NS * 2);
        rst_n = 1'b1;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
