`timescale 1ns / 1ps

module presets_tb;

    `include "harness.svh"

    initial begin
        reset_logic();
        for (int index = 0; index < 16; index++) begin
            bus_write(CTRL, {24'd0, 4'(index), 4'b0010});
            repeat (2) @(negedge ck78);
            $display("preset %0d sel=%b selb=%b", index, sel, selb);
        end
        $finish(0);
    end

endmodule
