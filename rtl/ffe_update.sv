module ffe_update (
    input  logic        ck,
    input  logic        rst_n,
    input  logic        write,
    input  logic [31:0] request,
    input  logic        busy,
    input  logic [3:0]  preset,
    output logic [4:0]  npre,
    output logic [4:0]  npost,
    output logic [5:0]  nmain,
    output logic [5:0]  status
);

    `include "presets.svh"
    `include "taps.svh"

    // request and status codes of the coefficient update and status report fields
    localparam logic [1:0] INCREMENT = 2'b01;
    localparam logic [1:0] DECREMENT = 2'b10;
    localparam logic [1:0] NOT_UPDATED = 2'b00;
    localparam logic [1:0] UPDATED = 2'b01;
    localparam logic [1:0] MINIMUM = 2'b10;
    localparam logic [1:0] MAXIMUM = 2'b11;

    logic [1:0] pre_request;
    logic [1:0] post_request;
    logic       load;
    logic [4:0] pre_up;
    logic [4:0] pre_down;
    logic [4:0] post_up;
    logic [4:0] post_down;
    logic       pre_up_ok;
    logic       pre_down_ok;
    logic       post_up_ok;
    logic       post_down_ok;
    logic [3:0] both_ok;
    logic       pre_legal;
    logic       post_legal;
    logic       together;
    logic       pre_applied;
    logic       post_applied;
    logic [4:0] loaded_pre;
    logic [4:0] loaded_post;
    logic [4:0] pre_next;
    logic [4:0] post_next;
    logic [1:0] pre_status;
    logic [1:0] post_status;
    logic [1:0] pre_report;
    logic [1:0] post_report;
    logic       reported;

    assign pre_request = request[1:0];
    assign post_request = request[5:4];
    assign load = request[13];
    assign {loaded_pre, loaded_post} = preset_coefficients(preset);

    // every outcome is worked out from the registered counts, so that the request, late
    // from the bus, only selects among them. A step below 0 wraps past TAP_MAX, which
    // formable() refuses as well
    assign pre_up = npre + 5'd1;
    assign pre_down = npre - 5'd1;
    assign post_up = npost + 5'd1;
    assign post_down = npost - 5'd1;
    assign pre_up_ok = formable(pre_up, npost);
    assign pre_down_ok = formable(pre_down, npost);
    assign post_up_ok = formable(npre, post_up);
    assign post_down_ok = formable(npre, post_down);
    assign both_ok = {formable(pre_down, post_down), formable(pre_down, post_up),
                      formable(pre_up, post_down), formable(pre_up, post_up)};

    // each step is judged alone, and of two that pass alone but not together post is taken
    always_comb begin
        case (pre_request)
            INCREMENT: pre_legal = pre_up_ok;
            DECREMENT: pre_legal = pre_down_ok;
            default: pre_legal = 1'b0;
        endcase
        case (post_request)
            INCREMENT: post_legal = post_up_ok;
            DECREMENT: post_legal = post_down_ok;
            default: post_legal = 1'b0;
        endcase
    end

    assign together = both_ok[{pre_request[1], post_request[1]}];
    assign post_applied = post_legal;
    assign pre_applied = pre_legal && (!post_legal || together);

    function automatic logic [1:0] step_status(input logic [1:0] code, input logic applied);
        if (applied)
            return UPDATED;
        case (code)
            INCREMENT: return MAXIMUM;
            DECREMENT: return MINIMUM;
            default: return NOT_UPDATED;
        endcase
    endfunction

    always_comb begin
        if (load) begin
            pre_next = loaded_pre;
            post_next = loaded_post;
            pre_status = loaded_pre != npre ? UPDATED : NOT_UPDATED;
            post_status = loaded_post != npost ? UPDATED : NOT_UPDATED;
        end else begin
            pre_next = !pre_applied ? npre : pre_request == DECREMENT ? pre_down : pre_up;
            post_next = !post_applied ? npost : post_request == DECREMENT ? post_down : post_up;
            pre_status = step_status(pre_request, pre_applied);
            post_status = step_status(post_request, post_applied);
        end
    end

    // updates during calibration are refused as not updated
    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            npre <= '0;
            npost <= '0;
            pre_report <= NOT_UPDATED;
            post_report <= NOT_UPDATED;
            reported <= 1'b0;
        end else if (write && busy) begin
            pre_report <= NOT_UPDATED;
            post_report <= NOT_UPDATED;
            reported <= 1'b0;
        end else if (write) begin
            npre <= pre_next;
            npost <= post_next;
            pre_report <= pre_status;
            post_report <= post_status;
            reported <= 1'b1;
        end
    end

    // only an accepted write moves Nmain, so c(0) reports the counts in use
    assign nmain = 6'(UNITS) - npre - npost;

    always_comb begin
        if (reported && nmain == MAIN_FLOOR)
            status = {post_report, MINIMUM, pre_report};
        else if (reported && nmain == UNITS)
            status = {post_report, MAXIMUM, pre_report};
        else
            status = {post_report, NOT_UPDATED, pre_report};
    end

endmodule
