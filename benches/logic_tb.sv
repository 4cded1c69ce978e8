`timescale 1ns/1ps

module logic_tb;

    localparam real lsb = 1.2 / 1024;
    localparam int strobe_limit = 300;

    logic pd = 1'b1;
    logic rst_n = 1'b1;
    logic [4:0] cal, fcode, d1;
    logic [5:0] d2;
    logic force_code, hold, stb, cal_done;
    logic [9:0] dout;

    thalix_model model (
        .PD(pd), .CAL(cal), .FORCE(force_code), .FCODE(fcode), .HOLD(hold),
        .D1(d1), .D2(d2), .STB(stb)
    );

    thalix_cal search (
        .STB(stb), .RST_N(rst_n), .PD(pd), .D1(d1), .D2(d2),
        .CAL(cal), .FORCE(force_code), .FCODE(fcode), .HOLD(hold),
        .CAL_DONE(cal_done), .DOUT(dout)
    );

    logic [4:0] preload;
    int failures = 0;
    int checks = 0;
    real nominal_gain;
    real worst_error = 0.0;
    int worst_distance = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("failed: %s", what);
        end
    endtask

    // icarus takes $abs of an int as unsigned
    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int best_code();
        int best = 0;
        for (int code = 1; code < 32; code++)
            if (magnitude(model.forced_gain(code, 1) - 4.0) < magnitude(model.forced_gain(best, 1) - 4.0))
                best = code;
        return best;
    endfunction

    // d2 of the held common-mode sample forced to one sar1 code, noise off
    function automatic int forced_d2(input logic [4:0] code, input logic [4:0] trial);
        real k = model.attenuation(trial);
        return model.sar2_code(model.mdac_output(model.top_difference(0.0, code, 1, k, 1)));
    endfunction

    // the search as specified, on the model's own codes: a binary search that
    // keeps a bit while the gap reads over 32, then a walk up across the codes
    // that read exactly 32, ending in the middle of them
    function automatic int reference_code();
        logic [4:0] code = 0;
        int gap, band = 0;
        for (int bit_index = 4; bit_index >= 1; bit_index--) begin
            logic [4:0] trial = code | (5'd1 << bit_index);
            if (forced_d2(15, trial) - forced_d2(16, trial) > 32)
                code = trial;
        end
        code = code | 5'd1;
        forever begin
            gap = forced_d2(15, code) - forced_d2(16, code);
            if (gap < 32)
                return code - 1 - band / 2;
            if (!(gap > 32 && band == 0))
                band++;
            if (code == 31 || band == 8)
                return code - band / 2;
            code++;
        end
    endfunction

    function automatic real gain_error(input int code);
        return 100.0 * magnitude(model.forced_gain(code, 1) / 4.0 - 1.0);
    endfunction

    // the amplifier gain that puts the residue gain of one code exactly at 4
    task automatic aim_at(input int code);
        model.mdac_gain = nominal_gain;
        model.mdac_gain = nominal_gain * 4.0 / model.forced_gain(code, 1);
    endtask

    task automatic wait_done(output bit done);
        int strobes = 0;
        done = 0;
        while (strobes < strobe_limit && !cal_done) begin
            @(posedge stb);
            strobes++;
        end
        #1;
        done = cal_done;
    endtask

    // the register holds an old code, then RST_N and PD are released
    task automatic calibrate(input int start, output int found, output bit done);
        pd = 1'b1;
        #100;
        preload = 5'(start);
        force search.CAL = preload;
        #1;
        release search.CAL;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        #100;
        pd = 1'b0;
        wait_done(done);
        found = cal;
    endtask

    task automatic judge(input int found, input bit done, input string what);
        real error = gain_error(found);
        check(done, $sformatf("%s: CAL_DONE within %0d strobes", what, strobe_limit));
        check(!force_code && !hold, $sformatf("%s: FORCE and HOLD low after the search", what));
        check(found == reference_code(), $sformatf("%s: code %0d, the search on the model's codes gives %0d",
            what, found, reference_code()));
        if (error > worst_error)
            worst_error = error;
        if (magnitude(found - best_code()) > worst_distance)
            worst_distance = $rtoi(magnitude(found - best_code()));
    endtask

    // every start code at every target code
    task automatic sweep();
        int found;
        bit done;
        for (int target = 0; target < 32; target++) begin
            aim_at(target);
            for (int start = 0; start < 32; start++) begin
                calibrate(start, found, done);
                judge(found, done, $sformatf("target %0d, start %0d", target, start));
            end
        end
    endtask

    // PD in the middle of the trial of bit 2, with STB stopped while it is high
    task automatic power_down_in_trial();
        bit done;
        logic [4:0] decided;
        aim_at(19);
        pd = 1'b1;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        #100;
        pd = 1'b0;
        wait (cal[2:0] == 3'b100 && force_code);
        repeat (8) @(posedge stb);
        decided = cal;
        @(negedge stb);
        pd = 1'b1;
        #10;
        check(!force_code && !hold, "PD in a trial: FORCE and HOLD cleared at once");
        repeat (3) begin
            #150;
            check(stb === 1'b0, "PD in a trial: STB stopped");
            check(cal === decided, "PD in a trial: decided bits and the trial bit kept");
        end
        pd = 1'b0;
        wait_done(done);
        check(cal[4:3] === decided[4:3], "PD in a trial: decided bits unchanged by the search after it");
        judge(cal, done, "PD in a trial");
    endtask

    // RST_N released while PD is still high, so the search must skip the
    // wake-up conversions after PD falls
    task automatic reset_during_power_down();
        bit done;
        aim_at(9);
        pd = 1'b1;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        #500;
        pd = 1'b0;
        wait_done(done);
        judge(cal, done, "RST_N released with PD high");
    endtask

    // DOUT against the held input, two strobes after the sample
    task automatic output_code();
        for (int step = 0; step < 64; step++) begin
            real level = -0.59 + 1.18 * step / 63.0;
            int expected;
            model.vin = level;
            repeat (4) @(posedge stb);
            #1;
            expected = $rtoi($floor(level / lsb + 512.0));
            check(magnitude(int'(dout) - expected) <= 3,
                $sformatf("DOUT %0d at %.4f V, expected %0d", dout, level, expected));
        end
        model.vin = 0.0;
    endtask

    initial begin
        wait (model.ready);
        nominal_gain = model.mdac_gain;
        model.sampling_noise = 0.0;
        model.cmp1_noise = 0.0;
        model.mdac_noise = 0.0;
        model.cmp2_noise = 0.0;
        sweep();
        power_down_in_trial();
        reset_during_power_down();
        begin
            int found;
            bit done;
            aim_at(16);
            calibrate(16, found, done);
            judge(found, done, "before the output codes");
            output_code();
        end
        $display("checks = %0d", checks);
        $display("worst_gain_error_pct = %.3f", worst_error);
        $display("worst_code_distance = %0d", worst_distance);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
