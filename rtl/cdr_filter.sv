// Second-order CDR loop filter with the PI code decode in its output register.
//
// Each word clock the signed vote count (up to two words summed, so -32 to 32) goes through a
// proportional path into a phase accumulator with 12 fractional bits and through an integral path
// into a frequency register with 18 fractional bits, whose value is also added to the accumulator.
// The accumulator's integer part is the 6-bit PI code, which wraps over the 64 codes of one clock
// period. The data and edge codes are decoded into thermometer and sign bits in the same register,
// so the PI sees the new code one word clock after the count arrives. Freeze holds both registers.

module cdr_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [6:0] count,
    input  logic              freeze,
    input  logic        [9:0] kp,
    input  logic        [9:0] ki,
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

    logic        [AccBits-1:0]  acc;
    logic signed [FreqBits-1:0] freq;

    // Thermometer and signs for one code
    function automatic logic [17:0] decode(input logic [5:0] c);
        logic [1:0]  quadrant;
        logic [3:0]  fine;
        logic [4:0]  units;
        logic [15:0] therm;
        quadrant = c[5:4];
        fine     = c[3:0];
        units    = quadrant[0] ? 5'd16 - {1'b0, fine} : {1'b0, fine};
        therm    = ~(16'hffff << units);
        decode = {quadrant[0] ^ quadrant[1], quadrant[1], therm};
    endfunction

    // Proportional and integral products
    logic signed [16:0] prop;
    logic signed [16:0] integ;
    assign prop  = $signed({1'b0, kp}) * count;
    assign integ = $signed({1'b0, ki}) * count;

    // Frequency register, saturating
    logic signed [FreqBits:0]   freq_sum;
    logic signed [FreqBits-1:0] freq_next;
    localparam logic signed [FreqBits:0] FreqMax = 2 ** (FreqBits - 1) - 1;
    localparam logic signed [FreqBits:0] FreqMin = -(2 ** (FreqBits - 1));

    assign freq_sum = (FreqBits+1)'(freq) + (FreqBits+1)'(integ);
    always_comb begin
        if (freq_sum > FreqMax)      freq_next = FreqBits'(FreqMax);
        else if (freq_sum < FreqMin) freq_next = FreqBits'(FreqMin);
        else                         freq_next = FreqBits'(freq_sum);
    end

    // Phase accumulator, wrapping
    logic [AccBits-1:0] freq_phase;
    logic [AccBits-1:0] acc_next;
    assign freq_phase = AccBits'(freq_next >>> (FreqFrac - AccFrac));
    assign acc_next   = acc + AccBits'(prop) + freq_phase;

    logic [5:0]  code_next;
    logic [17:0] data_next;
    logic [17:0] edge_next;
    assign code_next = acc_next[AccBits-1:AccFrac];
    assign data_next = decode(code_next);
    assign edge_next = decode(code_next + 6'd16);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc  <= '0;
            freq <= '0;
            code <= '0;
            {data_si, data_sq, data_therm} <= decode(6'd0);
            {edge_si, edge_sq, edge_therm} <= decode(6'd16);
        end else if (!freeze) begin
            acc  <= acc_next;
            freq <= freq_next;
            code <= code_next;
            {data_si, data_sq, data_therm} <= data_next;
            {edge_si, edge_sq, edge_therm} <= edge_next;
        end
    end

endmodule
