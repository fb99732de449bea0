`timescale 1ns / 1ps

// Holds the 4-bit cutoff code that every capacitor bank of the filter reads. The
// configuration interface puts a code on data and raises load for one clock, and the code
// is taken on that rising edge of clk. A low rst_n returns the code to 6, the typical
// part's code, at once, and its release passes a two-flop synchroniser, so the code
// register leaves reset only on the second rising edge of clk after rst_n rises.
module antsix_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] data,
    output logic [3:0] trim
);

    localparam logic [3:0] RESET_CODE = 4'd6;

    // Reset synchroniser
    logic [1:0] release_stages;
    logic       code_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_stages <= 2'b00;
        else
            release_stages <= {release_stages[0], 1'b1};
    end

    assign code_rst_n = release_stages[1];

    // Code register
    always_ff @(posedge clk or negedge code_rst_n) begin
        if (!code_rst_n)
            trim <= RESET_CODE;
        else if (load)
            trim <= data;
    end

endmodule
