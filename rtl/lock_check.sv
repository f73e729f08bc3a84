// Lock check of one wire. A wire locks once its checker has passed the required number of
// consecutive words and the early-plus-late votes over them reach the minimum. Every data
// transition casts exactly one vote, early or late, so we count the transitions of the wire's
// received words, in loopback as in mission. A run that reaches its length with too few votes
// starts again.

module lock_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        active,
    input  logic [15:0] need_words,
    input  logic [15:0] need_votes,
    input  logic [15:0] word_data,
    input  logic        word_valid,
    input  logic  [4:0] word_errors,
    output logic        lock,
    output logic [15:0] votes
);

    // Transitions of each valid word, in step with the checker's result
    logic        last_bit;
    logic        counted;
    logic  [4:0] transitions;
    logic [16:0] stream;
    logic  [4:0] word_transitions;

    assign stream = {word_data, last_bit};

    assign word_transitions = 5'($countones(stream[15:0] ^ stream[16:1]));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bit    <= 1'b0;
            counted     <= 1'b0;
            transitions <= '0;
        end else begin
            counted <= word_valid;
            if (word_valid) begin
                last_bit    <= word_data[15];
                transitions <= word_transitions;
            end
        end
    end

    // Run of clean words
    logic [15:0] run;
    logic [16:0] run_next;
    logic [16:0] votes_next;

    assign run_next   = 17'(run) + 17'd1;
    assign votes_next = 17'(votes) + 17'(transitions);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run   <= '0;
            votes <= '0;
            lock  <= 1'b0;
        end else if (clear) begin
            run   <= '0;
            votes <= '0;
            lock  <= 1'b0;
        end else if (active && !lock && counted) begin
            if (word_errors != 5'd0) begin
                run   <= '0;
                votes <= '0;
            end else if (run_next < 17'(need_words)) begin
                run   <= run_next[15:0];
                votes <= votes_next[16] ? 16'hffff : votes_next[15:0];
            end else if (votes_next >= 17'(need_votes)) begin
                run   <= run_next[15:0];
                votes <= votes_next[16] ? 16'hffff : votes_next[15:0];
                lock  <= 1'b1;
            end else begin
                run   <= '0;
                votes <= '0;
            end
        end
    end

endmodule
