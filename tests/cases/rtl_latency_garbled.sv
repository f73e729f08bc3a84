// Bench output with a malformed latency figure
module tb_garbled;
    initial begin
        $display("latency_rtl_ps = 23998.0x");
        $finish;
    end
endmodule
