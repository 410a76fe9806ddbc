`timescale 1ns / 1ps

module reset_tb;

    `include "harness.svh"

    localparam int WIDTH = 32 + 16 + 1 + 1 + 6 + 6 + 7 + 21 + 21 + 1 + 1;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int               count = 0;

    assign outputs = {bus_rdata, d, zsel, zselb, zpub, zpd, dcc, sel, selb, drv_en, busy};

    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    initial begin
        word = 32'h1234_5678;
        #1 rst_n = 1'b0;
        #1 sample();
        repeat (3) @(negedge ck78) sample();
        rst_n = 1'b1;
        repeat (200) begin
            @(negedge ck156);
            sample();
        end
        for (int i = 0; i < WIDTH; i++)
            if (unknown[i]) count++;
        $display("reset_outputs = %0d", WIDTH);
        $display("reset_unknowns = %0d", count);
        $finish(0);
    end

endmodule
