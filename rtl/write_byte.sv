`timescale 1ns / 1ps

module write_byte #(
    parameter int CHECK_LATENCY = 8
) (
    input  logic         clk_core,
    input  logic         rst_n,
    input  logic [5:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    output logic [31:0]  reg_rdata,
    input  logic [7:0]   clk_div2,
    input  logic [127:0] wr_data,
    input  logic         wr_valid,
    output logic         wr_ready,
    output logic         retrack_req,
    input  logic         retrack_gnt,
    output logic [63:0]  dq_word,
    output logic [63:0]  dq_code,
    output logic [7:0]   dqs_code,
    output logic [1:0]   band,
    output logic         inj_block,
    output logic         pi_idle,
    output logic [8:0]   pi_rst,
    input  logic [7:0]   pi_polarity_fault,
    output logic [6:0]   zq_pu,
    output logic [6:0]   zq_pd,
    output logic         zq_clk,
    output logic         zq_pd_phase,
    input  logic         zq_up,
    output logic [1:0]   ffe,
    input  logic [127:0] sampled
);

    localparam int LANES = 8;
    // one PRBS7 seed a lane, lane 0 in the low bits
    localparam logic [8*7-1:0] SEEDS = {7'h78, 7'h27, 7'h4e, 7'h1c, 7'h61, 7'h33, 7'h5a, 7'h7f};

    logic        zq_start, band_start, train_start, clear_errors;
    logic        retrack_enable, idle_request, user_mode, walk_enable, band_write;
    logic [7:0]  dqs_start, probe_length, settle, idle_settle;
    logic [15:0] retrack_interval, timeout_limit, retrack_count;
    logic        zq_busy, zq_done, zq_timeout;
    logic        band_busy, rings_reset, released;
    logic [15:0] band_counts [4];
    logic [1:0]  band_written;

    logic [LANES-1:0]    lane_train_go, lane_retrack_go, lane_reset, lane_busy, lane_failed, lane_lost;
    logic [LANES-1:0]    polarity_meta, polarity_sync, polarity_seen;
    logic                lane_abort;
    logic signed [11:0]  sweep_start;
    logic                dqs_go, dqs_busy;
    logic [7:0]          dqs_target;
    logic signed [11:0]  dqs_position;
    logic                quiet, pattern, trained, train_failed, train_timeout;
    logic                training, retracking, idle_active;
    logic [LANES*12-1:0] positions, firsts, lasts;
    logic [LANES*16-1:0] total_errors;

    regs #(.LANES(LANES)) registers (
        .clk(clk_core), .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .zq_start, .band_start, .train_start, .clear_errors, .retrack_enable, .idle_request,
        .user_mode, .walk_enable, .ffe, .band_write, .dqs_start, .retrack_interval, .probe_length,
        .settle, .timeout_limit, .idle_settle,
        .status({|lane_lost, idle_active, retracking, train_timeout, train_failed, trained, training,
                 released, band_busy, zq_timeout, zq_done, zq_busy}),
        .polarity_seen, .zq_pu, .zq_pd, .band, .band_counts, .dqs_position(dqs_position),
        .retrack_count, .positions, .firsts, .lasts, .errors(total_errors)
    );

    zq_cal zq (
        .clk(clk_core), .rst_n, .start(zq_start), .zq_up, .zq_pu, .zq_pd, .zq_clk, .zq_pd_phase,
        .busy(zq_busy), .done(zq_done), .timeout(zq_timeout)
    );

    assign band_written = reg_wdata[1:0];

    band_search search (
        .clk(clk_core), .rst_n, .start(band_start), .band_written, .band_write,
        .clk_div2(clk_div2[0]), .band, .inj_block, .rings_reset, .released, .busy(band_busy),
        .counts(band_counts)
    );

    // wrong-polarity flags from the interpolators, asynchronous
    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n) begin
            polarity_meta <= '0;
            polarity_sync <= '0;
        end else begin
            polarity_meta <= pi_polarity_fault;
            polarity_sync <= polarity_meta;
        end
    end

    // one register for every reset, so every lane is released on the same core edge
    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n) pi_rst <= '1;
        else pi_rst <= {rings_reset, {LANES{rings_reset}} | lane_reset};
    end

    byte_train #(.LANES(LANES)) sequencer (
        .clk(clk_core), .rst_n, .released, .train_start, .walk_enable, .retrack_enable,
        .retrack_interval, .timeout_limit, .idle_request, .idle_settle, .user_mode, .retrack_gnt,
        .polarity_fault(polarity_sync), .lane_busy, .lane_failed, .lane_positions(positions),
        .dqs_code_value(dqs_position[7:0]), .dqs_start, .dqs_busy, .lane_train(lane_train_go),
        .lane_retrack(lane_retrack_go), .lane_abort, .lane_reset, .sweep_start, .dqs_go, .dqs_target,
        .retrack_req, .wr_ready, .pi_idle, .quiet, .pattern, .trained, .train_failed, .train_timeout,
        .training, .retracking, .idle_active, .polarity_seen, .retrack_count
    );

    code_walk dqs_walk (
        .clk(clk_core), .rst_n, .hold(pi_rst[LANES]), .home($signed({4'd0, dqs_start})), .go(dqs_go),
        .target($signed({4'd0, dqs_target})), .settle, .position(dqs_position), .code(dqs_code),
        .busy(dqs_busy)
    );

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic [15:0]        prbs_word;
        logic [15:0]        data;
        logic               walk_go, walk_busy, clear_probe;
        logic signed [11:0] walk_target, position, first, last;
        logic [15:0]        probe_errors;

        prbs7 #(.SEED(SEEDS[7*lane +: 7])) generator (
            .clk(clk_core), .rst_n, .advance(!pi_idle), .word(prbs_word)
        );

        assign data = (user_mode && !pattern) ? (wr_valid ? wr_data[16*lane +: 16] : 16'd0) : prbs_word;

        lane_fifo fifo (
            .clk_core, .rst_n, .lane_reset(pi_rst[lane]), .stop(pi_idle), .data,
            .clk_div2(clk_div2[lane]), .dq_word(dq_word[8*lane +: 8])
        );

        prbs_check #(.LATENCY(CHECK_LATENCY)) check (
            .clk(clk_core), .rst_n, .sent(prbs_word),
            .sent_valid(pattern && !quiet && !pi_idle && !pi_rst[lane]),
            .sampled(sampled[16*lane +: 16]), .clear_probe, .clear_total(clear_errors), .probe_errors,
            .total_errors(total_errors[16*lane +: 16])
        );

        code_walk walk (
            .clk(clk_core), .rst_n, .hold(pi_rst[lane]), .home($signed({4'd0, dqs_start})), .go(walk_go),
            .target(walk_target), .settle, .position, .code(dq_code[8*lane +: 8]), .busy(walk_busy)
        );

        lane_train trainer (
            .clk(clk_core), .rst_n, .hold(pi_rst[lane] || lane_abort), .train(lane_train_go[lane]),
            .retrack(lane_retrack_go[lane]), .sweep_start, .probe_length, .position, .walk_busy,
            .probe_errors, .walk_go, .walk_target, .clear_probe, .busy(lane_busy[lane]),
            .failed(lane_failed[lane]), .lost(lane_lost[lane]), .first, .last
        );

        assign positions[12*lane +: 12] = position;
        assign firsts[12*lane +: 12] = first;
        assign lasts[12*lane +: 12] = last;
    end

endmodule
