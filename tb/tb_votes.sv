// Vote bench: sends words from a file through the demux bit map into wire_rx and prints each data
// word and each vote ring read

`timescale 1ps / 1ps

module tb_votes;

    localparam int MaxWords = 4096;

    logic        clk250 = 1'b0;
    logic        clk = 1'b0;
    logic        rst250_n = 1'b0;
    logic        rst_n = 1'b0;
    logic  [3:0] data0 = '0;
    logic  [3:0] data1 = '0;
    logic  [3:0] edge0 = '0;
    logic  [3:0] edge1 = '0;
    logic        recentre = 1'b0;
    logic [15:0] word_data;
    logic        word_valid;
    logic  [2:0] fill;
    logic  [7:0] slips;
    logic signed [6:0] count;
    logic  [1:0] count_words;

    wire_rx dut (.*);

    always #4000 clk = ~clk;
    always #2000 clk250 = ~clk250;

    // Words 1 .. loaded come from the file, bit 0 first in time. Word 0 and the words after the
    // file are low.
    logic [15:0] sent_data [MaxWords + 8];
    logic [15:0] sent_edge [MaxWords + 8];
    integer      loaded = 0;
    integer      number = 0;

    `include "demux_map.svh"

    always @(negedge clk250) begin
        if (rst250_n && dut.half == 1'b0 && number < MaxWords + 6) number = number + 1;
        if (dut.half == 1'b0)
            drive_capture(sent_data[number], sent_edge[number]);
        else
            drive_capture({sent_data[number + 1][7:0], sent_data[number][15:8]},
                          {sent_edge[number + 1][7:0], sent_edge[number][15:8]});
    end

    integer reads = 0;

    always @(posedge clk) begin
        if (rst_n && word_valid) begin
            $display("read %h", word_data);
            reads = reads + 1;
        end
        if (rst_n && count_words != 2'd0) $display("votes %0d %0d", count_words, count);
    end

    string  path;
    integer file;
    integer scanned;
    logic [15:0] data_word;
    logic [15:0] edge_word;

    initial begin
        for (int i = 0; i < MaxWords + 8; i++) begin
            sent_data[i] = '0;
            sent_edge[i] = '0;
        end
        if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words= given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            scanned = $fscanf(file, "%h %h\n", data_word, edge_word);
            if (scanned != 2) $fatal(1, "bad word line %0d", loaded + 1);
            if (loaded == MaxWords) $fatal(1, "more than %0d words", MaxWords);
            loaded = loaded + 1;
            sent_data[loaded] = data_word;
            sent_edge[loaded] = edge_word;
        end
        $fclose(file);

        repeat (3) @(posedge clk);
        #100 rst250_n = 1'b1;
        rst_n = 1'b1;
        wait (number == loaded + 4);
        repeat (4) @(posedge clk);
        if (slips != 0) $fatal(1, "%0d slips with locked clocks", slips);
        $display("words sent %0d, read %0d", loaded, reads);
        $finish;
    end

endmodule
