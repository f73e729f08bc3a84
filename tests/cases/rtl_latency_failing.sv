// Bench that prints a figure and then fails
module tb_failing;
    initial begin
        $display("latency_word_clocks = 5");
        $fatal(1, "1 errors");
    end
endmodule
