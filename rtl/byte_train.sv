`timescale 1ns / 1ps

module byte_train #(
    parameter int LANES = 8,
    parameter int SWEEP_CODES = 320,
    parameter int CLEARANCE = 8,
    parameter int QUIET = 2,
    parameter int LANE_RESET = 8
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     released,
    input  logic                     train_start,
    input  logic                     walk_enable,
    input  logic                     retrack_enable,
    input  logic [15:0]              retrack_interval,
    input  logic [15:0]              timeout_limit,
    input  logic                     idle_request,
    input  logic [7:0]               idle_settle,
    input  logic                     user_mode,
    input  logic                     retrack_gnt,
    input  logic [LANES-1:0]         polarity_fault,
    input  logic [LANES-1:0]         lane_busy,
    input  logic [LANES-1:0]         lane_failed,
    input  logic [LANES*12-1:0]      lane_positions,
    input  logic [7:0]               dqs_code_value,
    input  logic [7:0]               dqs_start,
    input  logic                     dqs_busy,
    output logic [LANES-1:0]         lane_train,
    output logic [LANES-1:0]         lane_retrack,
    output logic                     lane_abort,
    output logic [LANES-1:0]         lane_reset,
    output logic signed [11:0]       sweep_start,
    output logic                     dqs_go,
    output logic [7:0]               dqs_target,
    output logic                     retrack_req,
    output logic                     wr_ready,
    output logic                     pi_idle,
    output logic                     quiet,
    output logic                     pattern,
    output logic                     trained,
    output logic                     train_failed,
    output logic                     train_timeout,
    output logic                     training,
    output logic                     retracking,
    output logic                     idle_active,
    output logic [LANES-1:0]         polarity_seen,
    output logic [15:0]              retrack_count
);

    typedef enum logic [4:0] {
        STOPPED, START_GO, START_WAIT, TRAIN_GO, TRAIN_WAIT, SCORE, DQS_GO, DQS_WAIT, RUN,
        REQUEST, PROBE_GO, PROBE_WAIT, RELEASE,
        QUIET_WAIT, IDLE, IDLE_SETTLE,
        FAULT_RESET, FAULT_RELEASE, FAULT_TRAIN, FAULT_WAIT
    } state_t;

    state_t                  state;
    logic                    second_pass;
    logic [15:0]             timer;
    logic [23:0]             train_cycles;
    logic [5:0]              candidate;
    logic [7:0]              best_code;
    logic [3:0]              best_clear;
    logic [5:0]              best_distance;
    logic [6:0]              best_walk;
    logic [LANES-1:0]        fault_last;
    logic [LANES-1:0]        fault_pending;
    logic [LANES-1:0]        fault_lane;

    // DQS walk score of one candidate in the quadrant, the DQ centres moved in code space. It takes
    // two register stages, each lane's distance to a quadrant boundary and then the candidate's
    // score, so SCORE compares the score of a candidate two cycles after it set the candidate.
    logic [7:0]              candidate_code;
    logic signed [8:0]       shift;
    logic [6:0]              walk_length;
    logic [5:0]              shift_within;
    logic [5:0]              distance [LANES];
    logic [5:0]              distance_q [LANES];
    logic [7:0]              distance_code;
    logic [6:0]              distance_walk;
    logic [3:0]              clear_count;
    logic [5:0]              least_distance;
    logic [7:0]              score_code;
    logic [3:0]              score_clear;
    logic [5:0]              score_distance;
    logic [6:0]              score_walk;

    assign candidate_code = {dqs_code_value[7:6], candidate};
    assign shift = $signed({1'b0, candidate_code}) - $signed({1'b0, dqs_code_value});
    assign shift_within = shift[5:0];
    assign walk_length = shift < 0 ? 7'(-shift) : 7'(shift);

    always_comb begin
        logic [5:0] moved;
        for (int lane = 0; lane < LANES; lane++) begin
            moved = lane_positions[lane*12 +: 6] + shift_within;
            distance[lane] = moved < 6'd32 ? moved : 6'd63 - moved;
        end
    end

    always_comb begin
        clear_count = '0;
        least_distance = 6'd63;
        for (int lane = 0; lane < LANES; lane++) begin
            if (distance_q[lane] >= 6'(CLEARANCE)) clear_count = clear_count + 4'd1;
            if (distance_q[lane] < least_distance) least_distance = distance_q[lane];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int lane = 0; lane < LANES; lane++) distance_q[lane] <= '0;
            distance_code <= '0;
            distance_walk <= '0;
            score_code <= '0;
            score_clear <= '0;
            score_distance <= '0;
            score_walk <= '0;
        end else begin
            for (int lane = 0; lane < LANES; lane++) distance_q[lane] <= distance[lane];
            distance_code <= candidate_code;
            distance_walk <= walk_length;
            score_code <= distance_code;
            score_clear <= clear_count;
            score_distance <= least_distance;
            score_walk <= distance_walk;
        end
    end

    assign sweep_start = $signed({4'b0, dqs_code_value}) - 12'(SWEEP_CODES / 2);
    assign lane_train = (state == TRAIN_GO) ? {LANES{1'b1}} : (state == FAULT_TRAIN ? fault_lane : '0);
    assign lane_retrack = (state == PROBE_GO) ? {LANES{1'b1}} : '0;
    assign dqs_go = state == DQS_GO || state == START_GO;
    assign dqs_target = state == START_GO ? dqs_start : best_code;
    assign training = (state == START_GO || state == START_WAIT || state == TRAIN_GO || state == TRAIN_WAIT || state == SCORE || state == DQS_GO || state == DQS_WAIT
                       || state == FAULT_RESET || state == FAULT_RELEASE || state == FAULT_TRAIN
                       || state == FAULT_WAIT);
    assign retracking = (state == REQUEST || state == PROBE_GO || state == PROBE_WAIT || state == RELEASE);
    assign idle_active = (state == QUIET_WAIT || state == IDLE || state == IDLE_SETTLE);
    assign retrack_req = (state == REQUEST || state == PROBE_GO || state == PROBE_WAIT);
    assign wr_ready = user_mode && state == RUN && !idle_request && fault_pending == '0;
    assign pattern = !user_mode || state != RUN;
    assign lane_reset = (state == FAULT_RESET) ? fault_lane : '0;
    assign quiet = (state == QUIET_WAIT || state == IDLE || state == IDLE_SETTLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STOPPED;
            second_pass <= 1'b0;
            timer <= '0;
            train_cycles <= '0;
            candidate <= '0;
            best_code <= '0;
            best_clear <= '0;
            best_distance <= '0;
            best_walk <= '0;
            trained <= 1'b0;
            train_failed <= 1'b0;
            train_timeout <= 1'b0;
            lane_abort <= 1'b0;
            pi_idle <= 1'b0;
            fault_last <= '0;
            fault_pending <= '0;
            fault_lane <= '0;
            polarity_seen <= '0;
            retrack_count <= '0;
        end else begin
            lane_abort <= 1'b0;
            fault_last <= polarity_fault;
            fault_pending <= fault_pending | (polarity_fault & ~fault_last);
            polarity_seen <= polarity_seen | (polarity_fault & ~fault_last);

            if (training) begin
                train_cycles <= train_cycles + 24'd1;
                if (train_cycles[23:8] == timeout_limit && timeout_limit != 16'd0) begin
                    train_timeout <= 1'b1;
                    lane_abort <= 1'b1;
                    state <= STOPPED;
                end
            end

            case (state)
                STOPPED: begin
                    if (train_start && released) begin
                        trained <= 1'b0;
                        train_failed <= 1'b0;
                        train_timeout <= 1'b0;
                        train_cycles <= '0;
                        second_pass <= 1'b0;
                        state <= START_GO;
                    end
                end

                // the DQS from its start code, so every training begins from the same place
                START_GO: state <= START_WAIT;
                START_WAIT: if (!dqs_busy) state <= TRAIN_GO;

                // every lane trained together, then the DQS walk and a second training where it moved
                TRAIN_GO: state <= TRAIN_WAIT;
                TRAIN_WAIT: begin
                    if (lane_busy == '0 && !lane_abort) begin
                        if (lane_failed != '0) begin
                            train_failed <= 1'b1;
                            state <= STOPPED;
                        end else if (walk_enable && !second_pass) begin
                            candidate <= '0;
                            best_code <= dqs_code_value;
                            best_clear <= '0;
                            best_distance <= '0;
                            best_walk <= '0;
                            timer <= '0;
                            state <= SCORE;
                        end else begin
                            trained <= 1'b1;
                            timer <= '0;
                            state <= RUN;
                        end
                    end
                end
                // the candidates set on cycles 0 to 63 are scored on cycles 2 to 65
                SCORE: begin
                    if (timer == 16'd2 || (timer > 16'd2 && (score_clear > best_clear
                            || (score_clear == best_clear && score_distance > best_distance)
                            || (score_clear == best_clear && score_distance == best_distance
                                && score_walk < best_walk)))) begin
                        best_code <= score_code;
                        best_clear <= score_clear;
                        best_distance <= score_distance;
                        best_walk <= score_walk;
                    end
                    timer <= timer + 16'd1;
                    candidate <= candidate + 6'd1;
                    if (timer == 16'd65) state <= DQS_GO;
                end
                DQS_GO: begin
                    second_pass <= 1'b1;
                    if (best_code == dqs_code_value) state <= TRAIN_WAIT;
                    else state <= DQS_WAIT;
                end
                DQS_WAIT: if (!dqs_busy) state <= TRAIN_GO;

                // user mode
                RUN: begin
                    timer <= retrack_enable ? timer + 16'd1 : 16'd0;
                    if (fault_pending != '0) begin
                        fault_lane <= fault_pending & ~(fault_pending - 1'b1);
                        timer <= '0;
                        state <= FAULT_RESET;
                    end else if (idle_request) begin
                        timer <= '0;
                        state <= QUIET_WAIT;
                    end else if (retrack_enable && timer >= retrack_interval) begin
                        state <= REQUEST;
                    end
                end
                REQUEST: if (retrack_gnt) state <= PROBE_GO;
                PROBE_GO: state <= PROBE_WAIT;
                PROBE_WAIT: if (lane_busy == '0) state <= RELEASE;
                RELEASE: begin
                    if (!retrack_gnt) begin
                        retrack_count <= retrack_count + 16'd1;
                        timer <= '0;
                        state <= RUN;
                    end
                end

                // idle
                // The two words before the stop go unchecked, because the ring can stop between the
                // halves of a word.
                QUIET_WAIT: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(QUIET - 1)) begin
                        pi_idle <= 1'b1;
                        state <= IDLE;
                    end
                end
                IDLE: begin
                    if (!idle_request) begin
                        pi_idle <= 1'b0;
                        timer <= '0;
                        state <= IDLE_SETTLE;
                    end
                end
                IDLE_SETTLE: begin
                    timer <= timer + 16'd1;
                    if (timer == {8'd0, idle_settle}) begin
                        timer <= '0;
                        state <= RUN;
                    end
                end

                // wrong-polarity recovery
                FAULT_RESET: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(LANE_RESET - 1)) begin
                        timer <= '0;
                        state <= FAULT_RELEASE;
                    end
                end
                FAULT_RELEASE: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(LANE_RESET - 1)) state <= FAULT_TRAIN;
                end
                FAULT_TRAIN: begin
                    fault_pending <= fault_pending & ~fault_lane;
                    state <= FAULT_WAIT;
                end
                FAULT_WAIT: begin
                    if (lane_busy == '0) begin
                        if (lane_failed != '0) train_failed <= 1'b1;
                        timer <= '0;
                        state <= RUN;
                    end
                end
                default: state <= STOPPED;
            endcase
        end
    end

endmodule
