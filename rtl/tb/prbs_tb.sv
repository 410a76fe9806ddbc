`timescale 1ns / 1ps

module prbs_tb #(
    parameter logic [6:0] SEED = 7'h7F,
    parameter int WORDS = 8
);

    logic        ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic [31:0] word;

    always #6.4 ck = !ck;

    prbs7 #(.SEED(SEED)) generator (.ck(ck), .rst_n(rst_n), .enable(enable), .word(word));

    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        @(negedge ck) enable = 1'b1;
        repeat (WORDS) begin
            $display("word %h", word);
            @(negedge ck);
        end
        $finish(0);
    end

endmodule
