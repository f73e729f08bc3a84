// CDR path of one data wire: word assembly, data ring and vote store, loop filter, PI code

module cdr_wire (
    input  logic              clk250,
    input  logic              clk,
    input  logic              rst_n,
    input  logic        [3:0] data0,
    input  logic        [3:0] data1,
    input  logic        [3:0] edge0,
    input  logic        [3:0] edge1,
    input  logic              recentre,
    input  logic              freeze,
    input  logic        [9:0] kp,
    input  logic        [9:0] ki,
    input  logic       [11:0] kp_triple,
    input  logic       [11:0] ki_triple,
    output logic       [15:0] word_data,
    output logic              word_valid,
    output logic signed [6:0] count,
    output logic        [1:0] count_words,
    output logic        [2:0] fill,
    output logic        [7:0] slips,
    output logic        [5:0] code,
    output logic       [15:0] pi_dt,
    output logic              pi_dsi,
    output logic              pi_dsq,
    output logic       [15:0] pi_et,
    output logic              pi_esi,
    output logic              pi_esq
);

    // Reset synchronisers, asserted at once and released on each domain's clock
    logic [1:0] rst250_sync;
    logic [1:0] rst_sync;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) rst250_sync <= '0;
        else        rst250_sync <= {rst250_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    logic [15:0] read_data;
    logic        read_valid;

    wire_rx rx (
        .clk250      (clk250),
        .rst250_n    (rst250_sync[1]),
        .data0       (data0),
        .data1       (data1),
        .edge0       (edge0),
        .edge1       (edge1),
        .clk         (clk),
        .rst_n       (rst_sync[1]),
        .recentre    (recentre),
        .word_data   (read_data),
        .word_valid  (read_valid),
        .fill        (fill),
        .slips       (slips),
        .count       (count),
        .count_words (count_words)
    );

    // The data ring read goes through a register before the checkers
    always_ff @(posedge clk or negedge rst_sync[1]) begin
        if (!rst_sync[1]) begin
            word_data  <= '0;
            word_valid <= 1'b0;
        end else begin
            word_data  <= read_data;
            word_valid <= read_valid;
        end
    end

    cdr_filter filter (
        .clk        (clk),
        .rst_n      (rst_sync[1]),
        .count      (count),
        .freeze     (freeze),
        .kp         (kp),
        .ki         (ki),
        .kp_triple  (kp_triple),
        .ki_triple  (ki_triple),
        .code       (code),
        .data_therm (pi_dt),
        .data_si    (pi_dsi),
        .data_sq    (pi_dsq),
        .edge_therm (pi_et),
        .edge_si    (pi_esi),
        .edge_sq    (pi_esq)
    );

endmodule
