`timescale 1ns / 1ps

module lane_fifo (
    input  logic        clk_core,
    input  logic        rst_n,
    input  logic        lane_reset,
    input  logic        stop,
    input  logic [15:0] data,
    input  logic        clk_div2,
    output logic [7:0]  dq_word
);

    logic [15:0] entry [2];
    logic        write_pointer;
    logic        read_rst_n;
    logic [1:0]  release_sync;
    logic        read_pointer;
    logic        high_half;

    // write side, held at its reset pointer while the interpolator is reset and frozen through idle
    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n) begin
            entry[0] <= '0;
            entry[1] <= '0;
            write_pointer <= 1'b0;
        end else if (lane_reset) begin
            write_pointer <= 1'b0;
        end else if (!stop) begin
            entry[write_pointer] <= data;
            write_pointer <= ~write_pointer;
        end
    end

    assign read_rst_n = rst_n & ~lane_reset;

    // read side
    // The first read after a release takes a stale high half, so the next takes the low half of the
    // first word written and the reads stay half a word behind the writes.
    always_ff @(posedge clk_div2 or negedge read_rst_n) begin
        if (!read_rst_n) begin
            release_sync <= '0;
            read_pointer <= 1'b1;
            high_half <= 1'b1;
            dq_word <= '0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (release_sync[1]) begin
                dq_word <= high_half ? entry[read_pointer][15:8] : entry[read_pointer][7:0];
                high_half <= ~high_half;
                if (high_half) read_pointer <= ~read_pointer;
            end
        end
    end

endmodule
