`timescale 1ns/1ps

// Real-number model of the biquad, stepped once a clock period. Phase 1 moves the
// integrating nodes U1 and U2 by (gm x measured phase-1 width / Cint) times the held
// states, phase 2 copies U onto V through the hold buffers, and the output is the sum
// of U1 and V1 taken at the falling edge of phase 1, less its lag. Block parameters
// come from +model_params=FILE, or from the typical set below.
//
// The phases never coincide, so blocking assignments in the edge processes are safe.
/* verilator lint_off BLKSEQ */
module tsc_biquad (
    input  logic phi1,
    input  logic phi2,
    input  real  x,
    output real  y
);

    localparam int CODES = 32;
    localparam int NAMES = 17;

    // typical block parameters (tt, 27 C, 1.8 V, default code)
    int  code;
    real imaster[CODES];
    real finger_gm[CODES];
    real gm_imaster;
    real gm11, gm12, gm21;
    real cint1, cint2;
    real third_order;
    real leak1, leak2;
    real gain1, gain2;
    real offset1, offset2;
    real sum_gain_u, sum_gain_v;
    real sum_lag;
    real sum_offset;

    string required[NAMES] = '{
        "code", "gm_imaster", "gm11", "gm12", "gm21", "cint1", "cint2", "third_order",
        "leak1", "leak2", "gain1", "gain2", "offset1", "offset2",
        "sum_gain_u", "sum_gain_v", "sum_lag"
    };

    // states about vcm
    real u1, u2, v1, v2;
    real k11, k12, k21;
    real rise_time;
    real x_rise;
    bit  settled;

    initial begin
        code = 15;
        for (int index = 0; index < CODES; index++) begin
            imaster[index] = (77.0 + index) / (110.0 - index) * 1.0e-6;
            finger_gm[index] = 0.2203e-6 * ((77.0 + index) / (110.0 - index)) ** 0.6;
        end
        gm_imaster = imaster[15];
        gm11 = 4.0 * 0.2203e-6;
        gm12 = 5.0 * 0.2203e-6;
        gm21 = 6.0 * 0.2203e-6;
        cint1 = 10.0e-12;
        cint2 = 10.0e-12;
        third_order = 0.0;
        leak1 = 0.0;
        leak2 = 0.0;
        gain1 = 1.0;
        gain2 = 1.0;
        offset1 = 0.0;
        offset2 = 0.0;
        sum_gain_u = 1.0 / 3.0;
        sum_gain_v = 1.0 / 3.0;
        sum_lag = 0.0;
        sum_offset = 0.0;

        u1 = 0.0;
        u2 = 0.0;
        v1 = 0.0;
        v2 = 0.0;
        rise_time = -1.0;
        x_rise = 0.0;
        settled = 1'b0;
        y = 0.0;
        read_parameters();
    end

    // pair current with its third-order term, over gm
    function automatic real pair(input real v);
        return v + third_order * v * v * v;
    endfunction

    // Start at rest with no input, so that the buffers' offsets start no transient. The
    // third-order term is left out, because the offsets are a few millivolts.
    function automatic void rest();
        real right1, right2, base;
        right1 = -k21 * offset1;
        right2 = k11 * offset1 + k12 * offset2;
        base = -k12 * k21 * gain1 * gain2 - leak2 * (leak1 + k11 * gain1);
        if (base == 0.0)
            return;
        u1 = (-right1 * k12 * gain2 + leak2 * right2) / base;
        u2 = (k21 * gain1 * right2 + (leak1 + k11 * gain1) * right1) / base;
        v1 = gain1 * u1 + offset1;
        v2 = gain2 * u2 + offset2;
    endfunction

    // finger gm at a master current, log-log between the measured codes
    function automatic real finger_gm_at(input real current);
        int  low;
        real share;
        low = 0;
        while (low < CODES - 2 && current > imaster[low + 1])
            low++;
        share = $ln(current / imaster[low]) / $ln(imaster[low + 1] / imaster[low]);
        return finger_gm[low] * (finger_gm[low + 1] / finger_gm[low]) ** share;
    endfunction

    always @(posedge phi1) begin
        rise_time = $realtime;
        x_rise = x;
    end

    // integrate, then sample the sum
    always @(negedge phi1) begin
        real tau, scale, step1, step2, drive;
        if (rise_time >= 0.0) begin
            tau = ($realtime - rise_time) * 1.0e-9;
            scale = finger_gm_at(imaster[code]) / finger_gm_at(gm_imaster);
            k11 = gm11 * scale * tau / cint1;
            k12 = gm12 * scale * tau / cint1;
            k21 = gm21 * scale * tau / cint2;

            drive = 0.5 * (x_rise + x);
            if (!settled) begin
                rest();
                settled = 1'b1;
            end
            step1 = k11 * pair(drive - v1) - k12 * pair(v2);
            step2 = k21 * pair(v1);
            u1 = u1 * (1.0 - leak1) + step1;
            u2 = u2 * (1.0 - leak2) + step2;

            // The held output trails the ramp on U1 by sum_lag.
            y = sum_gain_u * (u1 - step1 * sum_lag / tau) + sum_gain_v * v1 + sum_offset;
        end
    end

    // hold buffers
    always @(negedge phi2) begin
        v1 = gain1 * u1 + offset1;
        v2 = gain2 * u2 + offset2;
    end

    // parameter file, one "name value" pair a line, '#' starts a comment
    task automatic read_parameters();
        string path, line, name, rest;
        int    handle, count, number;
        real   value;
        bit    seen[string];
        if (!$value$plusargs("model_params=%s", path))
            return;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "tsc_biquad: cannot open parameter file %s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            number++;
            if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#")
                continue;
            name = "";
            count = $sscanf(line, "%s %f", name, value);

            // A third field means the number did not end where it should (1.2O9e-06 reads as 1.2).
            if (count != 2 || $sscanf(line, "%s %f %s", name, value, rest) == 3)
                $fatal(1, "tsc_biquad: %s line %0d is not a name and a number: %s", path, number, line);
            if (value != value || value - value != 0.0)
                $fatal(1, "tsc_biquad: %s line %0d holds a value that is not finite", path, number);
            if (seen.exists(name))
                $fatal(1, "tsc_biquad: %s gives %s twice", path, name);
            seen[name] = 1'b1;
            assign_parameter(name, value, path);
        end
        $fclose(handle);

        // once a file is given, it must hold every parameter
        foreach (required[index])
            if (!seen.exists(required[index]))
                $fatal(1, "tsc_biquad: %s lacks %s", path, required[index]);
        for (int index = 0; index < CODES; index++)
            if (!seen.exists($sformatf("imaster_%0d", index)) || !seen.exists($sformatf("finger_gm_%0d", index)))
                $fatal(1, "tsc_biquad: %s lacks imaster_%0d or finger_gm_%0d", path, index, index);
        if (code < 0 || code >= CODES)
            $fatal(1, "tsc_biquad: code %0d is outside 0 to %0d", code, CODES - 1);
        if (cint1 <= 0.0 || cint2 <= 0.0 || gm_imaster <= 0.0)
            $fatal(1, "tsc_biquad: %s gives a capacitance or current that is not positive", path);
        for (int index = 0; index < CODES; index++) begin
            if (finger_gm[index] <= 0.0)
                $fatal(1, "tsc_biquad: %s gives finger_gm_%0d that is not positive", path, index);
            if (index > 0 && imaster[index] <= imaster[index - 1])
                $fatal(1, "tsc_biquad: %s gives an imaster table that does not rise at code %0d", path, index);
        end
        if (imaster[0] <= 0.0)
            $fatal(1, "tsc_biquad: %s gives imaster_0 that is not positive", path);
    endtask

    task automatic assign_parameter(input string name, input real value, input string path);
        int index;
        if ($sscanf(name, "imaster_%d", index) == 1 && name == $sformatf("imaster_%0d", index)
                && index >= 0 && index < CODES) begin
            imaster[index] = value;
            return;
        end
        if ($sscanf(name, "finger_gm_%d", index) == 1 && name == $sformatf("finger_gm_%0d", index)
                && index >= 0 && index < CODES) begin
            finger_gm[index] = value;
            return;
        end
        case (name)
            "code":        code = int'(value);
            "gm_imaster":  gm_imaster = value;
            "gm11":        gm11 = value;
            "gm12":        gm12 = value;
            "gm21":        gm21 = value;
            "cint1":       cint1 = value;
            "cint2":       cint2 = value;
            "third_order": third_order = value;
            "leak1":       leak1 = value;
            "leak2":       leak2 = value;
            "gain1":       gain1 = value;
            "gain2":       gain2 = value;
            "offset1":     offset1 = value;
            "offset2":     offset2 = value;
            "sum_gain_u":  sum_gain_u = value;
            "sum_gain_v":  sum_gain_v = value;
            "sum_lag":     sum_lag = value;
            "sum_offset":  sum_offset = value;
            default: $fatal(1, "tsc_biquad: %s names an unknown parameter %s", path, name);
        endcase
    endtask

endmodule
/* verilator lint_on BLKSEQ */
