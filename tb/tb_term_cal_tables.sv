// term_cal against a replica given as tables, to hold the model's search to the logic's. The file
// holds vdd and vref, the node table (64 rows of the second pull-down's code, 64 pull-up codes
// each), and then cases of offset (mV), settle and the 64 pin voltages. Each case starts from
// reset, and every decision is printed.

`timescale 1ps / 1ps

module tb_term_cal_tables;

    localparam int MostWords = 600;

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

    // Replica tables
    real vdd;
    real vref;
    real offset_mv;
    real pin_v [64];
    real node_v [64*64];

    // Comparator, as the plant's: straight 1 above vref + offset, swapped 1 below vref - offset.
    // It answers 1 ps after each edge and the logic samples it on the next one.
    real compared_v;

    always @(posedge clk) begin
        #1;
        if (!sel) compared_v = dn_en ? pin_v[dn_code] : vdd;
        else if (up_en && dn2_en) compared_v = node_v[64*dn2_code + up_code];
        else compared_v = up_en ? vdd : 0.0;
        if (!swap) cmp = compared_v > vref + offset_mv * 1e-3;
        else       cmp = compared_v < vref - offset_mv * 1e-3;
    end

    // Decisions, as term_cal takes them
    integer number = 0;

    always @(posedge clk) begin
        if (rst_n && busy && !start && !abort && dut.wait_count == 9'd0)
            $display("case %0d decision %0d %0d %0d %0d", number, dut.step, dut.swapped, dut.code,
                     dut.cmp_sync[1]);
    end

    string  path;
    integer file;
    integer scanned;
    integer value;
    integer words;

    initial begin
        if (!$value$plusargs("tables=%s", path)) $fatal(1, "no +tables= given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        scanned = $fscanf(file, "%f %f\n", vdd, vref);
        if (scanned != 2) $fatal(1, "bad supply line");
        for (int index = 0; index < 64 * 64; index++) begin
            scanned = $fscanf(file, "%f", node_v[index]);
            if (scanned != 1) $fatal(1, "bad node table at %0d", index);
        end

        while (!$feof(file)) begin
            scanned = $fscanf(file, "%f %d\n", offset_mv, value);
            if (scanned != 2) $fatal(1, "bad case line %0d", number + 1);
            settle = value[7:0];
            for (int code = 0; code < 64; code++) begin
                scanned = $fscanf(file, "%f ", pin_v[code]);
                if (scanned != 1) $fatal(1, "bad pin table in case %0d", number);
            end

            // Each case from reset, as the model's search starts
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            words = 1;
            while (!done && words < MostWords) begin
                @(negedge clk);
                words = words + 1;
            end
            if (!done) begin
                @(negedge clk) abort = 1'b1;
                @(negedge clk) abort = 1'b0;
            end
            $display("case %0d result done %0d term_dn %0d term_up %0d trips %0d %0d %0d %0d", number, done,
                     term_dn, term_up, trips[5:0], trips[11:6], trips[17:12], trips[23:18]);
            number = number + 1;
        end
        $fclose(file);
        $display("cases = %0d", number);
        $finish;
    end

endmodule
