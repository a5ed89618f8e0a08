`timescale 1ns / 1ps

module zq_cal #(
    parameter logic [6:0] RESET_CODE = 7'd52,
    parameter int SETTLE = 2,
    parameter int DECISION = 6,
    parameter int WALK = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zq_up,
    output logic [6:0] zq_pu,
    output logic [6:0] zq_pd,
    output logic       zq_clk,
    output logic       zq_pd_phase,
    output logic       busy,
    output logic       done,
    output logic       timeout
);

    localparam int SAR = 7;
    localparam int STEPS = SAR + WALK;
    localparam logic [6:0] MIDDLE = 7'b1000000;

    logic [2:0] timer;
    logic [3:0] step;
    logic [6:0] code;
    logic [6:0] last_weak;
    logic       first_weak;
    logic       changed;
    logic       up_meta, up_sync;
    logic       too_weak;
    logic       decide;
    logic [6:0] next_code;
    logic [2:0] sar_bit;

    // the comparator's decision, clocked by this logic but still brought in through two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_meta <= 1'b0;
            up_sync <= 1'b0;
        end else begin
            up_meta <= zq_up;
            up_sync <= up_meta;
        end
    end

    // zq_mid below ref means the pull-up is too weak, and above ref that the pull-down is
    assign too_weak = zq_pd_phase ? up_sync : ~up_sync;
    assign decide = busy && timer == 3'(DECISION - 1);
    assign sar_bit = 3'(SAR - 1) - step[2:0];

    always_comb begin
        next_code = code;
        if (step < 4'(SAR)) begin
            if (!too_weak) next_code[sar_bit] = 1'b0;
            if (sar_bit != 3'd0) next_code[sar_bit - 3'd1] = 1'b1;
        end else if (too_weak) begin
            if (code != 7'd127) next_code = code + 7'd1;
        end else if (code != 7'd0) begin
            next_code = code - 7'd1;
        end
    end

    // pull-up search, then pull-down search, each a SAR followed by a walk of single steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_pu <= RESET_CODE;
            zq_pd <= RESET_CODE;
            zq_clk <= 1'b0;
            zq_pd_phase <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            timeout <= 1'b0;
            timer <= '0;
            step <= '0;
            code <= '0;
            last_weak <= '0;
            first_weak <= 1'b0;
            changed <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                busy <= 1'b1;
                done <= 1'b0;
                timeout <= 1'b0;
                zq_pd_phase <= 1'b0;
                zq_pu <= MIDDLE;
                zq_pd <= RESET_CODE;
                code <= MIDDLE;
                timer <= '0;
                step <= '0;
            end
        end else begin
            timer <= timer + 3'd1;
            if (timer == 3'(SETTLE - 1)) zq_clk <= 1'b1;

            if (decide) begin
                zq_clk <= 1'b0;
                timer <= '0;
                step <= step + 4'd1;
                code <= next_code;
                if (zq_pd_phase) zq_pd <= next_code;
                else zq_pu <= next_code;

                if (step >= 4'(SAR)) begin
                    if (too_weak) last_weak <= code;
                    if (step == 4'(SAR)) begin
                        first_weak <= too_weak;
                        changed <= 1'b0;
                    end else if (too_weak != first_weak) begin
                        changed <= 1'b1;
                    end
                end

                if (step == 4'(STEPS - 1)) begin
                    if (!changed && too_weak == first_weak) begin
                        // the walk ran into an end of the range: keep the reset codes and stop
                        zq_pu <= RESET_CODE;
                        zq_pd <= RESET_CODE;
                        zq_pd_phase <= 1'b0;
                        busy <= 1'b0;
                        done <= 1'b1;
                        timeout <= 1'b1;
                    end else if (!zq_pd_phase) begin
                        zq_pu <= too_weak ? code : last_weak;
                        zq_pd_phase <= 1'b1;
                        zq_pd <= MIDDLE;
                        code <= MIDDLE;
                        step <= '0;
                    end else begin
                        zq_pd <= too_weak ? code : last_weak;
                        zq_pd_phase <= 1'b0;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
