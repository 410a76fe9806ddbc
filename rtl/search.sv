module search #(
    parameter int WIDTH = 6,
    parameter int LIMIT = 64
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

    logic [$clog2(LIMIT + 1)-1:0] count;
    logic                         stepped;
    logic                         last_down;

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            code <= MID;
            busy <= 1'b0;
            done <= 1'b0;
            timeout <= 1'b0;
            count <= '0;
            stepped <= 1'b0;
            last_down <= 1'b0;
        end else if (clear || start) begin
            code <= MID;
            busy <= !clear;
            done <= 1'b0;
            timeout <= 1'b0;
            count <= '0;
            stepped <= 1'b0;
        end else if (busy && stop) begin
            busy <= 1'b0;
            code <= MID;
        end else if (busy && decide) begin
            if (stepped && step_down != last_down) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else if (count == LIMIT - 1) begin
                busy <= 1'b0;
                timeout <= 1'b1;
                code <= MID;
            end else begin
                count <= count + 1'b1;
                stepped <= 1'b1;
                last_down <= step_down;
                if (step_down && code != '0)
                    code <= code - 1'b1;
                else if (!step_down && code != TOP)
                    code <= code + 1'b1;
            end
        end
    end

endmodule
