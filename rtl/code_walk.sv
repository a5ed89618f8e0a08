`timescale 1ns / 1ps

module code_walk #(
    parameter int MAX_STEP = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               hold,
    input  logic signed [11:0] home,
    input  logic               go,
    input  logic signed [11:0] target,
    input  logic [7:0]         settle,
    output logic signed [11:0] position,
    output logic [7:0]         code,
    output logic               busy
);

    logic signed [11:0] goal;
    logic signed [12:0] distance;
    logic signed [11:0] next_position;
    logic [7:0]         wait_count;

    // the interpolator's select word: quadrant bits Gray-coded, so a boundary changes one bit, and the
    // DAC tap reversed in even quadrants, so the tap holds across a boundary and the phase rises with
    // the code
    function automatic logic [7:0] code_of(logic [7:0] value);
        return {value[7], value[7] ^ value[6], value[6] ? value[5:0] : ~value[5:0]};
    endfunction

    assign distance = $signed({goal[11], goal}) - $signed({position[11], position});

    always_comb begin
        if (distance > 13'(MAX_STEP)) next_position = position + 12'(MAX_STEP);
        else if (distance < -13'(MAX_STEP)) next_position = position - 12'(MAX_STEP);
        else next_position = goal;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= '0;
            code <= code_of(8'd0);
            goal <= '0;
            busy <= 1'b0;
            wait_count <= '0;
        end else if (hold) begin
            position <= home;
            code <= code_of(home[7:0]);
            goal <= home;
            busy <= 1'b0;
            wait_count <= '0;
        end else if (go) begin
            goal <= target;
            busy <= 1'b1;
            wait_count <= '0;
        end else if (busy) begin
            if (wait_count != 8'd0) begin
                wait_count <= wait_count - 8'd1;
            end else if (position != goal) begin
                position <= next_position;
                code <= code_of(next_position[7:0]);
                wait_count <= settle;
            end else begin
                busy <= 1'b0;
            end
        end
    end

endmodule
