// Bench that ends without printing a latency figure
module tb_silent;
    initial begin
        $display("probes measured 0");
        $finish;
    end
endmodule
