module gearbox (
    input  logic        ck78,
    input  logic        ck156,
    input  logic        rst78_n,
    input  logic        rst156_n,
    input  logic [31:0] word,
    output logic [15:0] d
);

    logic [31:0] held;
    logic        toggle;
    logic        toggle_seen;

    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n) begin
            held <= '0;
            toggle <= 1'b0;
        end else begin
            held <= word;
            toggle <= !toggle;
        end
    end

    // ck78 is ck156 divided on rising edges, so a new word is always seen on the
    // first ck156 edge after its ck78 edge, and the low half leaves first
    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            toggle_seen <= 1'b0;
            d <= '0;
        end else begin
            toggle_seen <= toggle;
            d <= (toggle != toggle_seen) ? held[15:0] : held[31:16];
        end
    end

endmodule
