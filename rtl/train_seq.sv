// Training sequencer: calibration, CDR acquisition, FIFO re-centring, lock check, mission. It
// starts when reset is released and again on retrain, and each state ends on its own condition or
// its time-out, counted in word clocks. A calibration time-out stops training with the CDRs held,
// and a lock-check time-out goes on to mission with lock_fail and the wires that did lock.

module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        retrain,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] acq_words,
    input  logic [15:0] lock_timeout,
    input  logic        cal_done,
    input  logic [15:0] lock,
    output logic  [2:0] state,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        cdr_hold,
    output logic        recentre,
    output logic        lock_clear,
    output logic        lock_active,
    output logic        mission,
    output logic        train_done,
    output logic        cal_fail,
    output logic        lock_fail,
    output logic        timed_out,
    output logic [15:0] train_words
);

    localparam logic [2:0] Start    = 3'd0;
    localparam logic [2:0] Cal      = 3'd1;
    localparam logic [2:0] Acquire  = 3'd2;
    localparam logic [2:0] Recentre = 3'd3;
    localparam logic [2:0] Check    = 3'd4;
    localparam logic [2:0] Mission  = 3'd5;
    localparam logic [2:0] Stopped  = 3'd6;

    // The read side needs a few word clocks after a recentre before its words count
    localparam logic [15:0] RecentreWords = 16'd4;

    logic [15:0] timer;
    logic [15:0] timer_next;

    assign timer_next = timer == 16'hffff ? timer : timer + 16'd1;

    assign cal_start   = state == Start;
    assign cal_abort   = state == Cal && !cal_done && timer_next >= cal_timeout;
    assign cdr_hold    = state == Start || state == Cal || state == Stopped;
    assign recentre    = state == Recentre && timer == 16'd0;
    assign lock_clear  = state != Check && state != Mission;
    assign lock_active = state == Check;
    assign mission     = state == Mission;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= Start;
            timer       <= '0;
            train_done  <= 1'b0;
            cal_fail    <= 1'b0;
            lock_fail   <= 1'b0;
            timed_out   <= 1'b0;
            train_words <= '0;
        end else if (retrain) begin
            state       <= Start;
            timer       <= '0;
            train_done  <= 1'b0;
            cal_fail    <= 1'b0;
            lock_fail   <= 1'b0;
            timed_out   <= 1'b0;
            train_words <= '0;
        end else begin
            timer <= timer_next;
            if (!train_done && train_words != 16'hffff) train_words <= train_words + 16'd1;

            case (state)
                Start: begin
                    state <= Cal;
                    timer <= '0;
                end
                Cal: begin
                    if (cal_done) begin
                        state <= Acquire;
                        timer <= '0;
                    end else if (cal_abort) begin
                        state      <= Stopped;
                        cal_fail   <= 1'b1;
                        timed_out  <= 1'b1;
                        train_done <= 1'b1;
                    end
                end
                Acquire: begin
                    if (timer_next >= acq_words) begin
                        state <= Recentre;
                        timer <= '0;
                    end
                end
                Recentre: begin
                    if (timer_next >= RecentreWords) begin
                        state <= Check;
                        timer <= '0;
                    end
                end
                Check: begin
                    if (&lock) begin
                        state      <= Mission;
                        train_done <= 1'b1;
                    end else if (timer_next >= lock_timeout) begin
                        state      <= Mission;
                        lock_fail  <= 1'b1;
                        timed_out  <= 1'b1;
                        train_done <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
