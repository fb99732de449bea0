`timescale 1ns / 1ps

// Trim register with its clock and idle bus, for d_cosim in the startup testbench
module antsix_trim_cosim (
    input  logic       rst_n,
    output logic [3:0] trim
);

    // 50 MHz clock
    logic clk = 1'b0;
    always #10 clk = ~clk;

    // The data bus differs from the reset code in every bit, so a stray load shows on every pin.
    antsix_trim_reg trim_register (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (1'b0),
        .data  (4'd9),
        .trim  (trim)
    );

endmodule
