`timescale 1ns / 1ps

module lane_train #(
    parameter int SWEEP_CODES = 320,
    parameter int COARSE_STEP = 4,
    parameter int FLUSH = 12,
    parameter int FOLLOW_LIMIT = 256
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               hold,
    input  logic               train,
    input  logic               retrack,
    input  logic signed [11:0] sweep_start,
    input  logic [7:0]         probe_length,
    input  logic signed [11:0] position,
    input  logic               walk_busy,
    input  logic [15:0]        probe_errors,
    output logic               walk_go,
    output logic signed [11:0] walk_target,
    output logic               clear_probe,
    output logic               busy,
    output logic               failed,
    output logic               lost,
    output logic signed [11:0] first,
    output logic signed [11:0] last
);

    localparam int COARSE_PROBES = SWEEP_CODES / COARSE_STEP;

    typedef enum logic [4:0] {
        IDLE, PROBE_GO, PROBE_WALK, PROBE_FLUSH, PROBE_COUNT,
        START_DONE, COARSE_DONE, UPPER_DONE, LOWER_DONE, CENTRE_GO, MOVE_WAIT,
        LOW_FIRST, LOW_OUT, LOW_IN, HIGH_GO, HIGH_FIRST, HIGH_OUT, HIGH_IN, MOVE
    } state_t;

    state_t             state, after;
    logic signed [11:0] probe_at;
    logic               passed;
    logic [8:0]         count;
    logic [8:0]         probe_timer;
    logic signed [11:0] coarse_at;
    logic signed [11:0] run_low, best_low, best_high;
    logic signed [12:0] best_length;
    logic               in_run;
    logic signed [11:0] candidate;
    logic signed [11:0] home;
    logic signed [11:0] found_low, found_high;
    logic               low_found;
    logic signed [11:0] centre;
    logic signed [11:0] follow_centre;

    // the centre keeps its carry into the turn where the window wraps past code 255
    assign centre = 12'(($signed({first[11], first}) + $signed({last[11], last})) >>> 1);
    assign follow_centre = 12'(($signed({found_low[11], found_low}) + $signed({found_high[11], found_high})) >>> 1);

    assign walk_go = state == PROBE_GO || state == CENTRE_GO || state == MOVE;
    assign clear_probe = state == PROBE_FLUSH && probe_timer == 9'd0;
    assign busy = state != IDLE;

    always_comb begin
        walk_target = probe_at;
        if (state == CENTRE_GO) walk_target = centre;
        if (state == MOVE) begin
            walk_target = home;
            if (low_found && found_low <= found_high) begin
                if (follow_centre > home) walk_target = home + 12'sd1;
                else if (follow_centre < home) walk_target = home - 12'sd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            after <= IDLE;
            probe_at <= '0;
            passed <= 1'b0;
            count <= '0;
            probe_timer <= '0;
            coarse_at <= '0;
            run_low <= '0;
            best_low <= '0;
            best_high <= '0;
            best_length <= '0;
            in_run <= 1'b0;
            candidate <= '0;
            home <= '0;
            found_low <= '0;
            found_high <= '0;
            low_found <= 1'b0;
            failed <= 1'b0;
            lost <= 1'b0;
            first <= '0;
            last <= '0;
        end else if (hold) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    if (train) begin
                        failed <= 1'b0;
                        probe_at <= sweep_start;
                        after <= START_DONE;
                        state <= PROBE_GO;
                    end else if (retrack) begin
                        home <= position;
                        lost <= 1'b0;
                        low_found <= 1'b0;
                        candidate <= first;
                        probe_at <= first;
                        after <= LOW_FIRST;
                        state <= PROBE_GO;
                    end
                end

                // one probe: walk, let the new code reach the checker, count errors
                PROBE_GO: state <= PROBE_WALK;
                PROBE_WALK: begin
                    if (!walk_busy) begin
                        probe_timer <= 9'(FLUSH);
                        state <= PROBE_FLUSH;
                    end
                end
                PROBE_FLUSH: begin
                    if (probe_timer == 9'd0) begin
                        probe_timer <= {1'b0, probe_length};
                        state <= PROBE_COUNT;
                    end else begin
                        probe_timer <= probe_timer - 9'd1;
                    end
                end
                PROBE_COUNT: begin
                    if (probe_timer == 9'd0) begin
                        passed <= probe_errors == 16'd0;
                        state <= after;
                    end else begin
                        probe_timer <= probe_timer - 9'd1;
                    end
                end

                // coarse sweep from a failing position
                START_DONE: begin
                    if (passed) begin
                        failed <= 1'b1;
                        state <= IDLE;
                    end else begin
                        count <= '0;
                        in_run <= 1'b0;
                        best_length <= -13'sd1;
                        coarse_at <= sweep_start + 12'(COARSE_STEP);
                        probe_at <= sweep_start + 12'(COARSE_STEP);
                        after <= COARSE_DONE;
                        state <= PROBE_GO;
                    end
                end
                COARSE_DONE: begin
                    logic signed [11:0] low_now;
                    low_now = in_run ? run_low : coarse_at;
                    if (passed) begin
                        run_low <= low_now;
                        in_run <= 1'b1;
                        if ($signed({coarse_at[11], coarse_at}) - $signed({low_now[11], low_now}) > best_length) begin
                            best_low <= low_now;
                            best_high <= coarse_at;
                            best_length <= $signed({coarse_at[11], coarse_at}) - $signed({low_now[11], low_now});
                        end
                    end else begin
                        in_run <= 1'b0;
                    end

                    if (count == 9'(COARSE_PROBES - 1)) begin
                        state <= UPPER_DONE;
                        count <= '0;
                    end else begin
                        count <= count + 9'd1;
                        coarse_at <= coarse_at + 12'(COARSE_STEP);
                        probe_at <= coarse_at + 12'(COARSE_STEP);
                        state <= PROBE_GO;
                    end
                end

                // upper edge, by single steps down from above the window
                UPPER_DONE: begin
                    if (count == 9'd0) begin
                        if (best_length < 13'sd0 || best_high == sweep_start + 12'(SWEEP_CODES)) begin
                            failed <= 1'b1;
                            state <= IDLE;
                        end else begin
                            count <= 9'd1;
                            last <= best_high;
                            candidate <= best_high + 12'(COARSE_STEP - 1);
                            probe_at <= best_high + 12'(COARSE_STEP - 1);
                            after <= UPPER_DONE;
                            state <= PROBE_GO;
                        end
                    end else if (passed || candidate == best_high + 12'sd1) begin
                        if (passed) last <= candidate;
                        first <= best_low - 12'(COARSE_STEP - 1);
                        candidate <= best_low - 12'sd1;
                        probe_at <= best_low - 12'sd1;
                        after <= LOWER_DONE;
                        state <= PROBE_GO;
                    end else begin
                        candidate <= candidate - 12'sd1;
                        probe_at <= candidate - 12'sd1;
                        state <= PROBE_GO;
                    end
                end

                // lower edge by single steps down from the window's lowest coarse pass
                LOWER_DONE: begin
                    if (!passed) begin
                        first <= candidate + 12'sd1;
                        state <= CENTRE_GO;
                    end else if (candidate == best_low - 12'(COARSE_STEP - 1)) begin
                        state <= CENTRE_GO;
                    end else begin
                        candidate <= candidate - 12'sd1;
                        probe_at <= candidate - 12'sd1;
                        state <= PROBE_GO;
                    end
                end
                CENTRE_GO: state <= MOVE_WAIT;
                MOVE_WAIT: if (!walk_busy) state <= IDLE;

                // retracking, lower edge first
                LOW_FIRST: begin
                    count <= '0;
                    if (passed) begin
                        probe_at <= candidate - 12'sd1;
                        after <= LOW_OUT;
                    end else begin
                        candidate <= candidate + 12'sd1;
                        probe_at <= candidate + 12'sd1;
                        after <= LOW_IN;
                    end
                    state <= PROBE_GO;
                end
                LOW_OUT: begin
                    if (!passed) begin
                        found_low <= candidate;
                        low_found <= 1'b1;
                        state <= HIGH_GO;
                    end else if (count == 9'(FOLLOW_LIMIT - 1)) begin
                        state <= HIGH_GO;
                    end else begin
                        count <= count + 9'd1;
                        candidate <= candidate - 12'sd1;
                        probe_at <= candidate - 12'sd2;
                        state <= PROBE_GO;
                    end
                end
                LOW_IN: begin
                    if (passed) begin
                        found_low <= candidate;
                        low_found <= 1'b1;
                        state <= HIGH_GO;
                    end else if (count == 9'(FOLLOW_LIMIT - 1)) begin
                        state <= HIGH_GO;
                    end else begin
                        count <= count + 9'd1;
                        candidate <= candidate + 12'sd1;
                        probe_at <= candidate + 12'sd1;
                        state <= PROBE_GO;
                    end
                end
                HIGH_GO: begin
                    candidate <= last;
                    probe_at <= last;
                    after <= HIGH_FIRST;
                    if (low_found) state <= PROBE_GO;
                    else state <= MOVE;
                    if (!low_found) lost <= 1'b1;
                end
                HIGH_FIRST: begin
                    count <= '0;
                    if (passed) begin
                        probe_at <= candidate + 12'sd1;
                        after <= HIGH_OUT;
                    end else begin
                        candidate <= candidate - 12'sd1;
                        probe_at <= candidate - 12'sd1;
                        after <= HIGH_IN;
                    end
                    state <= PROBE_GO;
                end
                HIGH_OUT: begin
                    if (!passed) begin
                        found_high <= candidate;
                        state <= MOVE;
                    end else if (count == 9'(FOLLOW_LIMIT - 1)) begin
                        low_found <= 1'b0;
                        lost <= 1'b1;
                        state <= MOVE;
                    end else begin
                        count <= count + 9'd1;
                        candidate <= candidate + 12'sd1;
                        probe_at <= candidate + 12'sd2;
                        state <= PROBE_GO;
                    end
                end
                HIGH_IN: begin
                    if (passed) begin
                        found_high <= candidate;
                        state <= MOVE;
                    end else if (count == 9'(FOLLOW_LIMIT - 1)) begin
                        low_found <= 1'b0;
                        lost <= 1'b1;
                        state <= MOVE;
                    end else begin
                        count <= count + 9'd1;
                        candidate <= candidate - 12'sd1;
                        probe_at <= candidate - 12'sd1;
                        state <= PROBE_GO;
                    end
                end
                MOVE: begin
                    // a lane that lost its window keeps its code and its edges
                    if (low_found && found_low <= found_high) begin
                        first <= found_low;
                        last <= found_high;
                    end else begin
                        lost <= 1'b1;
                    end
                    state <= MOVE_WAIT;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
