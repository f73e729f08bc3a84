// Second-order CDR loop filter over two word clocks, with the PI code decode in its output
// register. The first register holds the partial products of the count: the count is split into
// two radix-8 digits from -4 to 4, so each product is a pick among 1, 2, 3 and 4 times the gain.
// The second register adds the proportional products and the frequency register's share to the
// phase accumulator (12 fractional bits) and decodes the code, while the frequency register (18
// fractional bits) takes the integral products. The accumulator takes the frequency register
// before this word's update, so the integral path reaches the code one word clock after the
// proportional path. Freeze holds the second register, which drops the count waiting in the first.

module cdr_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [6:0] count,
    input  logic              freeze,
    input  logic        [9:0] kp,
    input  logic        [9:0] ki,
    input  logic       [11:0] kp_triple,
    input  logic       [11:0] ki_triple,
    output logic        [5:0] code,
    output logic       [15:0] data_therm,
    output logic              data_si,
    output logic              data_sq,
    output logic       [15:0] edge_therm,
    output logic              edge_si,
    output logic              edge_sq
);

    localparam int AccFrac  = 12;
    localparam int FreqFrac = 18;
    localparam int AccBits  = 6 + AccFrac;
    localparam int FreqBits = 24;

    // Digits, count = 8 high + low. The count stays within two words of votes (-32 to 32).
    logic signed [2:0] low;
    logic signed [4:0] high;
    logic        [2:0] low_size;
    logic        [2:0] high_size;

    assign low       = count[2:0];
    assign high      = 5'($signed(count[6:3])) + 5'(count[2]);
    assign low_size  = 3'(low[2] ? -low : low);
    assign high_size = 3'(high[4] ? -high : high);

    // Gain times 0 to 4
    function automatic logic [11:0] multiple(input logic [2:0] size, input logic [9:0] gain,
                                             input logic [11:0] triple);
        case (size)
            3'd1:    multiple = 12'(gain);
            3'd2:    multiple = 12'(gain) << 1;
            3'd3:    multiple = triple;
            3'd4:    multiple = 12'(gain) << 2;
            default: multiple = '0;
        endcase
    endfunction

    // Partial products. Each holds its sign and its size with every bit inverted when negative,
    // so the +1 that completes the negation goes in as a separate bit.
    logic  [1:0] signs;
    logic [11:0] prop_low;
    logic [11:0] prop_high;
    logic [11:0] integ_low;
    logic [11:0] integ_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            signs      <= '0;
            prop_low   <= '0;
            prop_high  <= '0;
            integ_low  <= '0;
            integ_high <= '0;
        end else begin
            signs      <= {high[4], low[2]};
            prop_low   <= multiple(low_size, kp, kp_triple) ^ {12{low[2]}};
            prop_high  <= multiple(high_size, kp, kp_triple) ^ {12{high[4]}};
            integ_low  <= multiple(low_size, ki, ki_triple) ^ {12{low[2]}};
            integ_high <= multiple(high_size, ki, ki_triple) ^ {12{high[4]}};
        end
    end

    // Phase accumulator, wrapping
    logic        [AccBits-1:0]  acc;
    logic signed [FreqBits-1:0] freq;
    logic        [AccBits-1:0]  freq_share;
    logic        [AccBits-1:0]  acc_next;

    assign freq_share = AccBits'(freq >>> (FreqFrac - AccFrac));

    // The four operands go through two carry-save levels, with each +1 of a negation in a free
    // low bit of a carry vector. The high product's low three bits repeat its sign, so its +1 also
    // lands at bit 0.
    logic [AccBits-1:0] low_part;
    logic [AccBits-1:0] high_part;
    logic [AccBits-1:0] save1;
    logic [AccBits-1:0] carry1;
    logic [AccBits-1:0] save2;
    logic [AccBits-1:0] carry2;

    assign low_part  = AccBits'($signed({signs[0], prop_low}));
    assign high_part = AccBits'($signed({signs[1], prop_high, {3{signs[1]}}}));
    assign save1     = acc ^ freq_share ^ low_part;
    assign carry1    = {(acc[AccBits-2:0] & freq_share[AccBits-2:0])
                        | (acc[AccBits-2:0] & low_part[AccBits-2:0])
                        | (freq_share[AccBits-2:0] & low_part[AccBits-2:0]), signs[0]};
    assign save2     = save1 ^ carry1 ^ high_part;
    assign carry2    = {(save1[AccBits-2:0] & carry1[AccBits-2:0])
                        | (save1[AccBits-2:0] & high_part[AccBits-2:0])
                        | (carry1[AccBits-2:0] & high_part[AccBits-2:0]), signs[1]};

    // Sum, with the code taken both ways and picked by the carry out of the fraction
    logic [AccFrac:0]           fraction_sum;
    logic [AccBits-AccFrac-1:0] code_low;
    logic [AccBits-AccFrac-1:0] code_high;

    assign fraction_sum = {1'b0, save2[AccFrac-1:0]} + {1'b0, carry2[AccFrac-1:0]};
    assign code_low     = save2[AccBits-1:AccFrac] + carry2[AccBits-1:AccFrac];
    assign code_high    = code_low + 6'd1;
    assign acc_next     = {fraction_sum[AccFrac] ? code_high : code_low, fraction_sum[AccFrac-1:0]};

    // Frequency register, saturating. The increment is within 2^15, so its sum with the low 17
    // bits carries -1, 0 or +1 into the upper 7 bits, whose three possible values are ready.
    localparam int LowBits = 17;

    logic signed [LowBits+1:0]          low_sum;
    logic signed [FreqBits-LowBits-1:0] upper;
    logic signed [FreqBits-LowBits-1:0] upper_next;
    logic                               carry_up;
    logic                               carry_down;
    logic                               overflow;
    logic signed [FreqBits-1:0]         freq_next;

    assign low_sum    = (LowBits+2)'({2'b00, freq[LowBits-1:0]})
                      + (LowBits+2)'($signed({signs[0], integ_low}))
                      + (LowBits+2)'($signed({signs[1], integ_high, 3'b000}))
                      + (LowBits+2)'({signs[1], 2'b00, signs[0]});
    assign upper      = freq[FreqBits-1:LowBits];
    assign carry_up   = low_sum[LowBits+1:LowBits] == 2'b01;
    assign carry_down = low_sum[LowBits+1:LowBits] == 2'b11;
    assign upper_next = carry_up ? upper + 1'b1 : carry_down ? upper - 1'b1 : upper;
    assign overflow   = (carry_up && upper == {1'b0, {(FreqBits-LowBits-1){1'b1}}})
                     || (carry_down && upper == {1'b1, {(FreqBits-LowBits-1){1'b0}}});
    assign freq_next  = overflow ? {carry_down, {(FreqBits-1){carry_up}}}
                                 : {upper_next, low_sum[LowBits-1:0]};

    // PI decode of a code: data thermometer and signs, then the edge code's, 16 codes on. Quadrants
    // 1 and 3 count the units down, and the thermometer of 16 - fine is the bit-reversed
    // complement of the thermometer of fine.
    function automatic logic [35:0] pi_decode(input logic [5:0] value);
        logic [15:0] rising;
        logic [15:0] falling;
        rising = ~(16'hffff << value[3:0]);
        for (int i = 0; i < 16; i++) falling[i] = ~rising[15 - i];
        pi_decode = {value[4] ? falling : rising, value[4] ^ value[5], value[5],
                     value[4] ? rising : falling, ~value[5], value[4] ^ value[5]};
    endfunction

    logic [35:0] pi_next;

    assign pi_next = fraction_sum[AccFrac] ? pi_decode(code_high) : pi_decode(code_low);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc        <= '0;
            freq       <= '0;
            data_therm <= '0;
            data_si    <= 1'b0;
            data_sq    <= 1'b0;
            edge_therm <= '1;
            edge_si    <= 1'b1;
            edge_sq    <= 1'b0;
        end else if (!freeze) begin
            acc        <= acc_next;
            freq       <= freq_next;
            {data_therm, data_si, data_sq, edge_therm, edge_si, edge_sq} <= pi_next;
        end
    end

    assign code = acc[AccBits-1:AccFrac];

endmodule
