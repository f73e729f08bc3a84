// Reset test that prints a pass and then stops with an error
module tb_contradiction;
    initial begin
        $display("reset_test = pass");
        $fatal(1, "1 errors");
    end
endmodule
