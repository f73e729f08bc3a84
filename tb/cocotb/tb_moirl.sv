// Top of the cocotb bench: moirl_rx, its word clock, and a player per wire that puts rxclk_250 edges
// and demux words on the wire at the times the plant gives.
//
// Once a word clock the bench writes every wire's events into schedule and bumps load. Each slot is
// {event[1:0], delay_ps[13:0], words[15:0]}, with event 1 a rising edge, 2 a falling edge and 3 new
// demux words {e1, e0, d1, d0}, and a delay from the moment load changes.

`timescale 1ps / 1ps

module tb_moirl;

    localparam int Wires = 16;
    localparam int Slots = 8;
    localparam int SlotBits = 32;

    // Word clock, the forwarded clock divided by 8
    logic clk = 1'b0;
    always #4000 clk = ~clk;

    // Driven by the bench
    logic                        rst_n;
    logic                        cal_cmp;
    logic                  [7:0] reg_addr;
    logic                 [31:0] reg_wdata;
    logic                        reg_write;
    logic [Wires*Slots*SlotBits-1:0] schedule;
    logic                 [31:0] load;

    // Player
    wire    [Wires-1:0] rxclk_250;
    wire  [4*Wires-1:0] demux_d0;
    wire  [4*Wires-1:0] demux_d1;
    wire  [4*Wires-1:0] demux_e0;
    wire  [4*Wires-1:0] demux_e1;

    for (genvar w = 0; w < Wires; w++) begin : player
        logic        rxclk = 1'b0;
        logic [15:0] words = '0;

        assign rxclk_250[w]       = rxclk;
        assign demux_d0[4*w +: 4] = words[3:0];
        assign demux_d1[4*w +: 4] = words[7:4];
        assign demux_e0[4*w +: 4] = words[11:8];
        assign demux_e1[4*w +: 4] = words[15:12];

        for (genvar s = 0; s < Slots; s++) begin : slot
            wire [SlotBits-1:0] event_slot = schedule[(w*Slots + s)*SlotBits +: SlotBits];

            always @(load) begin
                case (event_slot[31:30])
                    2'd1:    rxclk <= #(event_slot[29:16]) 1'b1;
                    2'd2:    rxclk <= #(event_slot[29:16]) 1'b0;
                    2'd3:    words <= #(event_slot[29:16]) event_slot[15:0];
                    default: ;
                endcase
            end
        end
    end

    // Design
    wire [16*Wires-1:0] pi_data_therm;
    wire [16*Wires-1:0] pi_edge_therm;
    wire    [Wires-1:0] pi_data_si;
    wire    [Wires-1:0] pi_data_sq;
    wire    [Wires-1:0] pi_edge_si;
    wire    [Wires-1:0] pi_edge_sq;
    wire          [5:0] term_up;
    wire          [5:0] term_dn;
    wire          [5:0] rep_dn_code;
    wire          [5:0] rep_up_code;
    wire          [5:0] rep_dn2_code;
    wire                rep_dn_en;
    wire                rep_up_en;
    wire                rep_dn2_en;
    wire                cal_sel;
    wire                cal_swap;
    wire         [31:0] reg_rdata;
    wire                train_done;
    wire                cal_fail;
    wire    [Wires-1:0] lock;
    wire         [15:0] tx_word;

    moirl_rx #(.Wires(Wires)) dut (.*);

    // Everything the bench reads, in one vector
    wire [16*Wires*2 + 4*Wires + 5*6 + 5 + 32 + 2 + Wires + 16 - 1:0] observe = {
        pi_data_therm, pi_edge_therm, pi_data_si, pi_data_sq, pi_edge_si, pi_edge_sq,
        term_up, term_dn, rep_dn_code, rep_up_code, rep_dn2_code,
        rep_dn_en, rep_up_en, rep_dn2_en, cal_sel, cal_swap,
        reg_rdata, train_done, cal_fail, lock, tx_word
    };

endmodule
