`timescale 1ps / 1fs

module tb_lane #(
    parameter int LANE = 0,
    parameter int STROBE_LATENCY = 6
) (
    input  logic               clk_core,
    input  logic               pi_rst,
    input  logic               inj_block,
    input  logic               pi_idle,
    input  logic [7:0]         dq_word,
    input  logic [31:0]        phase_fs,
    input  logic [31:0]        free_period_fs,
    input  logic signed [7:0]  beat,
    input  logic [31:0]        threshold,
    input  logic [31:0]        seed,
    input  logic               inject,
    input  logic [3:0]         inject_bit,
    output logic               clk_div2,
    output logic [15:0]        sampled
);

    localparam real PERIOD = 2000.0 / 3.0;
    localparam real CORE = 4000.0 / 3.0;
    localparam int HISTORY = 256;

    logic [7:0] launched [HISTORY];
    longint     launched_edge [HISTORY];
    longint     edge_index;
    real        extra;
    real        edge_time;
    integer     clock_seed;
    integer     draw_seed;
    logic       inject_pending;

    function automatic real offset_ps();
        return phase_fs / 1000.0 + extra;
    endfunction

    initial begin
        for (int index = 0; index < HISTORY; index++) begin
            launched[index] = '0;
            launched_edge[index] = -1;
        end
        clk_div2 = 1'b0;
        edge_index = -1;
        extra = 0.0;
        #1;
        clock_seed = seed + 1000 * LANE + 17;
        draw_seed = seed + 7919 * LANE + 3;
        forever begin
            if (pi_rst !== 1'b0) begin
                // ring stopped, dividers reset
                clk_div2 = 1'b0;
                extra = 0.0;
                @(pi_rst);
            end else if (inj_block) begin
                // free running from a fixed-seed phase at the band's own frequency
                #(($unsigned($random(clock_seed)) % 1000) * 1.0);
                while (inj_block && pi_rst === 1'b0) begin
                    clk_div2 = 1'b1;
                    #(free_period_fs / 2000.0);
                    clk_div2 = 1'b0;
                    #(free_period_fs / 2000.0);
                end
                // back to injection without a reset: either divider state and either lock point
                if (pi_rst === 1'b0) extra = ($random(clock_seed) & 1) * (PERIOD / 2.0)
                                             + ($random(clock_seed) & 1) * (PERIOD / 4.0);
                edge_index = $rtoi($floor(($realtime - offset_ps()) / PERIOD));
            end else begin
                edge_index = edge_index + 1;
                if ($rtoi($floor(($realtime - offset_ps()) / PERIOD)) + 1 > edge_index)
                    edge_index = $rtoi($floor(($realtime - offset_ps()) / PERIOD)) + 1;
                edge_time = edge_index * PERIOD + offset_ps();
                if (edge_time > $realtime) #(edge_time - $realtime);
                if (pi_rst === 1'b0 && !inj_block && !pi_idle) begin
                    clk_div2 = 1'b1;
                    #1;
                    launched[edge_index % HISTORY] = dq_word;
                    launched_edge[edge_index % HISTORY] = edge_index;
                    #(PERIOD / 2.0 - 1.0);
                    clk_div2 = 1'b0;
                end
            end
        end
    end

    // DRAM strobes, sixteen to a word
    always @(posedge inject) inject_pending <= 1'b1;

    always @(posedge clk_core) begin
        longint first_bit;
        longint launch;
        logic [23:0] span;
        logic [15:0] word;
        first_bit = 16 * ($rtoi($realtime / CORE + 0.5) - STROBE_LATENCY) + beat;
        launch = first_bit >>> 3;
        span = '0;
        for (int part = 0; part < 3; part++)
            if (launch + part >= 0 && launched_edge[(launch + part) % HISTORY] == launch + part)
                span[8 * part +: 8] = launched[(launch + part) % HISTORY];
        word = 16'(span >> (first_bit & 7));
        if (threshold >= 32'h8000_0000) begin
            word = word ^ 16'($random(draw_seed));
        end else if (threshold != 0) begin
            for (int strobe = 0; strobe < 16; strobe++)
                if ($unsigned($random(draw_seed)) < threshold) word[strobe] = ~word[strobe];
        end
        if (inject_pending === 1'b1) begin
            word[inject_bit] = ~word[inject_bit];
            inject_pending <= 1'b0;
        end
        sampled <= word;
    end

endmodule
