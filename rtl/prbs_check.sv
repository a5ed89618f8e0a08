`timescale 1ns / 1ps

module prbs_check #(
    parameter int LATENCY = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] sent,
    input  logic        sent_valid,
    input  logic [15:0] sampled,
    input  logic        clear_probe,
    input  logic        clear_total,
    output logic [15:0] probe_errors,
    output logic [15:0] total_errors
);

    logic [15:0] expected [LATENCY];
    logic        expected_valid [LATENCY];
    logic [15:0] sampled_q;
    logic [15:0] wrong;
    logic [4:0]  count;

    assign wrong = expected_valid[LATENCY - 1] ? (expected[LATENCY - 1] ^ sampled_q) : 16'd0;

    always_comb begin
        count = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++) count = count + 5'(wrong[bit_index]);
    end

    // expected words one fixed latency behind the sent ones, so a bit a beat off counts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 0; stage < LATENCY; stage++) begin
                expected[stage] <= '0;
                expected_valid[stage] <= 1'b0;
            end
            sampled_q <= '0;
            probe_errors <= '0;
            total_errors <= '0;
        end else begin
            expected[0] <= sent;
            expected_valid[0] <= sent_valid;
            for (int stage = 1; stage < LATENCY; stage++) begin
                expected[stage] <= expected[stage - 1];
                expected_valid[stage] <= expected_valid[stage - 1];
            end
            sampled_q <= sampled;

            if (clear_probe) probe_errors <= '0;
            else if (probe_errors > 16'hffff - 16'(count)) probe_errors <= 16'hffff;
            else probe_errors <= probe_errors + 16'(count);

            if (clear_total) total_errors <= '0;
            else if (total_errors > 16'hffff - 16'(count)) total_errors <= 16'hffff;
            else total_errors <= total_errors + 16'(count);
        end
    end

endmodule
