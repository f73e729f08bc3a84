// Word assembly, Alexander votes and the two crossings into the word clock for one data wire.
// Every second rxclk_250 cycle the 16-bit data word goes into a 4-word FIFO and its signed vote
// count into a 4-entry vote ring, each with its own Gray write pointer. The word clock sums every
// ring entry that became visible since its last cycle, so the votes never wait behind the FIFO's
// fill, while the FIFO reader holds its fill at 1 or 2 with counted whole-word slips.

module wire_rx (
    // 250 MHz side
    input  logic              clk250,
    input  logic              rst250_n,
    input  logic        [3:0] data0,    // d0 demux, clk_d
    input  logic        [3:0] data1,    // d1 demux, clk_db
    input  logic        [3:0] edge0,    // e0 demux, clk_e
    input  logic        [3:0] edge1,    // e1 demux, clk_eb

    // Word-clock side
    input  logic              clk,
    input  logic              rst_n,
    input  logic              recentre,
    output logic       [15:0] word_data,
    output logic              word_valid,
    output logic        [2:0] fill,
    output logic        [7:0] slips,
    output logic signed [6:0] count,
    output logic        [1:0] count_words
);

    // Realignment
    // The frame enable reaches the d1 and e0 demuxes later than d0, so in one capture the d1 word
    // holds samples one place newer and the e0 word two places newer than d0's window. We hold
    // d1 q3 and e0 q2, q3 for one capture, which delays no sample that this half's votes can use.
    // Half n then holds data bits 8n .. 8n+7 and edge samples 8n .. 8n+7, edge sample k lying
    // between data bits k and k + 1:
    //   even data bits   d0 q0 q1 q2 q3
    //   odd data bits    d1 q3 (previous capture), q0 q1 q2
    //   even edge bits   e0 q2 q3 (previous capture), q0 q1
    //   odd edge bits    e1 q0 q1 q2 q3
    logic       carry_data;
    logic [1:0] carry_edge;
    logic [3:0] data1_aligned;
    logic [3:0] edge0_aligned;

    assign data1_aligned = {data1[2:0], carry_data};
    assign edge0_aligned = {edge0[1:0], carry_edge};

    // Input registers, bits in time order
    logic [7:0] in_data;
    logic [7:0] in_edge;
    logic       in_second;
    logic       half;

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            carry_data <= 1'b0;
            carry_edge <= '0;
            in_data    <= '0;
            in_edge    <= '0;
            in_second  <= 1'b0;
            half       <= 1'b0;
        end else begin
            carry_data <= data1[3];
            carry_edge <= edge0[3:2];
            in_data    <= {data1_aligned[3], data0[3], data1_aligned[2], data0[2],
                           data1_aligned[1], data0[1], data1_aligned[0], data0[0]};
            in_edge    <= {edge1[3], edge0_aligned[3], edge1[2], edge0_aligned[2],
                           edge1[1], edge0_aligned[1], edge1[0], edge0_aligned[0]};
            in_second  <= half;
            half       <= ~half;
        end
    end

    // Votes of the registered half. Edge run bit n lies between data run bits n and n + 1, and a
    // transition whose edge sample still holds the earlier bit votes early (+1).
    logic              last_data;
    logic              last_edge;
    logic [8:0]        data_run;
    logic [8:0]        edge_run;
    logic [7:0]        transition;
    logic [7:0]        after;
    logic [7:0]        early;
    logic [7:0]        late;
    logic signed [4:0] half_votes;

    assign data_run   = {in_data, last_data};
    assign edge_run   = {in_edge, last_edge};
    assign transition = data_run[7:0] ^ data_run[8:1];
    assign after      = edge_run[7:0] ^ data_run[7:0];
    assign early      = transition & ~after;
    assign late       = transition & after;
    assign half_votes = 5'($countones(early)) - 5'($countones(late));

    // Word assembly, FIFO and vote ring writes
    localparam int Depth = 4;

    logic [7:0]        held_data;
    logic signed [4:0] held_votes;
    logic [15:0]       data_mem [Depth];
    logic signed [5:0] vote_mem [Depth];
    logic [2:0]        wptr;
    logic [2:0]        wptr_gray;
    logic [2:0]        vptr;
    logic [2:0]        vptr_gray;

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            last_data  <= 1'b0;
            last_edge  <= 1'b0;
            held_data  <= '0;
            held_votes <= '0;
            wptr       <= '0;
            wptr_gray  <= '0;
            vptr       <= '0;
            vptr_gray  <= '0;
            for (int i = 0; i < Depth; i++) begin
                data_mem[i] <= '0;
                vote_mem[i] <= '0;
            end
        end else begin
            last_data <= in_data[7];
            last_edge <= in_edge[7];
            if (!in_second) begin
                held_data  <= in_data;
                held_votes <= half_votes;
            end else begin
                data_mem[wptr[1:0]] <= {in_data, held_data};
                wptr      <= wptr + 3'd1;
                wptr_gray <= (wptr + 3'd1) ^ ((wptr + 3'd1) >> 1);
                vote_mem[vptr[1:0]] <= 6'(held_votes) + 6'(half_votes);
                vptr      <= vptr + 3'd1;
                vptr_gray <= (vptr + 3'd1) ^ ((vptr + 3'd1) >> 1);
            end
        end
    end

    // Pointer synchronisers
    // The first stage runs on the falling edge. For the FIFO, a full cycle per stage would leave up
    // to three words in flight behind the visible fill, and at a fill of 2 the writer would overrun
    // the 4-word memory; half a cycle leaves at most two. For the ring it saves half a word clock
    // of loop latency. Either way the first stage still has 4 ns to resolve.
    logic [2:0] wsync1;
    logic [2:0] wsync2;
    logic [2:0] vsync1;
    logic [2:0] vsync2;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wsync1 <= '0;
            vsync1 <= '0;
        end else begin
            wsync1 <= wptr_gray;
            vsync1 <= vptr_gray;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wsync2 <= '0;
            vsync2 <= '0;
        end else begin
            wsync2 <= wsync1;
            vsync2 <= vsync1;
        end
    end

    function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
        gray_to_binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // Vote ring read
    // Every entry that became visible is summed into this word clock's count. Three or more only
    // appear when the two clocks are far off the same frequency, and the rest then waits a cycle,
    // so the count stays within 7 bits and no entry is dropped or read twice.
    logic [2:0] vsync_bin;
    logic [2:0] vread;
    logic [2:0] ready;
    logic [2:0] vnext;

    assign vsync_bin   = gray_to_binary(vsync2);
    assign ready       = vsync_bin - vread;
    assign count_words = ready >= 3'd2 ? 2'd2 : ready[1:0];
    assign vnext       = vread + 3'd1;
    assign count       = (count_words != 2'd0 ? 7'(vote_mem[vread[1:0]]) : 7'sd0)
                       + (count_words == 2'd2 ? 7'(vote_mem[vnext[1:0]]) : 7'sd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) vread <= '0;
        else        vread <= vread + 3'(count_words);
    end

    // FIFO read
    logic [2:0] wsync_bin;
    logic [2:0] rptr;
    logic       running;
    logic       insert;
    logic       drop;
    logic [2:0] read_at;
    logic [7:0] recentre_slips;

    assign wsync_bin = gray_to_binary(wsync2);
    assign fill      = wsync_bin - rptr;
    assign insert    = running && !recentre && fill == 3'd0;
    assign drop      = running && !recentre && fill >= 3'd3;
    assign read_at   = recentre ? wsync_bin - 3'd1 : drop ? rptr + 3'd1 : rptr;

    // A recentre that finds the FIFO empty inserts a word, and one that finds it fuller than 1
    // drops the words in between. Either is a slip of the new count.
    assign recentre_slips = fill == 3'd0 ? 8'd1 : 8'(fill - 3'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rptr    <= '0;
            running <= 1'b0;
            slips   <= '0;
        end else begin
            if (recentre) begin
                rptr    <= wsync_bin;
                running <= 1'b1;
            end else if (!running) begin
                if (fill != 3'd0) begin
                    rptr    <= rptr + 3'd1;
                    running <= 1'b1;
                end
            end else if (!insert) begin
                rptr <= read_at + 3'd1;
            end

            if (recentre)
                slips <= recentre_slips;
            else if ((insert || drop) && slips != 8'hff)
                slips <= slips + 8'd1;
        end
    end

    assign word_valid = recentre ? fill != 3'd0 : running ? !insert : fill != 3'd0;
    assign word_data  = word_valid ? data_mem[read_at[1:0]] : '0;

endmodule
