module answer;
    int scale;

    initial begin
        if (!$value$plusargs("scale=%d", scale))
            scale = 1;
        if ($test$plusargs("fail"))
            $fatal(1, "failure requested");
        if ($test$plusargs("error"))
            $error("error requested");
        $display("answer = %0d", 42 * scale);
        $display("ratio = %0.3f", 0.125);
        $finish;
    end
endmodule
