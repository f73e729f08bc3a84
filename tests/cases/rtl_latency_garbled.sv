// Bench output with a malformed latency figure
module tb_garbled;
    initial begin
        $display("latency_word_clocks = 5x");
        $finish;
    end
endmodule
