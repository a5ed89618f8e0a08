`timescale 1ns / 1ps

module band_search #(
    parameter int SETTLE = 64,
    parameter int WINDOW = 1024,
    parameter int TARGET = 256,
    parameter int RESET_HOLD = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  band_written,
    input  logic        band_write,
    input  logic        clk_div2,
    output logic [1:0]  band,
    output logic        inj_block,
    output logic        rings_reset,
    output logic        released,
    output logic        busy,
    output logic [15:0] counts [4]
);

    typedef enum logic [2:0] {WAIT_START, SETTLE_BAND, COUNT, CHOOSE, RESET} state_t;

    state_t      state;
    logic [15:0] timer;
    logic [15:0] toggles;
    logic [3:0]  prescale;
    logic [2:0]  toggle_sync;
    logic [1:0]  best;
    logic [15:0] best_error;
    logic [15:0] error;

    // lane 0's clock divided by 16 in its own domain, then brought over by two flops
    always_ff @(posedge clk_div2 or negedge rst_n) begin
        if (!rst_n) prescale <= '0;
        else prescale <= prescale + 4'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) toggle_sync <= '0;
        else toggle_sync <= {toggle_sync[1:0], prescale[3]};
    end

    assign error = counts[band] > 16'(TARGET) ? counts[band] - 16'(TARGET) : 16'(TARGET) - counts[band];
    assign busy = state != WAIT_START;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT_START;
            timer <= '0;
            toggles <= '0;
            band <= '0;
            best <= '0;
            best_error <= '0;
            inj_block <= 1'b0;
            rings_reset <= 1'b1;
            released <= 1'b0;
            for (int index = 0; index < 4; index++) counts[index] <= '0;
        end else begin
            case (state)
                WAIT_START: begin
                    if (start) begin
                        band <= 2'd0;
                        inj_block <= 1'b1;
                        rings_reset <= 1'b0;
                        released <= 1'b0;
                        best_error <= 16'hffff;
                        timer <= '0;
                        state <= SETTLE_BAND;
                    end else if (band_write) begin
                        band <= band_written;
                    end
                end

                // each ring free-running in one band, its toggles counted over a fixed window
                SETTLE_BAND: begin
                    timer <= timer + 16'd1;
                    toggles <= '0;
                    if (timer == 16'(SETTLE - 1)) begin
                        timer <= '0;
                        state <= COUNT;
                    end
                end
                COUNT: begin
                    timer <= timer + 16'd1;
                    if (toggle_sync[2] != toggle_sync[1]) toggles <= toggles + 16'd1;
                    if (timer == 16'(WINDOW - 1)) begin
                        counts[band] <= toggles + 16'(toggle_sync[2] != toggle_sync[1]);
                        state <= CHOOSE;
                    end
                end
                CHOOSE: begin
                    timer <= '0;
                    if (error < best_error) begin
                        best <= band;
                        best_error <= error;
                    end
                    if (band == 2'd3) begin
                        band <= error < best_error ? band : best;
                        rings_reset <= 1'b1;
                        state <= RESET;
                    end else begin
                        band <= band + 2'd1;
                        state <= SETTLE_BAND;
                    end
                end

                // every ring reset with its band kept and the byte released on one core edge
                RESET: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'd1) inj_block <= 1'b0;
                    if (timer == 16'(RESET_HOLD - 1)) begin
                        rings_reset <= 1'b0;
                        released <= 1'b1;
                        state <= WAIT_START;
                    end
                end
                default: state <= WAIT_START;
            endcase
        end
    end

endmodule
