// Latency of the CDR path from the bits entering wire_rx to the PI code, in word clocks

`timescale 1ps / 1fs

module tb_latency;

    localparam real WordPeriod = 8000.0;
    localparam int  ProbeSpacing = 9;
    localparam int  WordsPerRun = 1500;
    localparam real Drift = 0.002;

    logic        clk250 = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic  [3:0] data0 = '0;
    logic  [3:0] data1 = '0;
    logic  [3:0] edge0 = '0;
    logic  [3:0] edge1 = '0;
    logic        recentre = 1'b0;
    logic        freeze = 1'b0;
    logic  [9:0] kp = 10'd1023;
    logic  [9:0] ki = 10'd0;
    logic [15:0] word_data;
    logic [15:0] word_edge;
    logic        word_valid;
    logic signed [5:0] count;
    logic  [2:0] fill;
    logic  [7:0] slips;
    logic  [5:0] code;
    logic [15:0] pi_dt;
    logic        pi_dsi;
    logic        pi_dsq;
    logic [15:0] pi_et;
    logic        pi_esi;
    logic        pi_esq;

    cdr_wire dut (.*);

    // Clocks. The 250 MHz side drifts against the word clock so the FIFO crosses every fill.
    real half250 = WordPeriod / 4.0;
    always #(WordPeriod / 2.0) clk = ~clk;
    always #(half250) clk250 = ~clk250;

    // Stimulus words. A probe alternates its data bits and puts each edge sample on the earlier
    // bit, so it casts +16 votes. Quiet words hold every bit low and cast none.
    logic [15:0] sent_data [65536];
    logic [15:0] sent_edge [65536];
    logic [15:0] word_number = '0;
    logic [15:0] made = '0;
    logic [15:0] following;
    logic        probing = 1'b0;
    real         probe_times[$];
    integer      probe_slips[$];

    task automatic make_words(input logic [15:0] upto);
        while (made < upto) begin
            made = made + 16'd1;
            sent_data[made] = probing && made % ProbeSpacing == 0 ? 16'h5555 : 16'h0000;
            sent_edge[made] = sent_data[made];
        end
    endtask

    `include "demux_map.svh"

    // A probe is timed from the capture that brings its newest samples
    always @(negedge clk250) begin
        if (rst_n && dut.rx.half == 1'b0) word_number = word_number + 16'd1;
        following = word_number + 16'd1;
        make_words(following);
        if (dut.rx.half == 1'b0)
            drive_capture(sent_data[word_number], sent_edge[word_number]);
        else
            drive_capture({sent_data[following][7:0], sent_data[word_number][15:8]},
                          {sent_edge[following][7:0], sent_edge[word_number][15:8]});
        if (rst_n && dut.rx.half == 1'b1 && sent_data[word_number] != 16'h0) begin
            probe_times.push_back($realtime);
            probe_slips.push_back(slips);
        end
    end

    integer errors = 0;

    // Fill at which each probe is read. A probe whose samples land in two words reads wrong here.
    integer read_fills[$];
    always @(posedge clk) begin
        if (rst_n && count != 0) begin
            read_fills.push_back(fill);
            if (count != 6'sd16) begin
                $display("error: probe read with %0d votes at %0t ps", count, $realtime);
                errors = errors + 1;
            end
        end
    end

    // Match each code change to the oldest probe
    integer worst = 0;
    integer worst_fill = -1;
    integer worst_by_fill[8];
    integer measured = 0;
    integer dropped = 0;
    real    latency;
    integer whole;

    always @(code) begin
        if (rst_n && probing) begin
            while (probe_times.size() > 0 &&
                   $realtime - probe_times[0] > (ProbeSpacing - 1) * WordPeriod) begin
                if (slips == probe_slips[0]) begin
                    $display("error: probe at %0t ps changed no code and no slip was counted", probe_times[0]);
                    errors = errors + 1;
                end
                dropped = dropped + 1;
                void'(probe_times.pop_front());
                void'(probe_slips.pop_front());
            end
            if (probe_times.size() == 0 || read_fills.size() == 0) begin
                $display("error: code changed at %0t ps with no probe in flight", $realtime);
                errors = errors + 1;
            end else begin
                latency = ($realtime - probe_times.pop_front()) / WordPeriod;
                void'(probe_slips.pop_front());
                whole = $rtoi(latency);
                if (latency > whole + 1e-9) whole = whole + 1;
                measured = measured + 1;
                if (whole > worst_by_fill[read_fills[0]]) worst_by_fill[read_fills[0]] = whole;
                if (whole > worst) begin
                    worst = whole;
                    worst_fill = read_fills[0];
                end
                void'(read_fills.pop_front());
            end
        end
    end

    integer slips_before;
    real    drift_signs[2] = '{1.0, -1.0};

    initial begin
        for (int i = 0; i < 8; i++) worst_by_fill[i] = 0;
        sent_data[0] = '0;
        sent_edge[0] = '0;

        // Reset, then check that no output is unknown
        repeat (4) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        // Icarus gets $isunknown wrong on a concatenation, so reduce with XOR instead
        if ((^{word_data, word_edge, word_valid, count, fill, slips, code,
               pi_dt, pi_dsi, pi_dsq, pi_et, pi_esi, pi_esq}) === 1'bx) begin
            $display("error: unknown output after reset");
            errors = errors + 1;
        end

        // Recentre, then run with the 250 MHz side slow and then fast
        repeat (20) @(posedge clk);
        @(negedge clk) recentre = 1'b1;
        @(negedge clk) recentre = 1'b0;
        repeat (8) @(posedge clk);
        probing = 1'b1;

        foreach (drift_signs[run]) begin
            slips_before = slips;
            half250 = WordPeriod / 4.0 * (1.0 + drift_signs[run] * Drift);
            repeat (WordsPerRun) @(posedge clk);
            $display("run %0d: drift %0d ppm, %0d slips", run, $rtoi(drift_signs[run] * Drift * 1e6),
                     slips - slips_before);
            if (slips == slips_before) begin
                $display("error: no slip in run %0d", run);
                errors = errors + 1;
            end
        end
        probing = 1'b0;

        for (int f = 0; f < 8; f++)
            if (worst_by_fill[f] > 0) $display("fill %0d: %0d word clocks", f, worst_by_fill[f]);
        $display("probes measured %0d, lost to slips %0d, worst at fill %0d", measured, dropped, worst_fill);
        if (measured < 200) begin
            $display("error: only %0d probes measured", measured);
            errors = errors + 1;
        end
        if (worst_by_fill[2] == 0) begin
            $display("error: fill 2 was never reached");
            errors = errors + 1;
        end
        if (errors != 0) $fatal(1, "%0d errors", errors);
        $display("latency_word_clocks = %0d", worst);
        $finish;
    end

endmodule
