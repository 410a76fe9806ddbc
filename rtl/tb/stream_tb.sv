`timescale 1ns / 1ps

module stream_tb;

    `include "harness.svh"

    int prbs = 0;
    int cycles = 0;

    // user words carry their cycle number in both halves
    always @(posedge ck78) word <= #1 {8'hA5, 8'(cycle), 8'h0F, 8'(cycle)};

    always @(negedge ck156) if (rst_n) $display("d %b %h", drv_en, d);

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        void'($value$plusargs("prbs=%d", prbs));
        reset_logic();

        // every loop overridden, so the driver comes on within a few cycles
        bus_write(CTRL, {21'd0, 3'b111, 4'd0, 1'b0, 1'(prbs), 2'b11});
        repeat (cycles) @(negedge ck78);
        $finish(0);
    end

endmodule
