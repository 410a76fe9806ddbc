module ffe_presets (
    input  logic        ck,
    input  logic        rst_n,
    input  logic [3:0]  index,
    input  logic        train,
    input  logic [4:0]  npre,
    input  logic [4:0]  npost,
    output logic [20:0] sel,
    output logic [20:0] selb
);

    `include "presets.svh"
    `include "taps.svh"

    logic [20:0] selects;

    assign selects = train ? tap_selects(npre, npost) : preset_selects(index);

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            sel <= preset_selects(4'd0);
            selb <= ~preset_selects(4'd0);
        end else begin
            sel <= selects;
            selb <= ~selects;
        end
    end

endmodule
