// Reset test output with a verdict that is neither pass nor fail
module tb_garbled;
    initial begin
        $display("reset_test = maybe");
        $finish;
    end
endmodule
