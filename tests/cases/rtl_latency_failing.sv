// Bench that prints a figure and then fails
module tb_failing;
    initial begin
        $display("latency_rtl_ps = 23998.000");
        $fatal(1, "1 errors");
    end
endmodule
