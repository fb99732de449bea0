`timescale 1ns / 1ps

// Reset testbench of antsix_trim_reg: power-up with unknown inputs, then reset asserted and
// released at many phases of clk
module antsix_reset_tb;

    localparam real CLOCK_NS = 20.0;
    localparam real SWEEP_STEP_NS = 0.25;
    localparam integer RANDOM_PHASES = 8;
    localparam integer SHOWN_FAILURES = 20;
    localparam logic [3:0] RESET_CODE = 4'd6;
    localparam logic [3:0] HELD_CODE = 4'd9;      // differs from the reset code in every bit

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic load = 1'bx;
    logic [3:0] data = 4'bx;
    logic [3:0] trim;

    integer unknown = 0;
    integer samples = 0;
    integer failures = 0;
    integer checks = 0;
    integer phases = 0;
    integer slips = 0;
    bit watching = 0;
    bit holding = 0;
    int unsigned seed = 32'd20250;

    antsix_trim_reg register (.clk(clk), .rst_n(rst_n), .load(load), .data(data), .trim(trim));

    always #(CLOCK_NS / 2) clk = ~clk;

    // sampled every 0.25 ns once reset has been asserted
    always #0.25 if (watching) begin
        samples++;
        if ($isunknown(trim)) begin
            unknown++;
            if (unknown <= 5)
                $display("unknown output %b at %0t ns", trim, $time);
        end
        if (holding && trim !== RESET_CODE)
            slips++;
    end

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("FAIL at %.3f ns: %s", $realtime, message);
        end
    endtask

    // Reset is asserted and released at the same phase after a rising edge, with load high
    // and a code on data all through, so a release that passes the synchroniser too early
    // shows as a load. A release exactly on an edge may count that edge or not.
    task automatic release_case(input real phase, input logic [3:0] next_code);
        bit on_edge;
        on_edge = (phase == 0.0);

        // assertion
        @(posedge clk);
        #(phase);
        rst_n = 1'b0;
        #0.1;
        check(trim === RESET_CODE, $sformatf("code %b 0.1 ns after reset at %.3f ns past the edge", trim, phase));
        data = HELD_CODE;
        load = 1'b1;
        slips = 0;
        holding = 1'b1;

        // release over two rising edges
        repeat (2) @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        if (on_edge) begin
            holding = 1'b0;
            #1;
            check(trim === RESET_CODE || trim === HELD_CODE,
                  $sformatf("code %b after the second edge past a release on an edge", trim));
            #(CLOCK_NS - 1);
        end else begin
            #(CLOCK_NS - 1);
            holding = 1'b0;
            #1;
        end
        check(slips == 0, $sformatf("code left %0d in %0d samples before the release at %.3f ns had passed two edges",
                                    RESET_CODE, slips, phase));
        #1;
        check(trim === HELD_CODE, $sformatf("code %b 1 ns after the third edge past the release at %.3f ns", trim, phase));

        // first write after reset
        #(CLOCK_NS / 4 - 1);
        data = next_code;
        #(CLOCK_NS * 3 / 4 - 1);
        check(trim === HELD_CODE, $sformatf("code %b 1 ns before the edge that loads %0d", trim, next_code));
        #2;
        check(trim === next_code, $sformatf("code %b 1 ns after the edge that loads %0d", trim, next_code));
        #(CLOCK_NS / 4 - 1);
        load = 1'b0;
        data = ~next_code;
        #(CLOCK_NS);
        check(trim === next_code, $sformatf("code %b changed without load from %0d", trim, next_code));

        phases++;
    endtask

    function automatic logic [3:0] loaded_code();
        logic [3:0] code;
        do
            code = $urandom % 16;
        while (code == RESET_CODE || code == HELD_CODE);
        return code;
    endfunction

    initial begin
        void'($urandom(seed));

        // power-up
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
        check(trim === 4'd10, $sformatf("code %b after loading 10 past the power-up reset", trim));

        // release phases, a sweep over one period and a few at random
        for (int step = 0; step * SWEEP_STEP_NS < CLOCK_NS; step++)
            release_case(step * SWEEP_STEP_NS, loaded_code());
        repeat (RANDOM_PHASES)
            release_case(($urandom % 20000) / 1000.0, loaded_code());

        $display("release_phases = %0d", phases);
        $display("samples = %0d", samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
