`timescale 1ns/1ps

module model_timing_tb;

    logic PD = 1'b1;
    logic [4:0] CAL = 5'd0;
    logic FORCE = 1'b1;
    logic [4:0] FCODE = 5'd0;
    logic HOLD = 1'b0;
    logic [4:0] D1;
    logic [5:0] D2;
    logic STB;

    int failures = 0;
    int strobes = 0;
    bit forcing = 1'b1;
    logic [4:0] launched [128];
    realtime released;

    thalix_model adc (.PD, .CAL, .FORCE, .FCODE, .HOLD, .D1, .D2, .STB);

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("at %0t: %s", $realtime, what);
        end
    endtask

    // strobe times, and a forced code launched after every strobe that must
    // come back as D1 two strobes later
    always @(posedge STB) begin
        check($realtime - released == 25.0 + 50.0 * strobes, "strobe out of its frame");
        if (forcing && strobes >= 2)
            check(D1 === launched[strobes - 2], "D1 is not the code launched two strobes before");
        if (forcing) begin
            launched[strobes] = 5'((strobes * 7 + 3) % 32);
            FCODE <= launched[strobes];
        end
        strobes++;
    end

    always @(negedge STB)
        if (!PD)
            check($realtime - released == 50.0 * strobes, "strobe falls out of its frame");

    // output code of one input sample, found two strobes after its input was set
    task automatic convert(input real input_value, input bit hold, output int code);
        @(posedge STB);
        adc.vin = input_value;
        HOLD <= hold;
        @(posedge STB);
        HOLD <= 1'b0;
        @(posedge STB);
        code = 32 * D1 + D2 - 16;
    endtask

    initial begin
        int early, late, first, held;

        #10;
        PD = 1'b0;
        released = $realtime;
        #3000;

        // power-down stops the strobe at once, and the first strobe after
        // release comes two clocks and a strobe delay later
        @(posedge STB);
        #5;
        PD = 1'b1;
        forcing = 1'b0;
        #1;
        check(STB === 1'b0, "STB high in power-down");
        #500;
        check(STB === 1'b0, "STB high in power-down");
        FORCE = 1'b0;
        strobes = 0;
        PD = 1'b0;
        released = $realtime;

        // residue gain zero for samples taken before 400 ns
        convert(0.010, 0, early);
        #500;
        convert(0.010, 0, late);
        check(early != late, "a sample from the first 400 ns is converted right");
        check(late == 520, "wrong code for 10 mV");

        // a held frame converts the same sample again
        convert(0.200, 0, first);
        convert(-0.300, 1, held);
        check(held == first, "a held frame took a new sample");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
