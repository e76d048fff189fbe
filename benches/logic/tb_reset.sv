`timescale 1ns/1ps
// Reset test of tsc_phase_gen from an unknown start
module tb_reset;

    localparam int PERIOD = 160;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] width;
    logic       phi1;
    logic       phi2;

    int  unknown = 0;
    int  samples = 0;
    bit  counting = 1'b0;
    bit  start_unknown;

    tsc_phase_gen generator (
        .clk   (clk),
        .rst_n (rst_n),
        .width (width),
        .phi1  (phi1),
        .phi2  (phi2)
    );

    always #125 clk = ~clk;

    // Unknown outputs
    always @(negedge clk) begin
        if (counting) begin
            samples++;
            if ($isunknown(phi1)) unknown++;
            if ($isunknown(phi2)) unknown++;
        end
    end

    initial begin
        // every flop and rst_n start unknown with the clock running
        repeat (3) @(negedge clk);
        start_unknown = $isunknown(phi1) && $isunknown(phi2);

        #37;
        rst_n = 1'b0;
        width = 5'd0;
        #1;
        counting = 1'b1;

        repeat (10) @(negedge clk);
        #60;
        rst_n = 1'b1;

        repeat (3 * PERIOD) @(negedge clk);
        #10;
        width = 5'd13;
        repeat (3 * PERIOD) @(negedge clk);

        $display("start_unknown %0d", start_unknown);
        $display("samples %0d", samples);
        $display("unknown_outputs %0d", unknown);
        $display("done");
        $finish;
    end

endmodule
