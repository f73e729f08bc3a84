// Latency of the CDR path, in ps, from the rxclk_250 edge that captures a probe's newest sample
// to the word-clock edge where the PI code outputs change

`timescale 1ps / 1fs

module tb_latency;

    localparam real WordPeriod = 8000.0;
    localparam int  ProbeSpacing = 9;
    localparam int  WordsPerRun = 8000;
    localparam real Drift = 0.0005;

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
    logic [11:0] kp_triple = 12'd3069;
    logic [11:0] ki_triple = 12'd0;
    logic [15:0] word_data;
    logic        word_valid;
    logic signed [6:0] count;
    logic  [1:0] count_words;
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

    // Clocks. The 250 MHz side drifts against the word clock, so the vote ring's write lands at
    // every phase of the word clock and the FIFO crosses every fill.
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
    logic        probe_driven = 1'b0;
    real         probe_times[$];

    task automatic make_words(input logic [15:0] upto);
        while (made < upto) begin
            made = made + 16'd1;
            sent_data[made] = probing && made % ProbeSpacing == 0 ? 16'h5555 : 16'h0000;
            sent_edge[made] = sent_data[made];
        end
    endtask

    `include "demux_map.svh"

    // The second half of a word is driven here and captured at the next rising edge, which brings
    // the probe's newest sample (data bit 15)
    always @(negedge clk250) begin
        if (rst_n && dut.rx.half == 1'b0) word_number = word_number + 16'd1;
        following = word_number + 16'd1;
        make_words(following);
        if (dut.rx.half == 1'b0)
            drive_capture(sent_data[word_number], sent_edge[word_number]);
        else
            drive_capture({sent_data[following][7:0], sent_data[word_number][15:8]},
                          {sent_edge[following][7:0], sent_edge[word_number][15:8]});
        probe_driven = rst_n && dut.rx.half == 1'b1 && sent_data[word_number] != 16'h0;
    end

    always @(posedge clk250) begin
        if (probe_driven) probe_times.push_back($realtime);
        probe_driven = 1'b0;
    end

    integer errors = 0;

    // Data FIFO fill and ring entries summed when each probe's count is read
    integer read_fills[$];
    integer read_entries[$];
    always @(posedge clk) begin
        if (rst_n && count != 0) begin
            read_fills.push_back(fill);
            read_entries.push_back(count_words);
            if (count != 7'sd16) begin
                $display("error: probe read with %0d votes at %0t ps", count, $realtime);
                errors = errors + 1;
            end
        end
    end

    // Match each code change to the oldest probe
    real    worst = 0.0;
    real    best = 1.0e9;
    real    worst_by_fill[8];
    real    worst_by_entries[3];
    integer measured = 0;
    real    latency;

    always @(code) begin
        if (rst_n && probing) begin
            if (probe_times.size() > 0 && $realtime - probe_times[0] > (ProbeSpacing - 1) * WordPeriod) begin
                $display("error: probe at %0t ps changed no code", probe_times[0]);
                errors = errors + 1;
                void'(probe_times.pop_front());
            end
            if (probe_times.size() == 0 || read_fills.size() == 0) begin
                $display("error: code changed at %0t ps with no probe in flight", $realtime);
                errors = errors + 1;
            end else begin
                latency = $realtime - probe_times.pop_front();
                measured = measured + 1;
                if (latency > worst_by_fill[read_fills[0]]) worst_by_fill[read_fills[0]] = latency;
                if (latency > worst_by_entries[read_entries[0]]) worst_by_entries[read_entries[0]] = latency;
                if (latency > worst) worst = latency;
                if (latency < best) best = latency;
                void'(read_fills.pop_front());
                void'(read_entries.pop_front());
            end
        end
    end

    integer slips_before;
    integer probes_before;
    real    drift_signs[2] = '{1.0, -1.0};

    initial begin
        for (int i = 0; i < 8; i++) worst_by_fill[i] = 0.0;
        for (int i = 0; i < 3; i++) worst_by_entries[i] = 0.0;
        sent_data[0] = '0;
        sent_edge[0] = '0;
        if ($test$plusargs("slow_first")) drift_signs = '{-1.0, 1.0};

        // Reset, then check that no output is unknown
        repeat (4) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        // Icarus gets $isunknown wrong on a concatenation, so reduce with XOR instead
        if ((^{word_data, word_valid, count, count_words, fill, slips, code,
               pi_dt, pi_dsi, pi_dsq, pi_et, pi_esi, pi_esq}) === 1'bx) begin
            $display("error: unknown output after reset");
            errors = errors + 1;
        end

        // Recentre, then run with the 250 MHz side fast and then slow
        repeat (20) @(posedge clk);
        @(negedge clk) recentre = 1'b1;
        @(negedge clk) recentre = 1'b0;
        repeat (8) @(posedge clk);
        probing = 1'b1;

        foreach (drift_signs[run]) begin
            slips_before = slips;
            probes_before = measured;
            half250 = WordPeriod / 4.0 / (1.0 + drift_signs[run] * Drift);
            repeat (WordsPerRun) @(posedge clk);
            $display("run %0d: 250 MHz side %0d ppm, %0d probes, %0d FIFO slips", run,
                     $rtoi(drift_signs[run] * Drift * 1e6), measured - probes_before, slips - slips_before);
            if (slips == slips_before) begin
                $display("error: no slip in run %0d", run);
                errors = errors + 1;
            end
        end
        probing = 1'b0;
        repeat (ProbeSpacing) @(posedge clk);
        if (probe_times.size() != 0) begin
            $display("error: %0d probes changed no code", probe_times.size());
            errors = errors + 1;
        end

        for (int f = 0; f < 8; f++)
            if (worst_by_fill[f] > 0.0) $display("fill %0d: worst %.1f ps", f, worst_by_fill[f]);
        for (int e = 0; e < 3; e++)
            if (worst_by_entries[e] > 0.0) $display("ring entries summed %0d: worst %.1f ps", e, worst_by_entries[e]);
        $display("probes measured %0d, latency %.1f to %.1f ps", measured, best, worst);
        if (measured < 500) begin
            $display("error: only %0d probes measured", measured);
            errors = errors + 1;
        end
        if (worst_by_fill[1] == 0.0 || worst_by_fill[2] == 0.0) begin
            $display("error: the FIFO did not run at fills 1 and 2");
            errors = errors + 1;
        end
        if (errors != 0) $fatal(1, "%0d errors", errors);
        $display("latency_rtl_ps = %.3f", worst);
        $finish;
    end

endmodule
