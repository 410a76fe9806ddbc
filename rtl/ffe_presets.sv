module ffe_presets (
    input  logic        ck,
    input  logic        rst_n,
    input  logic [3:0]  index,
    output logic [20:0] sel,
    output logic [20:0] selb
);

    `include "presets.svh"

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            sel <= preset_selects(4'd0);
            selb <= ~preset_selects(4'd0);
        end else begin
            sel <= preset_selects(index);
            selb <= ~preset_selects(index);
        end
    end

endmodule
