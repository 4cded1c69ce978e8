`timescale 1ns/1ps

module thalix_cal_reset_tb;

    localparam int WIDTH = 23;

    logic [4:0] d1 = 5'd17;
    logic [5:0] d2 = 6'd40;

    // a: reset with STB stopped
    logic stb_a = 1'b0, rst_n_a = 1'b1, pd_a = 1'b0;
    logic [WIDTH-1:0] out_a;

    // b: reset with STB running
    logic stb_b = 1'b0, rst_n_b = 1'b1, pd_b = 1'b0;
    logic [WIDTH-1:0] out_b;

    // c: PD in the middle of a trial, then STB stopped
    logic stb_c = 1'b0, rst_n_c = 1'b1, pd_c = 1'b0;
    logic [WIDTH-1:0] out_c;

    logic run_b = 1'b1, run_c = 1'b1;
    int unknown = 0;

    thalix_cal dut_a (
        .STB(stb_a), .RST_N(rst_n_a), .PD(pd_a), .D1(d1), .D2(d2),
        .CAL(out_a[4:0]), .FORCE(out_a[5]), .FCODE(out_a[10:6]), .HOLD(out_a[11]),
        .CAL_DONE(out_a[12]), .DOUT(out_a[22:13])
    );

    thalix_cal dut_b (
        .STB(stb_b), .RST_N(rst_n_b), .PD(pd_b), .D1(d1), .D2(d2),
        .CAL(out_b[4:0]), .FORCE(out_b[5]), .FCODE(out_b[10:6]), .HOLD(out_b[11]),
        .CAL_DONE(out_b[12]), .DOUT(out_b[22:13])
    );

    thalix_cal dut_c (
        .STB(stb_c), .RST_N(rst_n_c), .PD(pd_c), .D1(d1), .D2(d2),
        .CAL(out_c[4:0]), .FORCE(out_c[5]), .FCODE(out_c[10:6]), .HOLD(out_c[11]),
        .CAL_DONE(out_c[12]), .DOUT(out_c[22:13])
    );

    always #25 if (run_b) stb_b = ~stb_b;
    always #25 if (run_c) stb_c = ~stb_c;

    function automatic int count_unknown(input logic [WIDTH-1:0] value);
        int total = 0;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(value[i]))
                total++;
        return total;
    endfunction

    // reset is asserted after time 0, because a flop only sees a falling edge
    initial begin
        #10;
        rst_n_a = 1'b0;
        rst_n_c = 1'b0;
        #190;
        unknown += count_unknown(out_a);

        rst_n_b = 1'b0;
        #200;
        unknown += count_unknown(out_b);
        rst_n_b = 1'b1;
        #500;
        unknown += count_unknown(out_b);

        rst_n_c = 1'b1;
        repeat (21) @(posedge stb_c);
        #10;
        pd_c = 1'b1;
        run_c = 1'b0;
        #100;
        unknown += count_unknown(out_c);
        pd_c = 1'b0;
        run_c = 1'b1;
        #1000;
        unknown += count_unknown(out_c);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
