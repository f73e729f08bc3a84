// Filter response bench: applies a vote sequence from a file and prints the filter state after
// each step has gone through both registers

`timescale 1ps / 1ps

module tb_cdr_filter;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic signed [6:0] count = '0;
    logic              freeze = 1'b0;
    logic        [9:0] kp;
    logic        [9:0] ki;
    logic       [11:0] kp_triple;
    logic       [11:0] ki_triple;
    logic        [5:0] code;
    logic       [15:0] data_therm;
    logic              data_si;
    logic              data_sq;
    logic       [15:0] edge_therm;
    logic              edge_si;
    logic              edge_sq;

    cdr_filter dut (.*);

    always #4000 clk = ~clk;

    task automatic show(input integer number);
        $display("step %0d acc %0d freq %0d code %0d dt %0d dsi %0d dsq %0d et %0d esi %0d esq %0d",
                 number, dut.acc, dut.freq, code, data_therm, data_si, data_sq,
                 edge_therm, edge_si, edge_sq);
    endtask

    string  vectors;
    integer file;
    integer scanned;
    integer value;
    integer hold;
    logic   held = 1'b0;
    integer step;

    initial begin
        if (!$value$plusargs("vectors=%s", vectors)) $fatal(1, "no +vectors= given");
        if (!$value$plusargs("kp=%d", value)) $fatal(1, "no +kp= given");
        kp = value[9:0];
        if (!$value$plusargs("ki=%d", value)) $fatal(1, "no +ki= given");
        ki = value[9:0];
        kp_triple = 12'(kp) * 12'd3;
        ki_triple = 12'(ki) * 12'd3;
        file = $fopen(vectors, "r");
        if (file == 0) $fatal(1, "cannot open %s", vectors);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        // Icarus gets $isunknown wrong on a concatenation, so reduce with XOR instead
        if ((^{code, data_therm, data_si, data_sq, edge_therm, edge_si, edge_sq}) === 1'bx)
            $fatal(1, "unknown output after reset");
        $display("reset acc %0d freq %0d code %0d dt %0d dsi %0d dsq %0d et %0d esi %0d esq %0d",
                 dut.acc, dut.freq, code, data_therm, data_si, data_sq, edge_therm, edge_si, edge_sq);

        // A step's count is taken at one rising edge and reaches the state at the next, where its
        // freeze applies
        step = 0;
        while (!$feof(file)) begin
            scanned = $fscanf(file, "%d %d\n", value, hold);
            if (scanned != 2) $fatal(1, "bad vector line %0d", step);
            count  = value[6:0];
            freeze = held;
            held   = hold[0];
            @(posedge clk);
            #1;
            if (step > 0) show(step - 1);
            @(negedge clk);
            step = step + 1;
        end
        $fclose(file);
        count  = '0;
        freeze = held;
        @(posedge clk);
        #1;
        if (step > 0) show(step - 1);
        $display("steps = %0d", step);
        $finish;
    end

endmodule
