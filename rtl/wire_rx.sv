// Word assembly, Alexander votes and the crossing into the word clock for one data wire.
// At the rxclk_250 edge that captures a word's second half, the word goes into a 4-word data ring
// and the Gray write pointer moves. Its votes are summed over the next two 250 MHz cycles into a
// two-entry vote store, as the word's count and as its count plus the previous word's. The word
// clock takes the newest word's count as soon as the pointer shows it, or the pair count when the
// pointer moved by two, while the data ring reader holds its fill at 1 or 2 with counted
// whole-word slips.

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
    logic [7:0] half_data;
    logic [7:0] half_edge;

    assign data1_aligned = {data1[2:0], carry_data};
    assign edge0_aligned = {edge0[1:0], carry_edge};
    assign half_data     = {data1_aligned[3], data0[3], data1_aligned[2], data0[2],
                            data1_aligned[1], data0[1], data1_aligned[0], data0[0]};
    assign half_edge     = {edge1[3], edge0_aligned[3], edge1[2], edge0_aligned[2],
                            edge1[1], edge0_aligned[1], edge1[0], edge0_aligned[0]};

    // Input registers, bits in time order. Half is set while the pins carry a second half.
    logic [7:0] in_data;
    logic [7:0] in_edge;
    logic       last_data;
    logic       last_edge;
    logic       half;

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            carry_data <= 1'b0;
            carry_edge <= '0;
            in_data    <= '0;
            in_edge    <= '0;
            last_data  <= 1'b0;
            last_edge  <= 1'b0;
            half       <= 1'b0;
        end else begin
            carry_data <= data1[3];
            carry_edge <= edge0[3:2];
            in_data    <= half_data;
            in_edge    <= half_edge;
            last_data  <= in_data[7];
            last_edge  <= in_edge[7];
            half       <= ~half;
        end
    end

    // Votes of two transitions, -2 to 2. Transition n lies between data bits n and n + 1, and one
    // whose edge sample still holds the earlier bit votes early (+1).
    function automatic logic signed [2:0] pair_votes(input logic [2:0] data_run,
                                                     input logic [1:0] edge_run);
        logic [1:0] transition;
        logic [1:0] early;
        logic [1:0] late;
        logic       negative;
        transition = data_run[1:0] ^ data_run[2:1];
        early      = transition & ~(edge_run ^ data_run[1:0]);
        late       = transition & (edge_run ^ data_run[1:0]);
        negative   = (late[0] && !early[1]) || (late[1] && !early[0]);
        return {negative, (early[0] && early[1]) || negative, transition[0] ^ transition[1]};
    endfunction

    function automatic logic signed [3:0] quarter_votes(input logic [4:0] data_run,
                                                        input logic [3:0] edge_run);
        return 4'(pair_votes(data_run[2:0], edge_run[1:0]))
             + 4'(pair_votes(data_run[4:2], edge_run[3:2]));
    endfunction

    // Write pointer and the store of word counts, which the sums below also read
    logic [2:0]        wptr;
    logic signed [5:0] vote_mem [2];

    // Second-half register and the first half's quarter votes, both loaded with the second half:
    // data bits 7 .. 15 and edge samples 7 .. 14, and the quarters of bits -1 .. 7, bit -1 being
    // the last of the word before
    logic [8:0]        second_run;
    logic [7:0]        second_edges;
    logic signed [3:0] first_low;
    logic signed [3:0] first_high;

    always_ff @(posedge clk250) begin
        if (half) begin
            second_run   <= {half_data, in_data[7]};
            second_edges <= {half_edge[6:0], in_edge[7]};
            first_low    <= quarter_votes({in_data[3:0], last_data}, {in_edge[2:0], last_edge});
            first_high   <= quarter_votes(in_data[7:3], in_edge[6:3]);
        end
    end

    // Votes of the word, and of the word and the one before, whose count is in the vote store.
    // These registers and the store load only with a second half, so the paths between them are
    // two-cycle paths in the timing constraints.
    logic signed [4:0] first_votes;
    logic signed [5:0] first_pair;
    logic signed [4:0] second_votes;
    logic signed [5:0] new_votes;
    logic signed [6:0] new_pair;

    assign first_votes  = 5'(first_low) + 5'(first_high);
    assign first_pair   = 6'(first_low) + 6'(first_high) + vote_mem[wptr[0]];
    assign second_votes = 5'(quarter_votes(second_run[4:0], second_edges[3:0]))
                        + 5'(quarter_votes(second_run[8:4], second_edges[7:4]));
    assign new_votes    = 6'(first_votes) + 6'(second_votes);
    assign new_pair     = 7'(first_pair) + 7'(second_votes);

    // Writes. The stores need no reset because the reader only takes entries that the pointer has
    // announced. A word's votes go into the vote store at the edge that captures the next word's
    // second half, when the pointer has already moved past it.
    localparam int Depth = 4;

    logic [15:0]       data_mem [Depth];
    logic signed [6:0] pair_mem [2];
    logic [2:0]        wptr_gray;
    logic              voted;

    assign voted = ~wptr[0];

    always_ff @(posedge clk250) begin
        if (half) begin
            data_mem[wptr[1:0]] <= {half_data, in_data};
            vote_mem[voted]     <= new_votes;
            pair_mem[voted]     <= new_pair;
        end
    end

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            wptr      <= '0;
            wptr_gray <= '0;
        end else if (half) begin
            wptr      <= wptr + 3'd1;
            wptr_gray <= (wptr + 3'd1) ^ ((wptr + 3'd1) >> 1);
        end
    end

    // Pointer synchronisers
    // The first stage runs on the falling edge. For the ring, a full cycle per stage would leave up
    // to three words in flight behind the visible fill, and at a fill of 2 the writer would overrun
    // the 4-word memory; half a cycle leaves at most two. For the votes it saves half a word clock
    // of loop latency. Either way the first stage still has 4 ns to resolve.
    logic [2:0] wsync1;
    logic [2:0] wsync2;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) wsync1 <= '0;
        else        wsync1 <= wptr_gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) wsync2 <= '0;
        else        wsync2 <= wsync1;
    end

    function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
        gray_to_binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    function automatic logic [2:0] binary_to_gray(input logic [2:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    logic [2:0] wsync_bin;

    assign wsync_bin = gray_to_binary(wsync2);

    // Vote read
    // The newest visible word's count, or its pair count when the pointer moved by two. The
    // votes of a word land 8 ns after its pointer moves and are first taken 12 ns after it moves
    // (falling-edge stage, rising-edge stage and one word clock), so they have 4 ns less the
    // clock-to-output time. The store holds them until 24 ns after the pointer moves, and a word is
    // taken no later than 20 ns after. A jump of three or more words only happens when the two
    // clocks are far off the same frequency, and then the older words are dropped.
    logic [2:0] read_gray;
    logic [2:0] next_gray;
    logic       none_new;
    logic       one_new;
    logic       newest;

    assign none_new    = wsync2 == read_gray;
    assign one_new     = wsync2 == next_gray;
    assign newest      = ~wsync_bin[0];
    assign count_words = none_new ? 2'd0 : one_new ? 2'd1 : 2'd2;
    assign count       = none_new ? 7'sd0 : one_new ? 7'(vote_mem[newest]) : pair_mem[newest];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_gray <= '0;
            next_gray <= 3'b001;
        end else begin
            read_gray <= wsync2;
            next_gray <= binary_to_gray(wsync_bin + 3'd1);
        end
    end

    // Data ring read
    logic [2:0] rptr;
    logic       running;
    logic       insert;
    logic       drop;
    logic [2:0] read_at;
    logic [7:0] recentre_slips;

    assign fill      = wsync_bin - rptr;
    assign insert    = running && !recentre && fill == 3'd0;
    assign drop      = running && !recentre && fill >= 3'd3;
    assign read_at   = recentre ? wsync_bin - 3'd1 : drop ? rptr + 3'd1 : rptr;

    // A recentre that finds the ring empty inserts a word, and one that finds it fuller than 1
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
