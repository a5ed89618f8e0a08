`timescale 1ns / 1ps

module regs #(
    parameter int LANES = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [5:0]          reg_addr,
    // no register has a writable upper half
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]         reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic                reg_write,
    output logic [31:0]         reg_rdata,

    output logic                zq_start,
    output logic                band_start,
    output logic                train_start,
    output logic                clear_errors,
    output logic                retrack_enable,
    output logic                idle_request,
    output logic                user_mode,
    output logic                walk_enable,
    output logic [1:0]          ffe,
    output logic                band_write,
    output logic [7:0]          dqs_start,
    output logic [15:0]         retrack_interval,
    output logic [7:0]          probe_length,
    output logic [7:0]          settle,
    output logic [15:0]         timeout_limit,
    output logic [7:0]          idle_settle,

    input  logic [11:0]         status,
    input  logic [LANES-1:0]    polarity_seen,
    input  logic [6:0]          zq_pu,
    input  logic [6:0]          zq_pd,
    input  logic [1:0]          band,
    input  logic [15:0]         band_counts [4],
    input  logic signed [11:0]  dqs_position,
    input  logic [15:0]         retrack_count,
    input  logic [LANES*12-1:0] positions,
    input  logic [LANES*12-1:0] firsts,
    input  logic [LANES*12-1:0] lasts,
    input  logic [LANES*16-1:0] errors
);

    localparam logic [5:0] CONTROL = 6'h00, STATUS = 6'h01, ZQ = 6'h02, FFE = 6'h03, BAND = 6'h04,
                           BAND_COUNT_LOW = 6'h05, BAND_COUNT_HIGH = 6'h06, DQS = 6'h07,
                           RETRACK = 6'h08, PROBE = 6'h09, SETTLE = 6'h0a, TIMEOUT = 6'h0b,
                           IDLE_SETTLE = 6'h0c;
    localparam logic [2:0] POSITION = 3'h2, WINDOW = 3'h3, ERRORS = 3'h4;

    logic [2:0] lane, group;
    assign lane = reg_addr[2:0];
    assign group = reg_addr[5:3];

    // start bits are pulses and read back as 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_start <= 1'b0;
            band_start <= 1'b0;
            train_start <= 1'b0;
            clear_errors <= 1'b0;
            retrack_enable <= 1'b0;
            idle_request <= 1'b0;
            user_mode <= 1'b0;
            walk_enable <= 1'b1;
            ffe <= 2'd0;
            band_write <= 1'b0;
            dqs_start <= 8'd32;
            retrack_interval <= 16'd256;
            probe_length <= 8'd32;
            settle <= 8'd4;
            timeout_limit <= 16'd1024;
            idle_settle <= 8'd12;
        end else begin
            zq_start <= 1'b0;
            band_start <= 1'b0;
            train_start <= 1'b0;
            clear_errors <= 1'b0;
            band_write <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: begin
                        zq_start <= reg_wdata[0];
                        band_start <= reg_wdata[1];
                        train_start <= reg_wdata[2];
                        clear_errors <= reg_wdata[3];
                        retrack_enable <= reg_wdata[8];
                        idle_request <= reg_wdata[9];
                        user_mode <= reg_wdata[10];
                        walk_enable <= reg_wdata[11];
                    end
                    FFE: ffe <= reg_wdata[1:0];
                    BAND: band_write <= 1'b1;
                    DQS: dqs_start <= reg_wdata[15:8];
                    RETRACK: retrack_interval <= reg_wdata[15:0];
                    PROBE: probe_length <= reg_wdata[7:0];
                    SETTLE: settle <= reg_wdata[7:0];
                    TIMEOUT: timeout_limit <= reg_wdata[15:0];
                    IDLE_SETTLE: idle_settle <= reg_wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            CONTROL: reg_rdata = {20'd0, walk_enable, user_mode, idle_request, retrack_enable, 8'd0};
            STATUS: reg_rdata = {8'd0, 8'(polarity_seen), 4'd0, status};
            ZQ: reg_rdata = {17'd0, zq_pd, 1'b0, zq_pu};
            FFE: reg_rdata = {30'd0, ffe};
            BAND: reg_rdata = {30'd0, band};
            BAND_COUNT_LOW: reg_rdata = {band_counts[1], band_counts[0]};
            BAND_COUNT_HIGH: reg_rdata = {band_counts[3], band_counts[2]};
            DQS: reg_rdata = {8'd0, dqs_start, 4'd0, dqs_position};
            RETRACK: reg_rdata = {retrack_count, retrack_interval};
            PROBE: reg_rdata = {24'd0, probe_length};
            SETTLE: reg_rdata = {24'd0, settle};
            TIMEOUT: reg_rdata = {16'd0, timeout_limit};
            IDLE_SETTLE: reg_rdata = {24'd0, idle_settle};
            default: begin
                if (group == POSITION)
                    reg_rdata = {20'd0, positions[lane*12 +: 12]};
                else if (group == WINDOW)
                    reg_rdata = {4'd0, lasts[lane*12 +: 12], 4'd0, firsts[lane*12 +: 12]};
                else if (group == ERRORS)
                    reg_rdata = {16'd0, errors[lane*16 +: 16]};
            end
        endcase
    end

endmodule
