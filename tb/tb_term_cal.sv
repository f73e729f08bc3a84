// term_cal against a behavioural replica: cases from a file, one line each of reference (ohm),
// comparator offset (mV) and settle (word clocks). The replica node and the comparator only
// follow a change after the settle time, so a decision taken early reads the old codes.

`timescale 1ps / 1ps

module tb_term_cal;

    localparam real Vdd = 1.8;
    localparam int  MostWords = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        abort = 1'b0;
    logic        cmp = 1'b0;
    logic  [7:0] settle = 8'd2;
    logic  [5:0] dn_code;
    logic  [5:0] up_code;
    logic  [5:0] dn2_code;
    logic        dn_en;
    logic        up_en;
    logic        dn2_en;
    logic        sel;
    logic        swap;
    logic  [5:0] term_dn;
    logic  [5:0] term_up;
    logic        busy;
    logic        done;
    logic [23:0] trips;

    term_cal dut (.*);

    always #4000 clk = ~clk;

    // Replica halves: an always-on base plus the code's legs. The pull-up's base differs from the
    // pull-down's so that step two has its own answer.
    function automatic real dn_ohm(input logic [5:0] code);
        dn_ohm = 7400.0 / (42.0 + code);
    endfunction

    function automatic real up_ohm(input logic [5:0] code);
        up_ohm = 7400.0 / (40.0 + code);
    endfunction

    real reference_ohm;
    real offset_mv;

    // Replica outputs as they were settle word clocks ago. At a rising edge the outputs still
    // hold what the edge before set, and seen[i] what was set i + 2 edges before.
    localparam int Delay = 64;
    logic [25:0] seen [Delay];
    logic [25:0] settled;
    real         pin_v;
    real         node_v;
    real         compared_v;

    always @(posedge clk) begin
        for (int i = Delay - 1; i > 0; i--) seen[i] <= seen[i-1];
        seen[0] <= {dn_code, up_code, dn2_code, dn_en, up_en, dn2_en, sel, swap};
    end

    assign settled = settle <= 8'd1 ? {dn_code, up_code, dn2_code, dn_en, up_en, dn2_en, sel, swap}
                                    : seen[settle - 8'd2];

    always @(posedge clk) begin
        logic [5:0] dn, up, dn2;
        logic       dn_on, up_on, dn2_on, node_selected, swapped;
        {dn, up, dn2, dn_on, up_on, dn2_on, node_selected, swapped} = settled;
        pin_v = dn_on ? Vdd * dn_ohm(dn) / (reference_ohm + dn_ohm(dn)) : Vdd;
        if (up_on && dn2_on) node_v = Vdd * dn_ohm(dn2) / (up_ohm(up) + dn_ohm(dn2));
        else                 node_v = up_on ? Vdd : 0.0;
        compared_v = node_selected ? node_v : pin_v;
        if (!swapped) cmp <= compared_v + offset_mv * 1e-3 > Vdd / 2.0;
        else          cmp <= Vdd / 2.0 + offset_mv * 1e-3 > compared_v;
    end

    // A step-one decision with the pull-up on, or a step-two decision without both node halves,
    // would read a node that the search is not meant to see
    integer errors = 0;

    always @(posedge clk) begin
        if (busy && (sel ? dn_en || !up_en || !dn2_en : !dn_en || up_en || dn2_en)) begin
            $display("error: replica halves %b%b%b with cal_sel %b", dn_en, up_en, dn2_en, sel);
            errors = errors + 1;
        end
    end

    string  path;
    integer file;
    integer scanned;
    integer number = 0;
    integer value;
    integer words;

    initial begin
        for (int i = 0; i < Delay; i++) seen[i] = '0;
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;

        while (!$feof(file)) begin
            scanned = $fscanf(file, "%f %f %d\n", reference_ohm, offset_mv, value);
            if (scanned != 3) $fatal(1, "bad case line %0d", number + 1);
            settle = value[7:0];
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            words = 1;
            while (!done && words < MostWords) begin
                @(negedge clk);
                words = words + 1;
            end
            if (!done) begin
                // The search is stuck at an end code: abort it as the time-out would
                @(negedge clk) abort = 1'b1;
                @(negedge clk) abort = 1'b0;
            end
            $display("case %0d done %0d words %0d term_dn %0d term_up %0d trips %0d %0d %0d %0d busy %0d",
                     number, done, words, term_dn, term_up, trips[5:0], trips[11:6], trips[17:12],
                     trips[23:18], busy);
            number = number + 1;
        end
        $fclose(file);
        if (errors != 0) $fatal(1, "%0d errors", errors);
        $display("cases = %0d", number);
        $finish;
    end

endmodule
