`timescale 1ns/1ps

module thalix_model (
    input  logic       PD,
    input  logic [4:0] CAL,
    input  logic       FORCE,
    input  logic [4:0] FCODE,
    input  logic       HOLD,
    output logic [4:0] D1,
    output logic [5:0] D2,
    output logic       STB
);

    // differential input and an extra offset at the sar2 top plates, both
    // written by the testbench
    real vin = 0.0;
    real sar2_shift = 0.0;

    localparam real period = 3.125;
    localparam real sample_at = 4 * period;
    localparam real codes_at = 5 * period;
    localparam real strobe_rise = 6 * period;
    localparam real strobe_fall = 14 * period;
    localparam real frame = 16 * period;
    localparam real wake = 400.0;
    localparam real half_reference = 0.3;
    localparam real sar1_step = 0.0375;

    // parameters
    localparam int count = 29;
    string names [count] = '{
        "sampling_noise", "sar1_unit_sigma", "cmp1_offset", "cmp1_noise",
        "k_cal0", "inv_k_bit0", "inv_k_bit1", "inv_k_bit2", "inv_k_bit3", "inv_k_bit4",
        "mdac_gain", "mdac_cubic", "mdac_zero", "mdac_settle", "mdac_noise",
        "sar2_step_p0", "sar2_step_p1", "sar2_step_p2", "sar2_step_p3", "sar2_step_p4", "sar2_step_p5",
        "sar2_step_n0", "sar2_step_n1", "sar2_step_n2", "sar2_step_n3", "sar2_step_n4", "sar2_step_n5",
        "cmp2_offset", "cmp2_noise"};
    real values [count];

    real sampling_noise, sar1_unit_sigma, cmp1_offset, cmp1_noise;
    real k_cal0;
    real inv_k_bit [5];
    real mdac_gain, mdac_cubic, mdac_zero, mdac_settle, mdac_noise;
    real sar2_step_p [6];
    real sar2_step_n [6];
    real cmp2_offset, cmp2_noise;

    // sar1 units per side: the dummy on the half-step line, then 1, 1, 2, 4, 8, 16
    real cap_p [6];
    real cap_n [6];

    integer mismatch_seed = 1;
    integer noise_seed = 1;
    bit ready = 0;

    // frame state
    logic [4:0] cal_r, fcode_r;
    logic force_r, hold_r;
    realtime released;
    real sample, sample_time;
    logic [4:0] fresh_d1, held_d1;
    real fresh_residue, held_residue;

    // unit normal draws of the two streams
    function automatic real mismatch_draw();
        return $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_draw();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic int units(input int group);
        return group == 0 ? 1 : 1 << (group - 1);
    endfunction

    function automatic int index_of(input string name);
        for (int i = 0; i < count; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        integer file, fields, index;
        string line, name, extra;
        real value;
        bit seen [count];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            extra = "";
            fields = $sscanf(line, "%s %g %s", name, value, extra);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2)
                $fatal(1, "%s: garbled line \"%s\"", path, line);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "%s: unknown parameter %s", path, name);
            if (seen[index])
                $fatal(1, "%s: parameter %s given twice", path, name);
            seen[index] = 1;
            values[index] = value;
        end
        $fclose(file);
        for (int i = 0; i < count; i++)
            if (!seen[i])
                $fatal(1, "%s: parameter %s is missing", path, names[i]);
    endtask

    function automatic real value_of(input string name);
        return values[index_of(name)];
    endfunction

    // parameters and mismatch draws
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no +params=FILE");
        void'($value$plusargs("seed=%d", mismatch_seed));

        // noise has a stream of its own, so the mismatch draws do not depend
        // on how many samples are converted
        noise_seed = mismatch_seed + 7919;
        read_parameters(path);

        sampling_noise = value_of("sampling_noise");
        sar1_unit_sigma = value_of("sar1_unit_sigma");
        cmp1_offset = value_of("cmp1_offset");
        cmp1_noise = value_of("cmp1_noise");
        k_cal0 = value_of("k_cal0");
        for (int i = 0; i < 5; i++)
            inv_k_bit[i] = value_of($sformatf("inv_k_bit%0d", i));
        mdac_gain = value_of("mdac_gain");
        mdac_cubic = value_of("mdac_cubic");
        mdac_zero = value_of("mdac_zero");
        mdac_settle = value_of("mdac_settle");
        mdac_noise = value_of("mdac_noise");
        for (int i = 0; i < 6; i++) begin
            sar2_step_p[i] = value_of($sformatf("sar2_step_p%0d", i));
            sar2_step_n[i] = value_of($sformatf("sar2_step_n%0d", i));
        end
        cmp2_offset = value_of("cmp2_offset");
        cmp2_noise = value_of("cmp2_noise");

        for (int group = 0; group < 6; group++) begin
            cap_p[group] = 0.0;
            cap_n[group] = 0.0;
            for (int unit = 0; unit < units(group); unit++) begin
                cap_p[group] += 1.0 + sar1_unit_sigma * mismatch_draw();
                cap_n[group] += 1.0 + sar1_unit_sigma * mismatch_draw();
            end
        end
        ready = 1;
    end

    // top-plate attenuation, 1/k additive over the calibration bits
    function automatic real attenuation(input logic [4:0] cal);
        real inverse = 1.0 / k_cal0;
        for (int i = 0; i < 5; i++)
            if (cal[i])
                inverse += inv_k_bit[i];
        return 1.0 / inverse;
    endfunction

    // sar1 top plates, p minus n, for a sampled input, a dac code and the half step
    function automatic real top_difference(input real input_sample, input logic [4:0] code,
                                           input bit half, input real k, input bit drawn);
        real p, n, c_p, c_n;
        c_p = drawn ? cap_p[0] : units(0);
        c_n = drawn ? cap_n[0] : units(0);
        p = c_p * ((half ? half_reference : -half_reference) - input_sample / 2);
        n = c_n * (half_reference + input_sample / 2);
        for (int bit_index = 1; bit_index < 6; bit_index++) begin
            c_p = drawn ? cap_p[bit_index] : units(bit_index);
            c_n = drawn ? cap_n[bit_index] : units(bit_index);
            p += c_p * ((code[bit_index - 1] ? half_reference : -half_reference) - input_sample / 2);
            n += c_n * ((code[bit_index - 1] ? -half_reference : half_reference) + input_sample / 2);
        end
        return k * (p - n) / 32;
    endfunction

    // mdac: gain, third-order term and input zero, settled from zero
    function automatic real mdac_output(input real top);
        real y = top - mdac_zero;
        return mdac_settle * mdac_gain * (y + mdac_cubic * y ** 3);
    endfunction

    // residue gain as the transistor bench takes it: input at its common mode,
    // sar1 forced to 15 and then to 16, no noise
    function automatic real forced_gain(input logic [4:0] cal, input bit drawn);
        real k = attenuation(cal);
        real low = mdac_output(top_difference(0.0, 5'd15, 1, k, drawn));
        real high = mdac_output(top_difference(0.0, 5'd16, 1, k, drawn));
        return (high - low) / sar1_step;
    endfunction

    // sar1 search, comparator 1 deciding on the top plates
    function automatic logic [4:0] sar1_code(input real input_sample, input real k);
        logic [4:0] code = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            logic [4:0] trial = code | (5'd1 << bit_index);
            real top = top_difference(input_sample, trial, 0, k, 1);
            if (top + cmp1_noise * noise_draw() < cmp1_offset)
                code = trial;
        end
        return code;
    endfunction

    // sar2: bit 5 is on while tracking, the others and the half step are off
    function automatic logic [5:0] sar2_code(input real residue);
        logic [5:0] code = 0;
        real top = residue + sar2_shift;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            real step = sar2_step_p[bit_index] - sar2_step_n[bit_index];
            bit keep;
            if (bit_index < 5)
                top += step;
            keep = top + cmp2_noise * noise_draw() < cmp2_offset;
            if (keep)
                code[bit_index] = 1'b1;
            else if (bit_index < 5)
                top -= step;
            else
                top += step;
        end
        return code;
    endfunction

    // one sample through sar1 and the mdac; a sample taken before the bias has
    // started comes out with no residue gain
    task automatic convert_sample();
        real k = attenuation(cal_r);
        real top;
        if (force_r)
            fresh_d1 = fcode_r;
        else
            fresh_d1 = sar1_code(sample, k);
        top = top_difference(sample, fresh_d1, 1, k, 1);
        if (sample_time - released < wake)
            fresh_residue = 0.0;
        else
            fresh_residue = mdac_output(top);
        fresh_residue += mdac_noise * noise_draw();
    endtask

    initial begin
        STB = 1'b0;
        D1 = '0;
        D2 = '0;
    end

    // frames while PD is low
    always begin : converter
        wait (ready && PD === 1'b0);
        released = $realtime;
        sample_time = released;
        held_d1 = '0;
        held_residue = 0.0;
        #(2 * period);
        forever begin
            cal_r = CAL;
            force_r = FORCE;
            fcode_r = FCODE;
            hold_r = HOLD;

            #(sample_at);
            if (!hold_r) begin
                sample = vin + sampling_noise * noise_draw();
                sample_time = $realtime;
            end
            convert_sample();

            #(codes_at - sample_at);
            D1 = held_d1;
            D2 = sar2_code(held_residue);
            held_d1 = fresh_d1;
            held_residue = fresh_residue;

            #(strobe_rise - codes_at);
            STB = 1'b1;
            #(strobe_fall - strobe_rise);
            STB = 1'b0;
            #(frame - strobe_fall);
        end
    end

    always @(posedge PD) begin
        disable converter;
        STB = 1'b0;
    end

endmodule
