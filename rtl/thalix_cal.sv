module thalix_cal (
    input  logic       STB,
    input  logic       RST_N,
    input  logic       PD,
    input  logic [4:0] D1,
    input  logic [5:0] D2,
    output logic [4:0] CAL,
    output logic       FORCE,
    output logic [4:0] FCODE,
    output logic       HOLD,
    output logic       CAL_DONE,
    output logic [9:0] DOUT
);

    logic [1:0]  release_sync;
    logic        ready;
    logic        trial_reset_n;
    logic [4:0]  count;
    logic [2:0]  bit_index;
    logic [5:0]  d2_held;
    logic [9:0]  sum;
    logic [9:0]  sum_next;
    logic        trial_end;
    logic        above;
    logic        below;
    logic        walking;
    logic        walk;
    logic        counted;
    logic        finish;
    logic [4:0]  middle;
    logic [10:0] raw;

    // output code
    assign raw = {D1, 5'b0} + D2;
    assign DOUT = raw < 16 ? 10'd0 : raw > 1039 ? 10'd1023 : 10'(raw - 16);

    // reset release
    always_ff @(posedge STB or negedge RST_N)
        if (!RST_N)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign ready = release_sync[1];
    assign trial_reset_n = ready & ~PD;

    // the sequencer clears D2 about 1.5 ns after STB rises, and its last bit
    // settles only a few ns before it, so D2 is registered before the adder
    always_ff @(posedge STB)
        d2_held <= D2;

    // a frame launched as count becomes c is read from d2_held at count c + 2,
    // which puts the FCODE 15 frames on even counts
    assign sum_next = count[0] ? sum - d2_held : sum + d2_held;
    assign trial_end = FORCE && count == 17;
    assign above = $signed(sum_next) > 256;
    assign below = $signed(sum_next) < 256;

    // a gap of two quantized codes reads exactly 32 over a band of codes
    // around gain 4 that can be 6% wide when the noise is small, and the band
    // is centred on gain 4. so from the trial of bit 0 on, CAL walks up across
    // the codes that read 32, counting them in bit_index, and ends in the
    // middle of the band
    assign walk = walking || bit_index == 0;
    assign counted = !(above && bit_index == 0);
    assign finish = walk && (below || CAL == 5'd31 || bit_index == 3'd7);
    assign middle = below ? CAL - 5'd1 - 5'(bit_index >> 1)
                          : CAL - 5'(({1'b0, bit_index} + 4'(counted)) >> 1);

    assign FCODE = {HOLD, {4{~HOLD}}};

    // wait and trials, cleared by PD
    always_ff @(posedge STB or negedge trial_reset_n)
        if (!trial_reset_n) begin
            count <= '0;
            sum <= '0;
            FORCE <= 1'b0;
            HOLD <= 1'b0;
        end else if (!FORCE) begin
            if (!CAL_DONE) begin
                count <= count == 15 ? 5'd0 : count + 5'd1;
                FORCE <= count == 15;
            end
        end else if (trial_end) begin
            count <= '0;
            sum <= '0;
            FORCE <= !finish;
            HOLD <= 1'b0;
        end else begin
            count <= count + 5'd1;
            if (count >= 2)
                sum <= sum_next;
            HOLD <= !count[0] && count < 15;
        end

    // binary search and walk, kept through PD
    always_ff @(posedge STB or negedge ready)
        if (!ready) begin
            CAL <= 5'b10000;
            bit_index <= 3'd4;
            walking <= 1'b0;
            CAL_DONE <= 1'b0;
        end else if (trial_end) begin
            if (!walk) begin
                if (!above)
                    CAL[bit_index] <= 1'b0;
                CAL[bit_index - 1] <= 1'b1;
                bit_index <= bit_index - 1;
            end else if (finish) begin
                CAL <= middle;
                CAL_DONE <= 1'b1;
            end else begin
                walking <= 1'b1;
                CAL <= CAL + 5'd1;
                if (counted)
                    bit_index <= bit_index + 3'd1;
            end
        end

endmodule
