module prbs7 #(
    parameter logic [6:0] SEED = 7'h7F
) (
    input  logic        ck,
    input  logic        rst_n,
    input  logic        enable,
    output logic [31:0] word
);

    logic [6:0] state;
    logic [6:0] next_state;

    // x^7 + x^6 + 1, word bit 0 first
    function automatic logic [38:0] advance(input logic [6:0] from);
        logic [6:0]  shift;
        logic [31:0] bits;
        shift = from;
        for (int i = 0; i < 32; i++) begin
            bits[i] = shift[6] ^ shift[5];
            shift = {shift[5:0], bits[i]};
        end
        return {shift, bits};
    endfunction

    assign {next_state, word} = advance(state);

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (enable)
            state <= next_state;
    end

endmodule
