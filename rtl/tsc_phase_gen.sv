// Two-phase non-overlapping clock for the TSC biquad.
// A counter divides the 4 MHz master clock by 160 into the 25 kHz sample period.
// Phase 1 is high for the first `width` cycles of each period, and phase 2 starts 4 cycles
// after it ends and stops 4 cycles before the next period, both straight from flops.
// The width is taken only at the period boundary, so a change never cuts a phase short.
module tsc_phase_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] width,
    output logic       phi1,
    output logic       phi2
);

    localparam int unsigned PERIOD        = 160;
    localparam int unsigned NONOVERLAP    = 4;
    localparam logic [4:0]  DEFAULT_WIDTH = 5'd8;

    logic [1:0] release_sync;
    logic       running;
    logic [7:0] count;
    logic [7:0] count_next;
    logic [4:0] active_width;
    logic [4:0] width_next;
    logic       boundary;

    // Reset release
    // rst_n clears every flop at once, but the counter starts two edges after release,
    // so a release close to a clock edge can never start the flops apart.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // Next period position
    assign boundary   = (count == 8'(PERIOD - 1));
    assign count_next = boundary ? 8'd0 : count + 8'd1;

    // Width for the coming cycle
    // The width bus is sampled without a synchronizer, so it must come from the clk domain.
    assign width_next = !boundary ? active_width
                      : (width == 5'd0) ? DEFAULT_WIDTH : width;

    // Counter and phases
    // Reset parks the counter on the last cycle, so the first period opens with phase 1.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count        <= 8'(PERIOD - 1);
            active_width <= DEFAULT_WIDTH;
            phi1         <= 1'b0;
            phi2         <= 1'b0;
        end else if (running) begin
            count        <= count_next;
            active_width <= width_next;
            phi1         <= count_next < {3'd0, width_next};
            phi2         <= count_next >= {3'd0, width_next} + 8'(NONOVERLAP)
                         && count_next < 8'(PERIOD - NONOVERLAP);
        end
    end

endmodule
