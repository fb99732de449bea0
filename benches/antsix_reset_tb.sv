`timescale 1ns / 1ps

// Reset test of antsix_trim_reg: the inputs are unknown until reset has been released,
// and every output must be known from 1 ns after reset is asserted at power-up.
module antsix_reset_tb;

    localparam real CLOCK_NS = 20.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic load = 1'bx;
    logic [3:0] data = 4'bx;
    logic [3:0] trim;

    integer unknown = 0;
    integer samples = 0;
    bit watching = 0;

    antsix_trim_reg register (.clk(clk), .rst_n(rst_n), .load(load), .data(data), .trim(trim));

    always #(CLOCK_NS / 2) clk = ~clk;

    // sampled every nanosecond once reset has been asserted
    always #1 if (watching) begin
        samples++;
        if ($isunknown(trim)) begin
            unknown++;
            if (unknown <= 5)
                $display("unknown output %b at %0t ns", trim, $time);
        end
    end

    initial begin
        #3.5;
        rst_n = 1'b0;
        #1;
        watching = 1;

        #(CLOCK_NS * 4);
        @(negedge clk);
        load = 1'b0;
        rst_n = 1'b1;
        #(CLOCK_NS * 4);

        @(negedge clk);
        data = 4'd10;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        data = 4'bx;
        #(CLOCK_NS * 4);

        $display("reset test: %0d samples of trim", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
