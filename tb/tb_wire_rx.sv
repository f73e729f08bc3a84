// wire_rx data path check: every word read must be the next one written, or the one after at a
// drop, with its own edge word and vote count, while the 250 MHz side drifts both ways

`timescale 1ps / 1fs

module tb_wire_rx;

    localparam real WordPeriod = 8000.0;
    localparam int  WordsPerRun = 3000;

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
    logic [15:0] word_edge;
    logic signed [5:0] count;
    logic        word_valid;
    logic  [2:0] fill;
    logic  [7:0] slips;

    wire_rx dut (.*);

    real half250 = WordPeriod / 4.0;
    always #(WordPeriod / 2.0) clk = ~clk;
    always #(half250) clk250 = ~clk250;

    // Words carry their own number as data and a pseudo-random edge word
    logic [15:0]       sent_edge  [65536];
    logic signed [5:0] sent_count [65536];
    logic [15:0] number = '0;
    logic [15:0] made = '0;
    logic [31:0] lfsr = 32'h1;
    logic        previous_data = 1'b0;
    logic        previous_edge = 1'b0;

    function automatic logic signed [5:0] votes(input logic [15:0] d, input logic [15:0] e,
                                                 input logic d_before, input logic e_before);
        logic [16:0] data_run;
        logic [16:0] edge_run;
        votes = '0;
        data_run = {d, d_before};
        edge_run = {e, e_before};
        for (int n = 0; n < 16; n++)
            if (data_run[n] != data_run[n+1]) votes = votes + (edge_run[n] == data_run[n] ? 6'sd1 : -6'sd1);
    endfunction

    task automatic make_words(input logic [15:0] upto);
        while (made < upto) begin
            made = made + 16'd1;
            for (int i = 0; i < 16; i++) lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            sent_edge[made]  = lfsr[15:0];
            sent_count[made] = votes(made, lfsr[15:0], previous_data, previous_edge);
            previous_data = made[15];
            previous_edge = lfsr[15];
        end
    endtask

    `include "demux_map.svh"

    logic [15:0] following;

    always @(negedge clk250) begin
        if (rst250_n && dut.half == 1'b0) number = number + 16'd1;
        following = number + 16'd1;
        make_words(following);
        if (dut.half == 1'b0)
            drive_capture(number, sent_edge[number]);
        else
            drive_capture({following[7:0], number[15:8]},
                          {sent_edge[following][7:0], sent_edge[number][15:8]});
    end

    // Read side check
    integer      errors = 0;
    integer      checked = 0;
    integer      inserts = 0;
    integer      drops = 0;
    logic        started = 1'b0;
    logic        was_recentre;
    logic [15:0] last;
    logic  [7:0] slips_seen;

    always @(posedge clk) begin
        if (rst_n) begin
            was_recentre = recentre;
            if (word_valid) begin
                if (started && !was_recentre && word_data != last + 16'd1) begin
                    if (word_data == last + 16'd2 && fill >= 3) drops = drops + 1;
                    else begin
                        $display("error: word %0d read after %0d at fill %0d", word_data, last, fill);
                        errors = errors + 1;
                    end
                end
                if (word_edge !== sent_edge[word_data] || count !== sent_count[word_data]) begin
                    $display("error: word %0d has edge %h count %0d, sent %h %0d", word_data,
                             word_edge, count, sent_edge[word_data], sent_count[word_data]);
                    errors = errors + 1;
                end
                last = word_data;
                started = 1'b1;
                checked = checked + 1;
            end else if (started) begin
                if (count !== 6'sd0) begin
                    $display("error: inserted word casts %0d votes", count);
                    errors = errors + 1;
                end
                inserts = inserts + 1;
            end
        end
    end

    real drift_ppm[4] = '{2000.0, -2000.0, 700.0, -300.0};

    initial begin
        // The first capture after reset can take a half before the first numbered word
        sent_edge[0]  = '0;
        sent_count[0] = '0;

        repeat (3) @(posedge clk);
        #100 rst250_n = 1'b1;
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        if ((^{word_data, word_edge, count, word_valid, fill, slips}) === 1'bx) begin
            $display("error: unknown output after reset");
            errors = errors + 1;
        end

        foreach (drift_ppm[run]) begin
            half250 = WordPeriod / 4.0 * (1.0 + drift_ppm[run] * 1e-6);
            repeat (WordsPerRun) @(posedge clk);
            @(negedge clk) recentre = 1'b1;
            @(negedge clk) recentre = 1'b0;
        end

        $display("words checked %0d, inserts %0d, drops %0d, slips counted %0d", checked, inserts, drops, slips);
        if (inserts + drops != slips) begin
            $display("error: %0d slips counted for %0d inserts and %0d drops", slips, inserts, drops);
            errors = errors + 1;
        end
        if (inserts == 0 || drops == 0 || checked < 4 * WordsPerRun - 100) begin
            $display("error: the run did not slip both ways or lost words");
            errors = errors + 1;
        end
        if (errors != 0) $fatal(1, "%0d errors", errors);
        $display("wire_rx_errors = 0");
        $finish;
    end

endmodule
