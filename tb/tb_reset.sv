// Reset test of moirl_rx: every output known and at its reset value, with every input driven

`timescale 1ps / 1ps

module tb_reset;

    localparam int Wires = 16;
    localparam int WordPeriod = 8000;
    localparam int MostWords = 1000;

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

    // Clocks, each wire's 250 MHz clock at its own phase
    always #(WordPeriod / 2) clk = ~clk;

    for (genvar w = 0; w < Wires; w++) begin : clocks
        initial begin
            #(150 * w + 37);
            forever #(WordPeriod / 4) rxclk_250[w] = ~rxclk_250[w];
        end
    end

    // Demux words and comparator from a fixed seed
    integer seed = 7;

    always @(negedge clk) begin
        demux_d0 = {$random(seed), $random(seed)};
        demux_d1 = {$random(seed), $random(seed)};
        demux_e0 = {$random(seed), $random(seed)};
        demux_e1 = {$random(seed), $random(seed)};
        cal_cmp  = $random(seed);
    end

    integer errors = 0;

    // Icarus gets $isunknown wrong on a concatenation, so each output is reduced with XOR
    function automatic bit any_unknown();
        any_unknown = (^pi_data_therm) === 1'bx || (^pi_edge_therm) === 1'bx
                   || (^pi_data_si) === 1'bx || (^pi_data_sq) === 1'bx
                   || (^pi_edge_si) === 1'bx || (^pi_edge_sq) === 1'bx
                   || (^term_up) === 1'bx || (^term_dn) === 1'bx
                   || (^rep_dn_code) === 1'bx || (^rep_up_code) === 1'bx || (^rep_dn2_code) === 1'bx
                   || (^rep_dn_en) === 1'bx || (^rep_up_en) === 1'bx || (^rep_dn2_en) === 1'bx
                   || (^cal_sel) === 1'bx || (^cal_swap) === 1'bx
                   || (^reg_rdata) === 1'bx || (^train_done) === 1'bx || (^cal_fail) === 1'bx
                   || (^lock) === 1'bx || (^tx_word) === 1'bx;
    endfunction

    task automatic expect_value(input string name, input logic [255:0] got, input logic [255:0] want);
        if (got !== want) begin
            $display("error: %s is %0h, reset value %0h", name, got, want);
            errors = errors + 1;
        end
    endtask

    // PI codes at reset: data code 0 and edge code 16
    task automatic expect_codes_at_reset();
        expect_value("pi_data_therm", pi_data_therm, '0);
        expect_value("pi_data_si", pi_data_si, '0);
        expect_value("pi_data_sq", pi_data_sq, '0);
        expect_value("pi_edge_therm", pi_edge_therm, {(16 * Wires){1'b1}});
        expect_value("pi_edge_si", pi_edge_si, {Wires{1'b1}});
        expect_value("pi_edge_sq", pi_edge_sq, '0);
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        @(negedge clk) reg_addr = address;
        @(negedge clk) value = reg_rdata;
    endtask

    task automatic expect_register(input string name, input logic [7:0] address, input logic [31:0] want);
        logic [31:0] value;
        read_register(address, value);
        if (value !== want) begin
            $display("error: register %s (%h) reads %h, reset value %h", name, address, value, want);
            errors = errors + 1;
        end
    endtask

    // Every output stays known in every state that training reaches from here
    integer unknown_words = 0;
    always @(posedge clk) begin
        #1;
        if (any_unknown()) unknown_words = unknown_words + 1;
    end

    logic [31:0] value;

    initial begin
        // In reset
        repeat (5) @(posedge clk);
        #1000;
        if (any_unknown()) begin
            $display("error: unknown output in reset");
            errors = errors + 1;
        end
        expect_codes_at_reset();
        expect_value("term_up", term_up, 6'd32);
        expect_value("term_dn", term_dn, 6'd32);
        expect_value("rep_dn_code", rep_dn_code, 6'd32);
        expect_value("rep_up_code", rep_up_code, 6'd32);
        expect_value("rep_dn2_code", rep_dn2_code, 6'd32);
        expect_value("replica enables", {rep_dn_en, rep_up_en, rep_dn2_en}, '0);
        expect_value("cal_sel", cal_sel, 1'b0);
        expect_value("cal_swap", cal_swap, 1'b0);
        expect_value("reg_rdata", reg_rdata, '0);
        expect_value("train_done", train_done, 1'b0);
        expect_value("cal_fail", cal_fail, 1'b0);
        expect_value("lock", lock, '0);
        expect_value("tx_word", tx_word, 16'h0000);

        // Out of reset, in calibration, the CDRs held
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1000;
        expect_codes_at_reset();
        expect_register("CTRL", 8'h00, 32'h0);
        // the reset gains are generated into regs, so they are read from there
        expect_register("GAINS", 8'h01, {6'd0, dut.registers.KiReset, 6'd0, dut.registers.KpReset});
        expect_register("CAL_TIMEOUT", 8'h02, 32'd240);
        expect_register("ACQ_WORDS", 8'h03, 32'd360);
        expect_register("LOCK_TIMEOUT", 8'h04, 32'd300);
        expect_register("LOCK_RULE", 8'h05, {16'd1024, 16'd256});
        expect_register("CAL_SETTLE", 8'h06, 32'd2);
        expect_register("STATUS", 8'h08, 32'd1);
        expect_register("LOCK", 8'h09, 32'h0);
        expect_register("TERM", 8'h0A, {18'd0, 6'd32, 2'd0, 6'd32});
        for (int w = 0; w < Wires; w++) begin
            expect_register($sformatf("CODE %0d", w), 8'h10 + w, 32'h0);
            expect_register($sformatf("ERRORS %0d", w), 8'h20 + w, 32'h0);
            expect_register($sformatf("VOTES %0d", w), 8'h40 + w, 32'h0);
            read_register(8'h30 + w, value);
            if ((^value) === 1'bx) begin
                $display("error: SLIPS %0d unknown", w);
                errors = errors + 1;
            end
        end
        expect_register("unused", 8'h07, 32'h0);
        expect_register("unused", 8'hff, 32'h0);

        // Short acquisition and lock check in loopback, so the generator's word is on tx_word, then
        // on to the end of training
        @(negedge clk) begin
            reg_addr  = 8'h03;
            reg_wdata = 32'd16;
            reg_write = 1'b1;
        end
        @(negedge clk) begin
            reg_addr  = 8'h04;
            reg_wdata = 32'd32;
        end
        @(negedge clk) begin
            reg_addr  = 8'h00;
            reg_wdata = 32'd1;
        end
        @(negedge clk) reg_write = 1'b0;
        repeat (2) @(posedge clk);
        #1000;
        if (tx_word == 16'h0000 || (^tx_word) === 1'bx) begin
            $display("error: tx_word %h in loopback", tx_word);
            errors = errors + 1;
        end
        for (int n = 0; n < MostWords && !train_done; n++) @(posedge clk);
        read_register(8'h08, value);
        $display("training ended: STATUS %h, LOCK %h, TERM %0d %0d", value, lock, term_dn, term_up);
        if (value[4] !== 1'b1) begin
            $display("error: training did not end in %0d word clocks", MostWords);
            errors = errors + 1;
        end
        if (unknown_words != 0) begin
            $display("error: unknown output at %0d word clocks", unknown_words);
            errors = errors + 1;
        end

        // Reset again, in the middle of a word clock
        #3100 rst_n = 1'b0;
        #1000;
        expect_codes_at_reset();
        expect_value("term codes", {term_up, term_dn}, {6'd32, 6'd32});
        expect_value("train_done", train_done, 1'b0);
        expect_value("lock", lock, '0);
        expect_value("tx_word", tx_word, 16'h0000);

        if (errors != 0) begin
            $display("reset_test = fail");
            $fatal(1, "%0d errors", errors);
        end
        $display("reset_test = pass");
        $finish;
    end

endmodule
