// Self-synchronising PRBS7 checker with a saturating error count. Each bit is checked against
// the received bits 6 and 7 places before it, so the checker needs no seed. That check passes an
// all-zero stream, so a bit that ends a run of more than 7 equal bits is an error too (PRBS7 has
// no longer run), and a bit failing either check counts once.

module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        valid,
    input  logic        count_enable,
    input  logic        clear,
    output logic        checked,
    output logic  [4:0] word_errors,
    output logic [15:0] errors
);

    logic [6:0]  history;
    logic        primed;
    logic [22:0] stream;
    logic [15:0] all_ones;
    logic [15:0] any_one;
    logic [15:0] wrong;
    logic [4:0]  wrong_count;

    // Bit k of the word is stream bit k + 7
    assign stream = {word, history};
    assign all_ones = stream[22:7] & stream[21:6] & stream[20:5] & stream[19:4]
                    & stream[18:3] & stream[17:2] & stream[16:1] & stream[15:0];
    assign any_one  = stream[22:7] | stream[21:6] | stream[20:5] | stream[19:4]
                    | stream[18:3] | stream[17:2] | stream[16:1] | stream[15:0];
    assign wrong       = (stream[22:7] ^ stream[16:1] ^ stream[15:0]) | all_ones | ~any_one;
    assign wrong_count = 5'($countones(wrong));

    // The first word after reset only fills the history
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            primed      <= 1'b0;
            checked     <= 1'b0;
            word_errors <= '0;
        end else begin
            checked     <= valid && primed;
            word_errors <= valid && primed ? wrong_count : 5'd0;
            if (valid) begin
                history <= word[15:9];
                primed  <= 1'b1;
            end
        end
    end

    // Error count
    logic [16:0] total;

    assign total = 17'(errors) + 17'(word_errors);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            errors <= '0;
        else if (clear)
            errors <= '0;
        else if (count_enable && checked)
            errors <= total[16] ? 16'hffff : total[15:0];
    end

endmodule
