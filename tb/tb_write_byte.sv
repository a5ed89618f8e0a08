`timescale 1ps / 1fs

module tb_write_byte #(
    parameter int STROBE_LATENCY = 6
);

    localparam real CORE = 4000.0 / 3.0;
    localparam int LANES = 8;
    localparam int HISTORY = 64;

    logic         clk_core = 1'b0;
    logic         rst_n = 1'b1;
    logic [5:0]   reg_addr = '0;
    logic [31:0]  reg_wdata = '0;
    logic         reg_write = 1'b0;
    logic [31:0]  reg_rdata;
    logic [7:0]   clk_div2;
    logic [127:0] wr_data = '0;
    logic         wr_valid = 1'b0;
    logic         wr_ready;
    logic         retrack_req;
    logic         retrack_gnt = 1'b0;
    logic [63:0]  dq_word;
    logic [63:0]  dq_code;
    logic [7:0]   dqs_code;
    logic [1:0]   band;
    logic         inj_block;
    logic         pi_idle;
    logic [8:0]   pi_rst;
    logic [7:0]   pi_polarity_fault = '0;
    logic [6:0]   zq_pu, zq_pd;
    logic         zq_clk, zq_pd_phase;
    logic         zq_up = 1'b0;
    logic [1:0]   ffe;
    logic [127:0] sampled;

    // set by the bench at code, temperature and mode changes
    logic [255:0] phase_fs = '0;
    logic [127:0] band_period_fs = '0;
    logic [63:0]  beat = '0;
    logic [255:0] threshold = '0;
    logic [31:0]  seed = 32'd1;
    logic [7:0]   inject = '0;
    logic [3:0]   inject_bit = '0;
    logic         traffic = 1'b0;

    // controller's own counts
    logic [255:0] stored_checked = '0;
    logic [255:0] stored_wrong = '0;
    logic [31:0]  ready_while_granted = '0;
    logic [31:0]  granted_cycles = '0;
    logic [31:0]  accepted = '0;
    logic [31:0]  core_cycles = '0;

    logic [127:0] written [HISTORY];
    logic         written_valid [HISTORY];
    integer       data_seed;
    integer       grant_delay;
    longint       core_index;

    write_byte #(.CHECK_LATENCY(STROBE_LATENCY + 2)) dut (.*);

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        tb_lane #(.LANE(lane), .STROBE_LATENCY(STROBE_LATENCY)) model (
            .clk_core, .pi_rst(pi_rst[lane]), .inj_block, .pi_idle, .dq_word(dq_word[8*lane +: 8]),
            .phase_fs(phase_fs[32*lane +: 32]), .free_period_fs(band_period_fs[32*band +: 32]),
            .beat(beat[8*lane +: 8]), .threshold(threshold[32*lane +: 32]), .seed, .inject(inject[lane]),
            .inject_bit, .clk_div2(clk_div2[lane]), .sampled(sampled[16*lane +: 16])
        );
    end

    // 750 MHz from absolute times, so it keeps its relation to the lanes' edges
    initial begin
        core_index = 0;
        forever begin
            core_index = core_index + 1;
            #(core_index * CORE - $realtime);
            clk_core = 1'b1;
            #(CORE / 2.0);
            clk_core = 1'b0;
        end
    end

    initial begin
        for (int index = 0; index < HISTORY; index++) begin
            written[index] = '0;
            written_valid[index] = 1'b0;
        end
        data_seed = 12345;
        grant_delay = 0;
    end

    // controller and stored-word check
    always @(posedge clk_core) begin
        longint index;
        index = core_cycles;
        core_cycles <= core_cycles + 1;
        written[index % HISTORY] = wr_data;
        written_valid[index % HISTORY] = wr_valid && wr_ready;
        if (wr_valid && wr_ready) accepted <= accepted + 1;

        if (index > STROBE_LATENCY && written_valid[(index - 1 - STROBE_LATENCY) % HISTORY]) begin
            for (int lane = 0; lane < LANES; lane++) begin
                stored_checked[32*lane +: 32] <= stored_checked[32*lane +: 32] + 1;
                if (sampled[16*lane +: 16] !== written[(index - 1 - STROBE_LATENCY) % HISTORY][16*lane +: 16])
                    stored_wrong[32*lane +: 32] <= stored_wrong[32*lane +: 32] + 1;
            end
        end

        if (traffic) begin
            if (!wr_valid || wr_ready)
                wr_data <= {$random(data_seed), $random(data_seed), $random(data_seed), $random(data_seed)};
            wr_valid <= 1'b1;
        end else begin
            wr_valid <= 1'b0;
        end

        if (retrack_gnt) granted_cycles <= granted_cycles + 1;
        if (retrack_gnt && wr_ready) ready_while_granted <= ready_while_granted + 1;
        if (retrack_req && !retrack_gnt) begin
            grant_delay = grant_delay + 1;
            if (grant_delay == 3) retrack_gnt <= 1'b1;
        end else begin
            grant_delay = 0;
        end
        if (!retrack_req) retrack_gnt <= 1'b0;
    end

endmodule
