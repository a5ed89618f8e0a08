`timescale 1ns / 1ps

module prbs7 #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        advance,
    output logic [15:0] word
);

    logic [6:0]  state;
    logic [22:0] next;

    // x^7 + x^6 + 1, sixteen bits a cycle, bit 0 sent first
    function automatic logic [22:0] step(logic [6:0] from);
        logic [6:0]  shift;
        logic [15:0] bits;
        shift = from;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            bits[bit_index] = shift[6] ^ shift[5];
            shift = {shift[5:0], bits[bit_index]};
        end
        return {shift, bits};
    endfunction

    assign next = step(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
            word <= '0;
        end else if (advance) begin
            state <= next[22:16];
            word <= next[15:0];
        end
    end

endmodule
