`timescale 1ns / 1ps

module code_pins;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               hold = 1'b1;
    logic signed [11:0] home = '0;
    logic               go = 1'b0;
    logic signed [11:0] target = '0;
    logic signed [11:0] position;
    logic [7:0]         code;
    logic               busy;

    code_walk walk (
        .clk, .rst_n, .hold, .home, .go, .target, .settle(8'd0), .position, .code, .busy
    );

    task automatic tick();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b1;

        // held
        for (int value = 0; value < 256; value++) begin
            home = 12'(value);
            tick();
            $display("hold %0d %0d", value, code);
        end

        // walked one code at a time from 0 round to 256
        home = '0;
        tick();
        hold = 1'b0;
        for (int value = 1; value <= 256; value++) begin
            target = 12'(value);
            go = 1'b1;
            tick();
            go = 1'b0;
            while (busy) tick();
            $display("walk %0d %0d", value % 256, code);
        end
        $finish(0);
    end

endmodule
