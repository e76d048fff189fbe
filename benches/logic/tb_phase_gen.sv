`timescale 1ns/1ps
// Self-checking testbench of tsc_phase_gen driving the real-number biquad model
module tb_phase_gen;

    localparam int  PERIOD      = 160;
    localparam int  NONOVERLAP  = 4;
    localparam real CLOCK_HZ    = 25.0e3;
    localparam int  SETTLE      = 4;
    localparam int  SAMPLES     = 64;
    localparam real STEP_V      = 0.01;
    localparam int  MIN_PERIODS = 250;
    localparam int  MAX_CYCLES  = 400 * PERIOD;

    // The 8-cycle fit gives the model's own k11 and k12*k21, and the other widths are predicted
    // by scaling them with tau. The leak, buffer gain and output lag of the model do not scale
    // with tau, and a leak of 0.002 a period on each integrator bends the prediction by about
    // 0.1% at 6 and 12 cycles, so 0.5% holds them with room while a factor in tau moves fc by 20%.
    localparam real FC_TOLERANCE = 0.005;

    // The default width must land within 10% of 1 kHz, where a tau or period off by a factor of
    // two lands 30% or more away.
    localparam real CENTRE_TOLERANCE = 0.10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] width = 5'd0;
    logic       phi1;
    logic       phi2;
    real        x = 0.0;
    real        y;

    int failures = 0;
    int periods_checked = 0;

    tsc_phase_gen generator (
        .clk   (clk),
        .rst_n (rst_n),
        .width (width),
        .phi1  (phi1),
        .phi2  (phi2)
    );

    tsc_biquad model (
        .phi1 (phi1),
        .phi2 (phi2),
        .x    (x),
        .y    (y)
    );

    // 4 MHz master clock
    always #125 clk = ~clk;

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
        end
    endfunction

    function automatic int effective(input logic [4:0] value);
        return (value == 5'd0) ? 8 : int'(value);
    endfunction

    // Phase monitor
    // Outputs are sampled at the falling edge, half a cycle after the flops switch. The width a
    // period must use is the input's value at the rising edge on which phase 1 starts.
    int     cycle = 0;
    int     rise1 = -1, fall1 = -1, rise2 = -1, fall2 = -1;
    int     released = -1;
    int     expected = 8;
    logic   last1 = 1'b0, last2 = 1'b0;
    logic   [4:0] width_at_edge = 5'd0;
    bit     first_period = 1'b0;

    always @(posedge clk) width_at_edge = width;

    always @(negedge clk) begin
        cycle++;
        check(!(phi1 && phi2), "phi1 and phi2 overlap");

        if (!rst_n) begin
            check(!phi1 && !phi2, "a phase is high during reset");
            rise1 = -1; fall1 = -1; rise2 = -1; fall2 = -1;
            released = -1;
        end else begin
            if (released < 0) begin
                released = cycle;
                first_period = 1'b1;
            end

            // phase 1 opens
            if (phi1 && !last1) begin
                expected = effective(width_at_edge);
                if (first_period) begin
                    check(rise2 < 0, "phase 2 came before the first phase 1 after reset");
                    check(cycle - released <= 4, $sformatf("first phase 1 came %0d cycles after reset release", cycle - released));
                    first_period = 1'b0;
                end else begin
                    check(cycle - rise1 == PERIOD, $sformatf("period of %0d cycles", cycle - rise1));
                    check(cycle - fall2 == NONOVERLAP, $sformatf("non-overlap of %0d cycles before phase 1", cycle - fall2));
                    periods_checked++;
                end
                rise1 = cycle;
            end

            // phase 1 closes
            if (!phi1 && last1) begin
                check(cycle - rise1 == expected, $sformatf("phase 1 of %0d cycles, expected %0d", cycle - rise1, expected));
                fall1 = cycle;
            end

            // phase 2 opens
            if (phi2 && !last2) begin
                check(fall1 > rise1 && rise1 >= 0, "phase 2 opened without a phase 1 before it");
                check(cycle - fall1 == NONOVERLAP, $sformatf("non-overlap of %0d cycles after phase 1", cycle - fall1));
                rise2 = cycle;
            end

            // phase 2 closes
            if (!phi2 && last2) begin
                check(cycle - rise2 == PERIOD - expected - 2 * NONOVERLAP, $sformatf("phase 2 of %0d cycles with phase 1 of %0d", cycle - rise2, expected));
                fall2 = cycle;
            end

            // a phase stuck in either state
            if (rise1 >= 0 && cycle - rise1 > PERIOD) begin
                check(1'b0, "no phase 1 for a whole period");
                rise1 = cycle;
            end
            if (released >= 0 && rise1 < 0 && cycle - released > 8) begin
                check(1'b0, "no phase 1 after reset release");
                released = cycle;
            end
        end

        last1 = phi1;
        last2 = phi2;
    end

    // Stimulus timing
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_phase1_cycles(input int count);
        @(posedge phi1);
        wait_cycles(count);
        #10;
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Centre of a fitted section: the peak of |H| for a (z^2 - 1) numerator lies where
    // cos(wT) = -a1 / (1 + a0).
    function automatic real centre(input real a1, input real a0);
        real cosine;
        cosine = -a1 / (1.0 + a0);
        if (cosine >= 1.0 || cosine <= -1.0) return -1.0;
        return CLOCK_HZ * $acos(cosine) / (2.0 * 3.14159265358979);
    endfunction

    // Held step response fit
    // The input stays constant over the record, so y[n] = p1 y[n-1] + p2 y[n-2] + p3 holds exactly,
    // with the offset and the step in p3. The 3-by-3 normal equations are solved by Cramer's rule.
    real record [SAMPLES];
    real fit_a1, fit_a0;
    bit  fit_ok;

    function automatic real determinant(input real m [3][3]);
        return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
             - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
             + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
    endfunction

    task automatic fit_record();
        real normal [3][3];
        real right [3];
        real row [3];
        real solved [3];
        real column [3][3];
        real base;

        foreach (normal[i, j]) normal[i][j] = 0.0;
        foreach (right[i]) right[i] = 0.0;
        for (int n = 2; n < SAMPLES; n++) begin
            row[0] = record[n-1];
            row[1] = record[n-2];
            row[2] = 1.0;
            for (int i = 0; i < 3; i++) begin
                right[i] += row[i] * record[n];
                for (int j = 0; j < 3; j++) normal[i][j] += row[i] * row[j];
            end
        end

        base = determinant(normal);
        fit_ok = (base != 0.0);
        for (int k = 0; k < 3 && fit_ok; k++) begin
            column = normal;
            for (int i = 0; i < 3; i++) column[i][k] = right[i];
            solved[k] = determinant(column) / base;
        end
        fit_a1 = -solved[0];
        fit_a0 = -solved[1];
    endtask

    // Record at one width
    task automatic measure(input int cycles, input real level, output real fc, output real a1, output real a0);
        width = 5'(cycles);
        @(posedge phi1);
        @(posedge phi1);
        wait_cycles(cycles + 2 * NONOVERLAP);
        #10;
        x = level;
        repeat (SETTLE) @(posedge phi1);
        for (int n = 0; n < SAMPLES; n++) begin
            @(posedge phi1);
            #1;
            record[n] = y;
        end
        fit_record();
        a1 = fit_a1;
        a0 = fit_a0;
        fc = fit_ok ? centre(fit_a1, fit_a0) : -1.0;
        check(fit_ok && fc > 0.0, $sformatf("no resonance fitted at %0d cycles", cycles));
        $display("width %0d cycles: a1 %.6f a0 %.6f fc %.3f Hz", cycles, fit_a1, fit_a0, fc);
    endtask

    // Reset in the middle of a period
    task automatic pulse_reset(input int after, input int cycles);
        wait_phase1_cycles(after);
        #27;
        rst_n = 1'b0;
        #1;
        check(!phi1 && !phi2, "a phase stayed high as reset was asserted");
        wait_cycles(cycles);
        #61;
        rst_n = 1'b1;
    endtask

    int  sweep [4] = '{8, 6, 10, 12};
    real fc_measured [4] = '{-1.0, -1.0, -1.0, -1.0};
    real a1_measured [4];
    real a0_measured [4];
    real k11, product, scale, predicted;

    initial begin
        // reset and the default width
        wait_cycles(10);
        #60;
        rst_n = 1'b1;
        repeat (3) @(posedge phi1);

        // width changes written at assorted points of the period
        wait_phase1_cycles(2);   width = 5'd12;
        wait_phase1_cycles(5);   width = 5'd1;
        wait_phase1_cycles(60);  width = 5'd31;
        wait_phase1_cycles(3);   width = 5'd5;
        wait_phase1_cycles(140); width = 5'd31;
        wait_phase1_cycles(30);  width = 5'd0;
        wait_phase1_cycles(1);   width = 5'd7;
        wait_phase1_cycles(150); width = 5'd9;
        repeat (2) @(posedge phi1);

        // reset in phase 2, then in phase 1
        pulse_reset(80, 7);
        repeat (3) @(posedge phi1);
        pulse_reset(3, 12);
        repeat (3) @(posedge phi1);

        // centre against width, stepping the input up and down
        for (int i = 0; i < 4; i++)
            measure(sweep[i], (i % 2 == 0) ? STEP_V : 0.0, fc_measured[i], a1_measured[i], a0_measured[i]);

        check(magnitude(fc_measured[0] / 1000.0 - 1.0) <= CENTRE_TOLERANCE,
              $sformatf("centre %.1f Hz at the default width", fc_measured[0]));

        // prediction from the model's own coefficients at 8 cycles
        k11 = 2.0 + a1_measured[0];
        product = a0_measured[0] - 1.0 + k11;
        for (int i = 1; i < 4; i++) begin
            scale = real'(sweep[i]) / 8.0;
            predicted = centre(k11 * scale - 2.0, 1.0 - k11 * scale + product * scale * scale);
            $display("width %0d cycles: fc %.3f Hz, predicted %.3f Hz, error %.4f %%",
                     sweep[i], fc_measured[i], predicted, 100.0 * (fc_measured[i] / predicted - 1.0));
            check(predicted > 0.0 && magnitude(fc_measured[i] / predicted - 1.0) <= FC_TOLERANCE,
                  $sformatf("centre %.2f Hz at %0d cycles against %.2f Hz predicted", fc_measured[i], sweep[i], predicted));
        end
        check(fc_measured[1] < fc_measured[0] && fc_measured[0] < fc_measured[2] && fc_measured[2] < fc_measured[3],
              "centre does not rise with the width");

        // the stimulus runs close to 300 periods, and the monitor must have judged them
        check(periods_checked >= MIN_PERIODS, $sformatf("only %0d periods checked", periods_checked));

        finish();
    end

    task automatic finish();
        for (int i = 0; i < 4; i++) $display("fc_width%0d_hz %.3f", sweep[i], fc_measured[i]);
        $display("periods_checked %0d", periods_checked);
        $display("failures %0d", failures);
        $display("done");
        $finish;
    endtask

    // Watchdog
    // A stuck phase leaves the stimulus waiting on an edge forever, so the run is bounded by count.
    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        check(1'b0, "the stimulus did not finish");
        finish();
    end

endmodule
