// Register block on the word clock. Read data is registered: reg_rdata shows the register at the
// address taken on the previous rising edge.

module regs #(
    parameter int Wires = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic          [7:0] reg_addr,
    input  logic         [31:0] reg_wdata,
    input  logic                reg_write,
    output logic         [31:0] reg_rdata,

    // Control
    output logic                loopback,
    output logic                cdr_freeze,
    output logic                retrain,
    output logic          [9:0] kp,
    output logic          [9:0] ki,
    output logic         [15:0] cal_timeout,
    output logic         [15:0] acq_words,
    output logic         [15:0] lock_timeout,
    output logic         [15:0] lock_words,
    output logic         [15:0] lock_votes,
    output logic          [7:0] cal_settle,
    output logic    [Wires-1:0] clear_errors,

    // Status
    input  logic          [2:0] state,
    input  logic                train_done,
    input  logic                cal_fail,
    input  logic                lock_fail,
    input  logic                timed_out,
    input  logic    [Wires-1:0] lock,
    input  logic          [5:0] term_dn,
    input  logic          [5:0] term_up,
    input  logic         [23:0] cal_trips,
    input  logic         [15:0] train_words,
    input  logic  [6*Wires-1:0] codes,
    input  logic [16*Wires-1:0] errors,
    input  logic  [8*Wires-1:0] slips,
    input  logic [16*Wires-1:0] votes
);

    // Addresses
    localparam logic [7:0] Ctrl       = 8'h00;
    localparam logic [7:0] Gains      = 8'h01;
    localparam logic [7:0] CalTimeout = 8'h02;
    localparam logic [7:0] AcqWords   = 8'h03;
    localparam logic [7:0] LockTime   = 8'h04;
    localparam logic [7:0] LockRule   = 8'h05;
    localparam logic [7:0] CalSettle  = 8'h06;
    localparam logic [7:0] Status     = 8'h08;
    localparam logic [7:0] LockMask   = 8'h09;
    localparam logic [7:0] Term       = 8'h0A;
    localparam logic [7:0] CalTrips   = 8'h0B;
    localparam logic [7:0] TrainWords = 8'h0C;
    localparam logic [3:0] CodeBase   = 4'h1;
    localparam logic [3:0] ErrorBase  = 4'h2;
    localparam logic [3:0] SlipBase   = 4'h3;
    localparam logic [3:0] VoteBase   = 4'h4;

    // Reset values. The time-outs keep training within its 7 us budget.
    // Reset gains, written by model/gains.py (make gains) from model/gains_inputs.json, which holds
    // the blocks bench's runs at tt_025C_1v80 (corner.json 6a9221e821b7), ss_125C_1v71 (corner.json
    // f0a868a8254b), ff_n40C_1v89 (corner.json c0fffae32e15), ff_125C_1v71 (corner.json
    // 1bacc375e6b6), ss_125C_1v71_rc_low (corner.json 5d6ce6c19c27) and ff_n40C_1v89_rc_high
    // (corner.json c08ed389d263). They hold 51 deg at ss_125C_1v71_rc_low's clk_e step of 1.317
    // nominal steps with the longest loop delay, 4.148 word clocks.
    localparam logic  [9:0] KpReset          = 10'd39;
    localparam logic  [9:0] KiReset          = 10'd28;
    localparam logic [15:0] CalTimeoutReset  = 16'd240;
    localparam logic [15:0] AcqWordsReset    = 16'd360;
    localparam logic [15:0] LockTimeoutReset = 16'd300;
    localparam logic [15:0] LockWordsReset   = 16'd256;
    localparam logic [15:0] LockVotesReset   = 16'd1024;
    localparam logic  [7:0] CalSettleReset   = 8'd2;

    logic [3:0] wire_index;
    logic [3:0] page;
    logic [5:0] trip_dn;
    logic [5:0] trip_dn_swapped;
    logic [5:0] trip_up;
    logic [5:0] trip_up_swapped;

    assign wire_index = reg_addr[3:0];
    assign page       = reg_addr[7:4];
    assign {trip_up_swapped, trip_up, trip_dn_swapped, trip_dn} = cal_trips;

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loopback     <= 1'b0;
            cdr_freeze   <= 1'b0;
            retrain      <= 1'b0;
            kp           <= KpReset;
            ki           <= KiReset;
            cal_timeout  <= CalTimeoutReset;
            acq_words    <= AcqWordsReset;
            lock_timeout <= LockTimeoutReset;
            lock_words   <= LockWordsReset;
            lock_votes   <= LockVotesReset;
            cal_settle   <= CalSettleReset;
            clear_errors <= '0;
        end else begin
            retrain      <= 1'b0;
            clear_errors <= '0;
            if (reg_write) begin
                case (reg_addr)
                    Ctrl: begin
                        loopback   <= reg_wdata[0];
                        cdr_freeze <= reg_wdata[1];
                        retrain    <= reg_wdata[2];
                    end
                    Gains: begin
                        kp <= reg_wdata[9:0];
                        ki <= reg_wdata[25:16];
                    end
                    CalTimeout: cal_timeout  <= reg_wdata[15:0];
                    AcqWords:   acq_words    <= reg_wdata[15:0];
                    LockTime:   lock_timeout <= reg_wdata[15:0];
                    LockRule: begin
                        lock_words <= reg_wdata[15:0];
                        lock_votes <= reg_wdata[31:16];
                    end
                    CalSettle:  cal_settle <= reg_wdata[7:0];
                    default: begin
                        if (page == ErrorBase && 32'(wire_index) < Wires)
                            clear_errors[wire_index] <= 1'b1;
                    end
                endcase
            end
        end
    end

    // Reads
    logic [31:0] read_value;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            Ctrl:       read_value = {29'd0, 1'b0, cdr_freeze, loopback};
            Gains:      read_value = {6'd0, ki, 6'd0, kp};
            CalTimeout: read_value = {16'd0, cal_timeout};
            AcqWords:   read_value = {16'd0, acq_words};
            LockTime:   read_value = {16'd0, lock_timeout};
            LockRule:   read_value = {lock_votes, lock_words};
            CalSettle:  read_value = {24'd0, cal_settle};
            Status:     read_value = {24'd0, timed_out, lock_fail, cal_fail, train_done, 1'b0, state};
            LockMask:   read_value = 32'(lock);
            Term:       read_value = {18'd0, term_up, 2'd0, term_dn};
            CalTrips:   read_value = {2'd0, trip_up_swapped, 2'd0, trip_up,
                                      2'd0, trip_dn_swapped, 2'd0, trip_dn};
            TrainWords: read_value = {16'd0, train_words};
            default: begin
                if (32'(wire_index) < Wires) begin
                    case (page)
                        CodeBase:  read_value = 32'(codes[6*wire_index +: 6]);
                        ErrorBase: read_value = 32'(errors[16*wire_index +: 16]);
                        SlipBase:  read_value = 32'(slips[8*wire_index +: 8]);
                        VoteBase:  read_value = 32'(votes[16*wire_index +: 16]);
                        default:   read_value = '0;
                    endcase
                end
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= read_value;
    end

endmodule
