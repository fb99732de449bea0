`timescale 1ns / 1ps

// Holds the 4-bit cutoff code that every capacitor bank of the filter reads.
// The chip's configuration interface puts a code on data and raises load for one
// clock, and the code is taken on that rising edge of clk. An asynchronous reset
// returns the code to 6, the typical part's code, so an untrimmed filter starts near
// its nominal cutoff. Reset is asserted asynchronously and released in step with clk.
module antsix_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] data,
    output logic [3:0] trim
);

    localparam logic [3:0] RESET_CODE = 4'd6;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else if (load)
            trim <= data;
    end

endmodule
