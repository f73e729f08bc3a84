// PRBS7 generator and checker: prints the generator's first words, then feeds the checker the
// words of a file (hex word and valid bit a line) and prints its result for each

`timescale 1ps / 1ps

module tb_prbs;

    localparam int GeneratorWords = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] generated;
    logic [15:0] word = '0;
    logic        valid = 1'b0;
    logic        clear = 1'b0;
    logic        checked;
    logic  [4:0] word_errors;
    logic [15:0] errors;

    prbs7_gen generator (.clk(clk), .rst_n(rst_n), .word(generated));

    prbs7_check checker_under_test (
        .clk          (clk),
        .rst_n        (rst_n),
        .word         (word),
        .valid        (valid),
        .count_enable (1'b1),
        .clear        (clear),
        .checked      (checked),
        .word_errors  (word_errors),
        .errors       (errors)
    );

    always #4000 clk = ~clk;

    string  path;
    integer file;
    integer scanned;
    integer line = 0;
    logic   [15:0] value;
    integer valid_bit;

    initial begin
        if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words= given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        @(posedge clk) #1000;
        $display("gen %h", generated);
        @(negedge clk) rst_n = 1'b1;
        for (int n = 1; n < GeneratorWords; n++) begin
            @(negedge clk);
            $display("gen %h", generated);
        end

        // Checker: each word's result is registered at the next rising edge
        while (!$feof(file)) begin
            scanned = $fscanf(file, "%h %d\n", value, valid_bit);
            if (scanned != 2) $fatal(1, "bad word line %0d", line + 1);
            word  = value;
            valid = valid_bit[0];
            @(negedge clk);
            $display("check %0d %0d %0d", checked, word_errors, errors);
            line = line + 1;
        end
        $fclose(file);

        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        $display("cleared %0d", errors);
        $display("words = %0d", line);
        $finish;
    end

endmodule
