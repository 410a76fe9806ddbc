`timescale 1ns / 1ps

module taps_tb;

    `include "taps.svh"

    initial begin
        for (int npre = 0; npre < 32; npre++)
            for (int npost = 0; npost < 32; npost++)
                $display("pair %0d %0d formable=%b sel=%b", npre, npost, formable(5'(npre), 5'(npost)),
                         tap_selects(5'(npre), 5'(npost)));
        $finish(0);
    end

endmodule
