module sync2 (
    input  logic ck,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic first;

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            first <= 1'b0;
            out <= 1'b0;
        end else begin
            first <= in;
            out <= first;
        end
    end

endmodule
