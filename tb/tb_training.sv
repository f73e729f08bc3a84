// Training of moirl_rx on a behavioural plant: ideal PRBS7 edges with per-wire skew and jitter,
// sampled at instants that follow each wire's PI code, and a replica comparator with an offset.
// One case a run, chosen by plusargs; it prints its figures and fails on any broken rule.

`timescale 1ps / 1fs

module tb_training;

    localparam int  Wires = 16;
    localparam real WordPeriod = 8000.0;
    localparam real UnitInterval = 500.0;
    localparam real StepPs = 15.625;
    localparam int  MostWords = 2500;

    logic                clk = 1'b0;
    logic                rst_n = 1'b0;
    logic    [Wires-1:0] rxclk_250 = '0;
    logic  [4*Wires-1:0] demux_d0 = '0;
    logic  [4*Wires-1:0] demux_d1 = '0;
    logic  [4*Wires-1:0] demux_e0 = '0;
    logic  [4*Wires-1:0] demux_e1 = '0;
    logic                cal_cmp = 1'b0;
    logic          [7:0] reg_addr = '0;
    logic         [31:0] reg_wdata = '0;
    logic                reg_write = 1'b0;

    logic [16*Wires-1:0] pi_data_therm;
    logic [16*Wires-1:0] pi_edge_therm;
    logic    [Wires-1:0] pi_data_si;
    logic    [Wires-1:0] pi_data_sq;
    logic    [Wires-1:0] pi_edge_si;
    logic    [Wires-1:0] pi_edge_sq;
    logic          [5:0] term_up;
    logic          [5:0] term_dn;
    logic          [5:0] rep_dn_code;
    logic          [5:0] rep_up_code;
    logic          [5:0] rep_dn2_code;
    logic                rep_dn_en;
    logic                rep_up_en;
    logic                rep_dn2_en;
    logic                cal_sel;
    logic                cal_swap;
    logic         [31:0] reg_rdata;
    logic                train_done;
    logic                cal_fail;
    logic    [Wires-1:0] lock;
    logic         [15:0] tx_word;

    moirl_rx dut (.*);

    always #(WordPeriod / 2.0) clk = ~clk;

    // Case settings
    real    reference_ohm = 100.0;
    real    offset_mv = 0.0;
    real    jitter_ps = 10.0;
    integer stuck_low = -1;
    integer stuck_high = -1;

    // PRBS7, each wire at its own place in the sequence
    logic prbs [127];

    initial begin
        logic [6:0] state;
        state = 7'h7f;
        for (int n = 0; n < 127; n++) begin
            prbs[n] = state[6];
            state = {state[5:0], state[6] ^ state[5]};
        end
    end

    // Replica law: an always-on base of 42 LSB plus the code's LSBs, 100 ohm at code 32
    function automatic real half_ohm(input logic [5:0] code);
        half_ohm = 100.0 * 74.0 / (42.0 + code);
    endfunction

    // Comparator, clocked by the word clock. The offset adds to the input on the plus side, which
    // carries the node when straight and VDD/2 when swapped.
    localparam real Vdd = 1.8;
    real pin_v;
    real node_v;
    real compared_v;

    always @(posedge clk) begin
        pin_v  = rep_dn_en ? Vdd * half_ohm(rep_dn_code) / (reference_ohm + half_ohm(rep_dn_code)) : Vdd;
        if (rep_up_en && rep_dn2_en)
            node_v = Vdd * half_ohm(rep_dn2_code) / (half_ohm(rep_up_code) + half_ohm(rep_dn2_code));
        else
            node_v = rep_up_en ? Vdd : 0.0;
        compared_v = cal_sel ? node_v : pin_v;
        if (!cal_swap) cal_cmp <= compared_v + offset_mv * 1e-3 > Vdd / 2.0;
        else           cal_cmp <= Vdd / 2.0 + offset_mv * 1e-3 > compared_v;
    end

    // Wires
    real    skew_ps [Wires];
    real    phase_ps [Wires];
    integer last_code [Wires];
    integer seed = 11;

    function automatic integer code_of(input logic [15:0] therm, input logic si, input logic sq);
        integer quadrant;
        integer units;
        quadrant = !si && !sq ? 0 : si && !sq ? 1 : si && sq ? 2 : 3;
        units = $countones(therm);
        code_of = 16 * quadrant + (quadrant % 2 == 0 ? units : 16 - units);
    endfunction

    function automatic integer wire_code(input integer w);
        wire_code = code_of(pi_data_therm[16*w +: 16], pi_data_si[w], pi_data_sq[w]);
    endfunction

    // The sampling phase follows the code without wrapping, as the PI's output does
    always @(posedge clk) begin
        #1;
        for (int w = 0; w < Wires; w++) begin
            integer code;
            integer move;
            code = wire_code(w);
            move = ((code - last_code[w] + 96) % 64) - 32;
            phase_ps[w] = phase_ps[w] + move * StepPs;
            last_code[w] = code;
        end
    end

    // Loopback: tx_word leaves bit 0 first from the word clock edge after the one that took it,
    // and the case loopback closes it onto every wire in place of the PRBS7 above
    localparam int SentBits = 4096;
    logic sent [SentBits];
    logic closed = 1'b0;

    initial for (int n = 0; n < SentBits; n++) sent[n] = 1'b0;

    always @(posedge clk) begin
        integer first;
        first = $rtoi($realtime / UnitInterval) + 16;
        #1;
        for (int j = 0; j < 16; j++) sent[(first + j) % SentBits] = tx_word[j];
    end

    function automatic logic sample(input integer w, input real at_ps);
        real    t;
        integer n;
        if (w == stuck_low) return 1'b0;
        if (w == stuck_high) return 1'b1;
        t = at_ps + phase_ps[w] - skew_ps[w] + (jitter_ps > 0.0 ? $dist_normal(seed, 0, $rtoi(jitter_ps * 100.0)) / 100.0 : 0.0);
        n = $rtoi($floor(t / UnitInterval));
        if (closed) sample = sent[((n % SentBits) + SentBits) % SentBits];
        else        sample = prbs[((n % 127) + 127) % 127];
    endfunction

    // Demux words for the capture at time capture_ps, in the transistor bit map: each q is taken
    // this long before the capture (ns) on its slicer's clock
    //   d0 7.00 6.00 5.00 4.00, e1 6.25 5.25 4.25 3.25, d1 5.50 4.50 3.50 2.50, e0 4.75 3.75 2.75 1.75
    for (genvar w = 0; w < Wires; w++) begin : plant
        initial begin
            #(173.0 * w + 41.0);
            forever #(WordPeriod / 4.0) rxclk_250[w] = ~rxclk_250[w];
        end

        always @(posedge rxclk_250[w]) begin
            real capture_ps;
            #1000;
            capture_ps = $realtime + 3000.0;
            for (int q = 0; q < 4; q++) begin
                demux_d0[4*w + q] = sample(w, capture_ps - 7000.0 + 1000.0 * q);
                demux_e1[4*w + q] = sample(w, capture_ps - 6250.0 + 1000.0 * q);
                demux_d1[4*w + q] = sample(w, capture_ps - 5500.0 + 1000.0 * q);
                demux_e0[4*w + q] = sample(w, capture_ps - 4750.0 + 1000.0 * q);
            end
        end
    end

    // Register port
    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk) begin
            reg_addr  = address;
            reg_wdata = value;
            reg_write = 1'b1;
        end
        @(negedge clk) reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        @(negedge clk) reg_addr = address;
        @(negedge clk) value = reg_rdata;
    endtask

    integer errors = 0;

    task automatic fail(input string message);
        $display("error: %s", message);
        errors = errors + 1;
    endtask

    // Ideal trip code of the replica at a resistance
    function automatic real ideal_code(input real ohm);
        ideal_code = 100.0 * 74.0 / ohm - 42.0;
    endfunction

    task automatic wait_for_training(output integer words);
        words = 0;
        while (!train_done && words < MostWords) begin
            @(posedge clk);
            words = words + 1;
        end
    endtask

    logic [31:0] value;
    logic [31:0] status;
    integer      words;
    integer      held_code [Wires];
    string       case_name;

    initial begin
        for (int w = 0; w < Wires; w++) begin
            skew_ps[w] = 37.0 + 125.0 * (w - 7.5) / 7.5;
            phase_ps[w] = 0.0;
            last_code[w] = 0;
        end
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case= given");
        void'($value$plusargs("reference=%f", reference_ohm));
        void'($value$plusargs("offset=%f", offset_mv));
        void'($value$plusargs("jitter=%f", jitter_ps));
        void'($value$plusargs("stuck_low=%d", stuck_low));
        void'($value$plusargs("stuck_high=%d", stuck_high));

        repeat (3) @(posedge clk);
        #1234 rst_n = 1'b1;
        // The word-clock reset lets go two edges after rst_n, and a write before that is lost
        if (case_name == "loopback") begin
            closed = 1'b1;
            repeat (2) @(posedge clk);
            write_register(8'h00, 32'h1);
        end
        wait_for_training(words);
        read_register(8'h08, status);
        read_register(8'h0B, value);
        $display("case %s: training ended after %0d word clocks (%.2f us), STATUS %h, LOCK %h",
                 case_name, words, words * WordPeriod * 1e-6, status, lock);
        $display("term_dn %0d term_up %0d (ideal %.2f), trips dn %0d %0d up %0d %0d",
                 term_dn, term_up, ideal_code(reference_ohm), value[5:0], value[13:8], value[21:16], value[29:24]);
        if (!train_done) fail("training did not end");

        if (case_name == "train" || case_name == "loopback" || case_name == "offset") begin
            if (cal_fail || status[5]) fail("calibration failed");
            if (status[6] || lock != '1) fail($sformatf("lock %h, STATUS %h", lock, status));
            if (words * WordPeriod > 7.0e6) fail("training took more than 7 us");
            if ($abs(term_dn - ideal_code(reference_ohm)) > 1.0 || $abs(term_up - ideal_code(reference_ohm)) > 1.0)
                fail("termination codes off the ideal by more than 1 LSB");

            // Mission: no errors over 200 words, codes steady
            repeat (200) @(posedge clk);
            for (int w = 0; w < Wires; w++) begin
                read_register(8'h20 + w, value);
                if (value != 0) fail($sformatf("wire %0d counted %0d errors in mission", w, value));
                read_register(8'h40 + w, value);
                if (value < 1024) fail($sformatf("wire %0d locked on %0d votes", w, value));
            end
            read_register(8'h10, value);
            $display("wire 0 code %0d, sampling phase %.1f ps", value, phase_ps[0]);
        end else if (case_name == "range") begin
            if (!cal_fail || status[2:0] != 3'd6) fail("an out-of-range reference did not stop training");
            if (lock != '0) fail("a wire locked after a calibration failure");
            if (reference_ohm > 100.0 && term_dn != 6'd0) fail("the search did not end at code 0");
            if (reference_ohm < 100.0 && term_dn != 6'd63) fail("the search did not end at code 63");
        end else if (case_name == "stuck") begin
            if (!status[6]) fail("no lock_fail with a stuck wire");
            for (int w = 0; w < Wires; w++)
                if (lock[w] == (w == stuck_low || w == stuck_high))
                    fail($sformatf("wire %0d lock %0d", w, lock[w]));
        end else if (case_name == "freeze") begin
            if (lock != '1) fail("not every wire locked");
            write_register(8'h00, 32'h2);
            @(posedge clk) #1;
            for (int w = 0; w < Wires; w++) held_code[w] = wire_code(w);
            for (int w = 0; w < Wires; w++) skew_ps[w] = skew_ps[w] + 100.0;
            repeat (100) @(posedge clk);
            for (int w = 0; w < Wires; w++)
                if (wire_code(w) != held_code[w]) fail($sformatf("wire %0d moved while frozen", w));

            // The vote sign: later data must move every code later by about 100 ps
            write_register(8'h00, 32'h0);
            repeat (300) @(posedge clk);
            for (int w = 0; w < Wires; w++) begin
                integer moved;
                moved = ((wire_code(w) - held_code[w] + 96) % 64) - 32;
                if (moved < 4 || moved > 9) fail($sformatf("wire %0d moved %0d codes for 100 ps", w, moved));
            end
        end else begin
            fail({"unknown case ", case_name});
        end

        if (errors != 0) $fatal(1, "%0d errors", errors);
        $display("training_case = pass");
        $finish;
    end

endmodule
