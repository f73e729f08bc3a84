// PRBS7 generator, x^7 + x^6 + 1, 16 bits a word clock with bit 0 first in time

module prbs7_gen #(
    parameter logic [6:0] Seed = 7'h7F
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    // Next 16 bits after the 7 newest ones, newest in the top bit
    function automatic logic [15:0] next_word(input logic [6:0] last);
        logic [22:0] stream;
        stream[6:0] = last;
        for (int n = 7; n < 23; n++) stream[n] = stream[n-6] ^ stream[n-7];
        next_word = stream[22:7];
    endfunction

    // The seed's bits go out first, top bit first
    function automatic logic [15:0] first_word(input logic [6:0] seed);
        logic [6:0]  oldest_first;
        logic [15:0] following;
        for (int n = 0; n < 7; n++) oldest_first[n] = seed[6-n];
        following  = next_word(oldest_first);
        first_word = {following[8:0], oldest_first};
    endfunction

    localparam logic [15:0] FirstWord = first_word(Seed);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) word <= FirstWord;
        else        word <= next_word(word[15:9]);
    end

endmodule
