`timescale 1ns/1ps

// Drives the model with the bench fixture's clock and writes one held sample a period.
// Phase 2 starts 1 us after phase 1 ends and ends at 39 us. The input changes at 21 us,
// in phase 2, and each sample is read at 30 us.
// The phase-1 width comes from a plusarg and is checked to be non-zero before use.
/* verilator lint_off ZERODLY */
module tb_step;

    localparam real PERIOD = 40000.0;
    localparam real NON_OVERLAP = 1000.0;
    localparam real PHASE2_END = 39000.0;
    localparam real CHANGE_AT = 21000.0;
    localparam real SAMPLE_AT = 30000.0;

    logic phi1 = 1'b0;
    logic phi2 = 1'b0;
    real  x = 0.0;
    real  y;
    real  phase1 = 2000.0;

    tsc_biquad model (.phi1(phi1), .phi2(phi2), .x(x), .y(y));

    initial begin
        string stimulus_path, output_path, line;
        int    stimulus, result, periods;
        real   drive[$];
        real   value;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("output=%s", output_path))
            $fatal(1, "tb_step: +stimulus=FILE and +output=FILE are required");
        void'($value$plusargs("phase1_ns=%f", phase1));
        if (phase1 <= 0.0 || phase1 + NON_OVERLAP >= CHANGE_AT)
            $fatal(1, "tb_step: a phase 1 of %f ns does not fit before phase 2", phase1);

        // one input value a period, volts about vcm
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "tb_step: cannot open %s", stimulus_path);
        while (!$feof(stimulus)) begin
            line = "";
            void'($fgets(line, stimulus));
            if (line.len() == 0 || line == "\n")
                continue;
            if ($sscanf(line, "%f", value) != 1)
                $fatal(1, "tb_step: %s holds a line that is not a number: %s", stimulus_path, line);
            drive.push_back(value);
        end
        $fclose(stimulus);
        periods = drive.size();
        if (periods == 0)
            $fatal(1, "tb_step: %s is empty", stimulus_path);

        result = $fopen(output_path, "w");
        if (result == 0)
            $fatal(1, "tb_step: cannot write %s", output_path);

        // one clock period for each input value
        x = drive[0];
        for (int period = 0; period < periods; period++) begin
            phi1 = 1'b1;
            #(phase1) phi1 = 1'b0;
            #(NON_OVERLAP) phi2 = 1'b1;
            #(CHANGE_AT - phase1 - NON_OVERLAP);
            if (period + 1 < periods)
                x = drive[period + 1];
            #(SAMPLE_AT - CHANGE_AT) $fwrite(result, "%.12e\n", y);
            #(PHASE2_END - SAMPLE_AT) phi2 = 1'b0;
            #(PERIOD - PHASE2_END);
        end
        $fclose(result);
        $finish;
    end

endmodule
/* verilator lint_on ZERODLY */
