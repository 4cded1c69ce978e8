`timescale 1ns/1ps

module model_tb;

    localparam int samples = 8192;
    localparam real rate = 20.0e6;
    localparam real amplitude = 0.6 * 0.891250938;
    localparam real pi = 3.14159265358979;
    localparam int sweep_steps = 8;
    localparam real strobe_to_sample = 43.75;

    logic PD = 1'b1;
    logic RST_N = 1'b0;
    logic [4:0] CAL, FCODE, D1;
    logic [5:0] D2;
    logic FORCE, HOLD, STB, CAL_DONE;
    logic [9:0] DOUT;
    logic override = 1'b0;
    logic [4:0] override_code = '0;

    thalix_model adc (.PD, .CAL(override ? override_code : CAL), .FORCE, .FCODE, .HOLD, .D1, .D2, .STB);
    thalix_cal cal (.STB, .RST_N, .PD, .D1, .D2, .CAL, .FORCE, .FCODE, .HOLD, .CAL_DONE, .DOUT);

    // search from reset with the input at its common mode
    task automatic search(output int code);
        int strobes = 0;
        adc.vin = 0.0;
        RST_N = 1'b0;
        #100;
        RST_N = 1'b1;
        while (!CAL_DONE) begin
            @(posedge STB);
            strobes++;
            if (strobes > 1000)
                $fatal(1, "no CAL_DONE within 1000 strobes");
        end
        code = CAL;
    endtask

    // the input of the next sample is set at each strobe, and the code of that
    // sample comes back two strobes later
    task automatic record(input int cycles, input string path);
        integer file;
        real frequency = cycles * rate / samples;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        for (int n = -4; n < samples; n++) begin
            @(posedge STB);
            adc.vin = amplitude * $sin(2 * pi * frequency * ($realtime + strobe_to_sample) * 1.0e-9);
            if (n >= 0)
                $fdisplay(file, "%0d", DOUT);
        end
        $fclose(file);
    endtask

    initial begin
        string prefix;
        int code, swept, span;
        real lsb;

        if (!$value$plusargs("records=%s", prefix))
            $fatal(1, "no +records=PREFIX");

        #100;
        PD = 1'b0;
        #200;
        search(code);
        $display("cal_code = %0d", code);
        $display("gain_nominal = %.6f", adc.forced_gain(code, 0));
        $display("gain_drawn = %.6f", adc.forced_gain(code, 1));

        record(819, {prefix, "_2m.txt"});
        record(3973, {prefix, "_9m7.txt"});

        // search error over an offset at the sar2 top plates across one sar2 lsb
        lsb = 0.0;
        for (int b = 0; b < 6; b++)
            lsb += (adc.sar2_step_p[b] - adc.sar2_step_n[b]) * (b == 5 ? -1 : 1);
        lsb /= 63;
        for (int step = 0; step < sweep_steps; step++) begin
            adc.sar2_shift = step * lsb / sweep_steps;
            search(swept);
            $display("sweep_code%0d = %0d", step, swept);
            $display("sweep_gain%0d = %.6f", step, adc.forced_gain(swept, 1));
        end

        // 2 MHz records with the calibration code held at each code near the
        // searched one, while the calibration block stays idle after its search
        if ($value$plusargs("span=%d", span)) begin
            adc.sar2_shift = 0.0;
            override = 1'b1;
            for (int near = code - span; near <= code + span; near++)
                if (near >= 0 && near <= 31 && near != code) begin
                    override_code = 5'(near);
                    record(819, $sformatf("%s_2m_code%0d.txt", prefix, near));
                end
            override = 1'b0;
        end
        $finish;
    end

endmodule
