module search #(
    parameter int WIDTH = 6
) (
    input  logic             ck,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             start,
    input  logic             stop,
    input  logic             decide,
    input  logic             step_down,
    output logic [WIDTH-1:0] code,
    output logic             busy,
    output logic             done,
    output logic             timeout
);

    localparam logic [WIDTH-1:0] MID = 1 << (WIDTH - 1);
    localparam logic [WIDTH-1:0] TOP = '1;

    logic stepped;
    logic last_down;
    logic at_end;
    logic past_end;

    assign at_end = code == '0 || code == TOP;
    assign past_end = step_down ? code == '0 : code == TOP;

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            code <= MID;
            busy <= 1'b0;
            done <= 1'b0;
            timeout <= 1'b0;
            stepped <= 1'b0;
            last_down <= 1'b0;
        end else if (clear || start) begin
            code <= MID;
            busy <= !clear;
            done <= 1'b0;
            timeout <= 1'b0;
            stepped <= 1'b0;
        end else if (busy && stop) begin
            busy <= 1'b0;
            code <= MID;
        end else if (busy && decide) begin
            if (stepped && step_down != last_down) begin
                // a balance on an end code keeps it, flagged since no margin is left
                busy <= 1'b0;
                done <= 1'b1;
                timeout <= at_end;
            end else if (past_end) begin
                // no balance in the range means a fault (zq open or shorted, a stuck
                // comparator), so the code returns to mid-scale, near the tt balance
                // and clear of the DCC codes that stop clk
                busy <= 1'b0;
                timeout <= 1'b1;
                code <= MID;
            end else begin
                stepped <= 1'b1;
                last_down <= step_down;
                code <= step_down ? code - 1'b1 : code + 1'b1;
            end
        end
    end

endmodule
