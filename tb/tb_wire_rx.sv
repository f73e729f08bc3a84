// wire_rx check while the 250 MHz side drifts both ways: every data word read must be the next
// one written, or a later one at a counted slip, and every vote ring read must sum exactly the
// entries written since the last read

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
    logic        word_valid;
    logic  [2:0] fill;
    logic  [7:0] slips;
    logic signed [6:0] count;
    logic  [1:0] count_words;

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

    // A word's second half is driven at a falling edge and captured at the next rising edge, where
    // the ring pointer moves. Its number is queued one edge later, before the reader can see it.
    logic [15:0] following;
    logic        second_driven = 1'b0;
    logic        second_captured = 1'b0;
    logic [15:0] driven_number;
    logic [15:0] captured_number;
    logic [15:0] written[$];

    always @(negedge clk250) begin
        if (rst250_n && dut.half == 1'b0) number = number + 16'd1;
        following = number + 16'd1;
        make_words(following);
        if (dut.half == 1'b0)
            drive_capture(number, sent_edge[number]);
        else
            drive_capture({following[7:0], number[15:8]},
                          {sent_edge[following][7:0], sent_edge[number][15:8]});
        second_driven = rst250_n && dut.half == 1'b1;
        driven_number = number;
    end

    always @(posedge clk250) begin
        if (second_captured) written.push_back(captured_number);
        second_captured = second_driven;
        captured_number = driven_number;
        second_driven   = 1'b0;
    end

    // Read side checks
    integer      errors = 0;
    integer      checked = 0;
    integer      inserts = 0;
    integer      drops = 0;
    integer      run_slips = 0;
    integer      recentre_slips = 0;
    integer      ring_reads[3] = '{0, 0, 0};
    integer      ring_checked = 0;
    logic        started = 1'b0;
    logic [15:0] last;
    integer      expected;
    logic [15:0] entry;

    always @(posedge clk) begin
        if (rst_n) begin
            // Data words
            if (word_valid) begin
                if (started && word_data != last + 16'd1) begin
                    if (word_data - last - 16'd1 <= 16'd2 && (recentre || fill >= 3)) begin
                        drops = drops + word_data - last - 1;
                        run_slips = run_slips + word_data - last - 1;
                        if (recentre) recentre_slips = recentre_slips + word_data - last - 1;
                    end else begin
                        $display("error: word %0d read after %0d at fill %0d", word_data, last, fill);
                        errors = errors + 1;
                    end
                end
                last = word_data;
                started = 1'b1;
                checked = checked + 1;
            end else if (started) begin
                inserts = inserts + 1;
                run_slips = run_slips + 1;
                if (recentre) recentre_slips = recentre_slips + 1;
            end

            // Vote ring
            ring_reads[count_words] = ring_reads[count_words] + 1;
            expected = 0;
            for (int n = 0; n < count_words; n++) begin
                if (written.size() == 0) begin
                    $display("error: ring read %0d entries with %0d written", count_words, n);
                    errors = errors + 1;
                end else begin
                    entry = written.pop_front();
                    expected = expected + sent_count[entry];
                    ring_checked = ring_checked + 1;
                end
            end
            if (count !== 7'(expected)) begin
                $display("error: ring count %0d for %0d entries, sent %0d", count, count_words, expected);
                errors = errors + 1;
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
        if ((^{word_data, word_valid, fill, slips, count, count_words}) === 1'bx) begin
            $display("error: unknown output after reset");
            errors = errors + 1;
        end

        foreach (drift_ppm[run]) begin
            @(negedge clk) recentre = 1'b1;
            run_slips = 0;
            @(negedge clk) recentre = 1'b0;
            half250 = WordPeriod / 4.0 / (1.0 + drift_ppm[run] * 1e-6);
            repeat (WordsPerRun) @(posedge clk);
            #1;
            $display("run %0d: %0d ppm, %0d slips counted, %0d seen", run, $rtoi(drift_ppm[run]), slips, run_slips);
            if (slips != run_slips) begin
                $display("error: %0d slips counted since the recentre, %0d seen", slips, run_slips);
                errors = errors + 1;
            end
        end

        $display("words checked %0d, inserts %0d, drops %0d, %0d of them at a recentre",
                 checked, inserts, drops, recentre_slips);
        $display("ring reads of 0, 1, 2 entries: %0d %0d %0d, entries checked %0d",
                 ring_reads[0], ring_reads[1], ring_reads[2], ring_checked);
        if (inserts == 0 || drops == 0 || recentre_slips == 0 || checked < 4 * WordsPerRun - 100) begin
            $display("error: the run did not slip both ways or lost words");
            errors = errors + 1;
        end
        if (ring_reads[0] == 0 || ring_reads[2] == 0 || ring_checked < 4 * WordsPerRun - 100) begin
            $display("error: the ring was not read at every pointer step");
            errors = errors + 1;
        end
        if (errors != 0) $fatal(1, "%0d errors", errors);
        $display("wire_rx_errors = 0");
        $finish;
    end

endmodule
