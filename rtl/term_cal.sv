// Termination calibration: step one finds the pull-down code that matches the reference resistor
// on its pin, step two the pull-up code that matches a second pull-down at that code on the
// internal node. Each search is a 6-bit successive approximation and then a check that steps the
// code until two adjacent codes straddle VDD/2, once with the comparator straight and once
// swapped, and the two trip codes are averaged to cancel the comparator's offset. Out of range
// the check stays at the end code and keeps deciding until abort.

module term_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        cmp,
    input  logic  [7:0] settle,
    output logic  [5:0] dn_code,
    output logic  [5:0] up_code,
    output logic  [5:0] dn2_code,
    output logic        dn_en,
    output logic        up_en,
    output logic        dn2_en,
    output logic        sel,
    output logic        swap,
    output logic  [5:0] term_dn,
    output logic  [5:0] term_up,
    output logic        busy,
    output logic        done,
    output logic [23:0] trips
);

    localparam logic [5:0] MidCode = 6'd32;

    // Comparator synchroniser. The wait after each change covers these two stages.
    logic [1:0] cmp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_sync <= '0;
        else        cmp_sync <= {cmp_sync[0], cmp};
    end

    // A crossed code has the node past VDD/2 in the direction its code moves it: the pin falls as
    // the pull-down code rises, the node rises with the pull-up code. Swapped inputs invert cmp.
    logic step;
    logic swapped;
    logic crossed;

    assign crossed = cmp_sync[1] ^ swapped ^ ~step;

    // Search state
    logic       tracking;
    logic [5:0] code;
    logic [5:0] result;
    logic [2:0] bit_index;
    logic       below_clear;
    logic       above_crossed;
    logic [5:0] first_trip;
    logic [8:0] wait_count;

    logic       found;
    logic [5:0] trip;
    logic [5:0] next_code;
    logic [5:0] next_result;
    logic [6:0] trip_sum;
    logic [5:0] average;

    // One decision: the next code, or the trip code when found. The approximation tries
    // result + 2^bit - 1, and an uncrossed code there keeps the bit.
    always_comb begin
        found       = 1'b0;
        trip        = code;
        next_code   = code;
        next_result = result | (crossed ? 6'd0 : 6'd1 << bit_index);
        if (!tracking) begin
            if (bit_index == 3'd0) next_code = next_result;
            else                   next_code = next_result + (6'd1 << (bit_index - 3'd1)) - 6'd1;
        end else if (crossed) begin
            if (below_clear)         found = 1'b1;
            else if (code != 6'd0)   next_code = code - 6'd1;
        end else begin
            if (above_crossed) begin
                found = 1'b1;
                trip  = code + 6'd1;
            end else if (code != 6'd63) begin
                next_code = code + 6'd1;
            end
        end
    end

    // A trip code is the first code past the threshold, on average half a code above the
    // crossing, so we take half a code off the mean of the two and round down. Both trips are
    // at least 1, because a found crossing has an uncrossed code below it.
    assign trip_sum = 7'(first_trip) + 7'(trip) - 7'd1;
    assign average  = trip_sum[6:1];

    assign dn_en  = busy && !step;
    assign up_en  = busy && step;
    assign dn2_en = busy && step;
    assign sel    = busy && step;
    assign swap   = busy && swapped;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy          <= 1'b0;
            done          <= 1'b0;
            step          <= 1'b0;
            swapped       <= 1'b0;
            tracking      <= 1'b0;
            code          <= MidCode - 6'd1;
            result        <= '0;
            bit_index     <= 3'd5;
            below_clear   <= 1'b0;
            above_crossed <= 1'b0;
            first_trip    <= '0;
            wait_count    <= '0;
            dn_code       <= MidCode;
            up_code       <= MidCode;
            dn2_code      <= MidCode;
            term_dn       <= MidCode;
            term_up       <= MidCode;
            trips         <= '0;
        end else if (start) begin
            busy          <= 1'b1;
            done          <= 1'b0;
            step          <= 1'b0;
            swapped       <= 1'b0;
            tracking      <= 1'b0;
            code          <= MidCode - 6'd1;
            result        <= '0;
            bit_index     <= 3'd5;
            below_clear   <= 1'b0;
            above_crossed <= 1'b0;
            dn_code       <= MidCode - 6'd1;
            wait_count    <= 9'(settle) + 9'd2;
            trips         <= '0;
        end else if (abort) begin
            // Codes stay where the search ended
            busy <= 1'b0;
            if (busy && !step) term_dn <= dn_code;
            if (busy && step)  term_up <= up_code;
        end else if (busy) begin
            if (wait_count != 9'd0) begin
                wait_count <= wait_count - 9'd1;
            end else begin
                wait_count <= 9'(settle) + 9'd2;

                // Next search, next step, or the end
                if (found) begin
                    tracking      <= 1'b0;
                    result        <= '0;
                    bit_index     <= 3'd5;
                    below_clear   <= 1'b0;
                    above_crossed <= 1'b0;
                    code          <= MidCode - 6'd1;
                    if (!swapped) begin
                        first_trip <= trip;
                        swapped    <= 1'b1;
                        if (!step) begin
                            trips[5:0] <= trip;
                            dn_code    <= MidCode - 6'd1;
                        end else begin
                            trips[17:12] <= trip;
                            up_code      <= MidCode - 6'd1;
                        end
                    end else if (!step) begin
                        trips[11:6] <= trip;
                        term_dn     <= average;
                        dn_code     <= average;
                        dn2_code    <= average;
                        up_code     <= MidCode - 6'd1;
                        step        <= 1'b1;
                        swapped     <= 1'b0;
                    end else begin
                        trips[23:18] <= trip;
                        term_up      <= average;
                        up_code      <= average;
                        swapped      <= 1'b0;
                        busy         <= 1'b0;
                        done         <= 1'b1;
                    end

                // Next code of this search
                end else begin
                    code <= next_code;
                    if (!step) dn_code <= next_code;
                    else       up_code <= next_code;
                    if (!tracking) begin
                        result <= next_result;
                        if (bit_index == 3'd0) tracking <= 1'b1;
                        else                   bit_index <= bit_index - 3'd1;
                    end else begin
                        below_clear   <= !crossed && next_code != code;
                        above_crossed <= crossed && next_code != code;
                    end
                end
            end
        end
    end

endmodule
