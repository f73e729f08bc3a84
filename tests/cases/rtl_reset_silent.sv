// Reset test that ends without a verdict
module tb_silent;
    initial begin
        $display("after 100 word clocks");
        $finish;
    end
endmodule
