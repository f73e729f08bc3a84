// Word assembly, Alexander votes and the crossing into the word clock for one data wire.
//
// Each rxclk_250 cycle the four demux words are put in time order as 8 data bits and the 8 edge
// samples after them, and their votes are counted. Every second cycle the 16-bit data and edge words
// and the signed vote count go into a 4-word FIFO. The word-clock side reads one entry a cycle behind
// a Gray pointer synchroniser, keeps the visible fill at 1 or 2, and slips one whole word when the
// fill reaches 0 (a word with no votes is inserted) or 3 (one word is dropped); recentre sets the
// fill back to 1. The read port is not registered here, so the filter's register is the first one
// after the FIFO.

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
    output logic       [15:0] word_edge,
    output logic signed [5:0] count,
    output logic              word_valid,
    output logic        [2:0] fill,
    output logic        [7:0] slips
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
            for (int i = 0; i < 4; i++) begin
                in_data[2*i]   <= data0[i];
                in_data[2*i+1] <= data1_aligned[i];
                in_edge[2*i]   <= edge0_aligned[i];
                in_edge[2*i+1] <= edge1[i];
            end
            in_second <= half;
            half      <= ~half;
        end
    end

    // Votes of the registered half. Edge bit n lies between data bits n and n + 1.
    logic       last_data;
    logic       last_edge;
    logic [8:0] data_run;
    logic [8:0] edge_run;
    logic [7:0] early;
    logic [7:0] late;
    logic signed [4:0] half_votes;

    assign data_run = {in_data, last_data};
    assign edge_run = {in_edge, last_edge};

    always_comb begin
        half_votes = '0;
        for (int n = 0; n < 8; n++) begin
            early[n] = (data_run[n] ^ data_run[n+1]) & ~(edge_run[n] ^ data_run[n]);
            late[n]  = (data_run[n] ^ data_run[n+1]) &  (edge_run[n] ^ data_run[n]);
            half_votes = half_votes + $signed({4'b0, early[n]}) - $signed({4'b0, late[n]});
        end
    end

    // Word assembly and FIFO write
    localparam int Depth = 4;

    logic [7:0]        held_data;
    logic [7:0]        held_edge;
    logic signed [4:0] held_votes;
    logic [15:0]       mem_data [Depth];
    logic [15:0]       mem_edge [Depth];
    logic signed [5:0] mem_count [Depth];
    logic [2:0]        wptr;
    logic [2:0]        wptr_gray;

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            last_data  <= 1'b0;
            last_edge  <= 1'b0;
            held_data  <= '0;
            held_edge  <= '0;
            held_votes <= '0;
            wptr       <= '0;
            wptr_gray  <= '0;
            for (int i = 0; i < Depth; i++) begin
                mem_data[i]  <= '0;
                mem_edge[i]  <= '0;
                mem_count[i] <= '0;
            end
        end else begin
            last_data <= in_data[7];
            last_edge <= in_edge[7];
            if (!in_second) begin
                held_data  <= in_data;
                held_edge  <= in_edge;
                held_votes <= half_votes;
            end else begin
                mem_data[wptr[1:0]]  <= {in_data, held_data};
                mem_edge[wptr[1:0]]  <= {in_edge, held_edge};
                mem_count[wptr[1:0]] <= 6'(held_votes) + 6'(half_votes);
                wptr      <= wptr + 3'd1;
                wptr_gray <= (wptr + 3'd1) ^ ((wptr + 3'd1) >> 1);
            end
        end
    end

    // Write pointer synchroniser. The first stage runs on the falling edge: with a full cycle per
    // stage up to three words are in flight behind the visible fill, and at a fill of 2 the writer
    // overruns the 4-word memory. Half a cycle leaves at most two, and 4 ns to resolve.
    logic [2:0] wsync1;
    logic [2:0] wsync2;
    logic [2:0] wsync_bin;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) wsync1 <= '0;
        else        wsync1 <= wptr_gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) wsync2 <= '0;
        else        wsync2 <= wsync1;
    end

    assign wsync_bin = {wsync2[2], wsync2[2] ^ wsync2[1], wsync2[2] ^ wsync2[1] ^ wsync2[0]};

    // Read side
    logic [2:0] rptr;
    logic       running;
    logic       insert;
    logic       drop;
    logic [2:0] read_at;

    assign fill    = wsync_bin - rptr;
    assign insert  = running && !recentre && fill == 3'd0;
    assign drop    = running && !recentre && fill >= 3'd3;
    assign read_at = recentre ? wsync_bin - 3'd1 : drop ? rptr + 3'd1 : rptr;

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
            if ((insert || drop) && slips != 8'hff) slips <= slips + 8'd1;
        end
    end

    // Read port, held at zero votes while nothing is read
    assign word_valid = recentre ? fill != 3'd0 : running ? !insert : fill != 3'd0;
    assign word_data  = word_valid ? mem_data[read_at[1:0]]  : '0;
    assign word_edge  = word_valid ? mem_edge[read_at[1:0]]  : '0;
    assign count      = word_valid ? mem_count[read_at[1:0]] : '0;

endmodule
