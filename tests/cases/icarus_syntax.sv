module broken;
    initial begin
        $display("answer = 42")
    end
endmodule
