// MOIRL receive logic: 16 wires, each with its own CDR path, PRBS checker and lock check, and
// the shared termination calibration, training sequencer, PRBS generator and registers. Each
// wire's 250 MHz stage runs on that wire's rxclk_250 and everything else on the word clock. In
// loopback the generator's words leave on tx_word for the transmit side's serialiser, and each
// wire's checker and lock check judge what comes back on that wire, as in mission.

module moirl_rx #(
    parameter int Wires = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic    [Wires-1:0] rxclk_250,
    input  logic  [4*Wires-1:0] demux_d0,
    input  logic  [4*Wires-1:0] demux_d1,
    input  logic  [4*Wires-1:0] demux_e0,
    input  logic  [4*Wires-1:0] demux_e1,

    output logic [16*Wires-1:0] pi_data_therm,
    output logic [16*Wires-1:0] pi_edge_therm,
    output logic    [Wires-1:0] pi_data_si,
    output logic    [Wires-1:0] pi_data_sq,
    output logic    [Wires-1:0] pi_edge_si,
    output logic    [Wires-1:0] pi_edge_sq,

    output logic          [5:0] term_up,
    output logic          [5:0] term_dn,
    output logic          [5:0] rep_dn_code,
    output logic          [5:0] rep_up_code,
    output logic          [5:0] rep_dn2_code,
    output logic                rep_dn_en,
    output logic                rep_up_en,
    output logic                rep_dn2_en,
    output logic                cal_sel,
    output logic                cal_swap,
    input  logic                cal_cmp,

    input  logic          [7:0] reg_addr,
    input  logic         [31:0] reg_wdata,
    input  logic                reg_write,
    output logic         [31:0] reg_rdata,

    output logic                train_done,
    output logic                cal_fail,
    output logic    [Wires-1:0] lock,
    output logic         [15:0] tx_word
);

    // Word-clock reset, released on the word clock
    logic [1:0] rst_sync;
    logic       rst_word_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_word_n = rst_sync[1];

    // Registers and training
    logic             loopback;
    logic             cdr_freeze;
    logic             retrain;
    logic       [9:0] kp;
    logic       [9:0] ki;
    logic      [15:0] cal_timeout;
    logic      [15:0] acq_words;
    logic      [15:0] lock_timeout;
    logic      [15:0] lock_words;
    logic      [15:0] lock_votes;
    logic       [7:0] cal_settle;
    logic [Wires-1:0] clear_errors;

    logic       [2:0] state;
    logic             cal_start;
    logic             cal_abort;
    logic             cdr_hold;
    logic             recentre;
    logic             lock_clear;
    logic             lock_active;
    logic             mission;
    logic             lock_fail;
    logic             timed_out;
    logic      [15:0] train_words;
    logic             cal_done;
    logic      [23:0] cal_trips;

    logic  [6*Wires-1:0] codes;
    logic [16*Wires-1:0] errors;
    logic  [8*Wires-1:0] slips;
    logic [16*Wires-1:0] votes;

    regs #(.Wires(Wires)) registers (
        .clk          (clk),
        .rst_n        (rst_word_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_write    (reg_write),
        .reg_rdata    (reg_rdata),
        .loopback     (loopback),
        .cdr_freeze   (cdr_freeze),
        .retrain      (retrain),
        .kp           (kp),
        .ki           (ki),
        .cal_timeout  (cal_timeout),
        .acq_words    (acq_words),
        .lock_timeout (lock_timeout),
        .lock_words   (lock_words),
        .lock_votes   (lock_votes),
        .cal_settle   (cal_settle),
        .clear_errors (clear_errors),
        .state        (state),
        .train_done   (train_done),
        .cal_fail     (cal_fail),
        .lock_fail    (lock_fail),
        .timed_out    (timed_out),
        .lock         (lock),
        .term_dn      (term_dn),
        .term_up      (term_up),
        .cal_trips    (cal_trips),
        .train_words  (train_words),
        .codes        (codes),
        .errors       (errors),
        .slips        (slips),
        .votes        (votes)
    );

    train_seq sequencer (
        .clk          (clk),
        .rst_n        (rst_word_n),
        .retrain      (retrain),
        .cal_timeout  (cal_timeout),
        .acq_words    (acq_words),
        .lock_timeout (lock_timeout),
        .cal_done     (cal_done),
        .lock         (lock),
        .state        (state),
        .cal_start    (cal_start),
        .cal_abort    (cal_abort),
        .cdr_hold     (cdr_hold),
        .recentre     (recentre),
        .lock_clear   (lock_clear),
        .lock_active  (lock_active),
        .mission      (mission),
        .train_done   (train_done),
        .cal_fail     (cal_fail),
        .lock_fail    (lock_fail),
        .timed_out    (timed_out),
        .train_words  (train_words)
    );

    term_cal calibration (
        .clk      (clk),
        .rst_n    (rst_word_n),
        .start    (cal_start),
        .abort    (cal_abort),
        .cmp      (cal_cmp),
        .settle   (cal_settle),
        .dn_code  (rep_dn_code),
        .up_code  (rep_up_code),
        .dn2_code (rep_dn2_code),
        .dn_en    (rep_dn_en),
        .up_en    (rep_up_en),
        .dn2_en   (rep_dn2_en),
        .sel      (cal_sel),
        .swap     (cal_swap),
        .term_dn  (term_dn),
        .term_up  (term_up),
        .busy     (),
        .done     (cal_done),
        .trips    (cal_trips)
    );

    // Transmit side: one word a word clock, bit 0 first, low while not in loopback
    logic [15:0] prbs_word;

    prbs7_gen generator (
        .clk   (clk),
        .rst_n (rst_word_n),
        .word  (prbs_word)
    );

    always_ff @(posedge clk or negedge rst_word_n) begin
        if (!rst_word_n) tx_word <= '0;
        else             tx_word <= loopback ? prbs_word : '0;
    end

    // Wires
    logic        freeze;
    logic [11:0] kp_triple;
    logic [11:0] ki_triple;

    assign freeze    = cdr_freeze || cdr_hold;
    assign kp_triple = 12'(kp) + {1'b0, kp, 1'b0};
    assign ki_triple = 12'(ki) + {1'b0, ki, 1'b0};

    for (genvar w = 0; w < Wires; w++) begin : wires
        logic [15:0] word_data;
        logic        word_valid;
        logic  [5:0] code;
        logic  [4:0] word_errors;

        cdr_wire cdr (
            .clk250      (rxclk_250[w]),
            .clk         (clk),
            .rst_n       (rst_n),
            .data0       (demux_d0[4*w +: 4]),
            .data1       (demux_d1[4*w +: 4]),
            .edge0       (demux_e0[4*w +: 4]),
            .edge1       (demux_e1[4*w +: 4]),
            .recentre    (recentre),
            .freeze      (freeze),
            .kp          (kp),
            .ki          (ki),
            .kp_triple   (kp_triple),
            .ki_triple   (ki_triple),
            .word_data   (word_data),
            .word_valid  (word_valid),
            .count       (),
            .count_words (),
            .fill        (),
            .slips       (slips[8*w +: 8]),
            .code        (code),
            .pi_dt       (pi_data_therm[16*w +: 16]),
            .pi_dsi      (pi_data_si[w]),
            .pi_dsq      (pi_data_sq[w]),
            .pi_et       (pi_edge_therm[16*w +: 16]),
            .pi_esi      (pi_edge_si[w]),
            .pi_esq      (pi_edge_sq[w])
        );

        assign codes[6*w +: 6] = code;

        prbs7_check prbs_check (
            .clk          (clk),
            .rst_n        (rst_word_n),
            .word         (word_data),
            .valid        (word_valid),
            .count_enable (mission),
            .clear        (!mission || clear_errors[w]),
            .checked      (),
            .word_errors  (word_errors),
            .errors       (errors[16*w +: 16])
        );

        lock_check locking (
            .clk         (clk),
            .rst_n       (rst_word_n),
            .clear       (lock_clear),
            .active      (lock_active),
            .need_words  (lock_words),
            .need_votes  (lock_votes),
            .word_data   (word_data),
            .word_valid  (word_valid),
            .word_errors (word_errors),
            .lock        (lock[w]),
            .votes       (votes[16*w +: 16])
        );
    end

endmodule
