module sequencer (
    input  logic       ck,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] override,
    input  logic [6:0] dcc_forced,
    input  logic [5:0] zpu_forced,
    input  logic [5:0] zpd_forced,
    input  logic [7:0] zcal_interval,
    input  logic [7:0] dcc_interval,
    input  logic       cmp_zcal,
    input  logic       cmp_dcc,
    output logic       busy,
    output logic       zsel,
    output logic [6:0] dcc_code,
    output logic [5:0] zpu_code,
    output logic [5:0] zpd_code,
    output logic [5:0] status
);

    `include "calibration.svh"

    // step values index the override bits of CTRL
    typedef enum logic [1:0] {
        STEP_DCC,
        STEP_ZPU,
        STEP_ZPD,
        STEP_DONE
    } step_t;

    step_t      step;
    logic       launch;
    logic [7:0] interval;
    logic [7:0] waited;
    logic       decide;
    logic       skip;
    logic       searching;
    logic       seen;
    logic [$clog2(START_WAIT + 1)-1:0] unseen;
    logic       missed;
    logic       finished;
    logic       restart;
    logic [RESTART_HOLD-1:0] pending;
    logic [2:0] lost;

    logic [6:0] dcc_found;
    logic [5:0] zpu_found;
    logic [5:0] zpd_found;
    logic       dcc_busy, dcc_done, dcc_timeout;
    logic       zpu_busy, zpu_done, zpu_timeout;
    logic       zpd_busy, zpd_done, zpd_timeout;

    // a decision needs one strobe after the code change and the two flops, so
    // intervals below 4 cycles are raised to 4
    always_comb begin
        interval = (step == STEP_DCC) ? dcc_interval : zcal_interval;
        if (interval < 8'd4)
            interval = 8'd4;
    end

    assign skip = step != STEP_DONE && override[step];
    assign searching = (step == STEP_DCC && dcc_busy) || (step == STEP_ZPU && zpu_busy)
                       || (step == STEP_ZPD && zpd_busy);

    // a step ends once its search has been busy and is no longer, so a search that
    // missed its launch (one still in reset, say) cannot end it at once; the watchdog
    // ends such a step instead
    assign finished = seen && !searching;
    assign missed = !launch && step != STEP_DONE && !seen && !searching
                    && unseen == START_WAIT - 1;

    assign decide = !launch && step != STEP_DONE && waited >= interval - 8'd1;
    assign busy = step != STEP_DONE || start || pending != '0;

    // drv_en falls as start is written, and the codes stay put for RESTART_HOLD
    // cycles more, so the last word does not leave on mid-scale codes
    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n)
            pending <= '0;
        else
            pending <= (pending << 1) | RESTART_HOLD'(start);
    end

    assign restart = pending[RESTART_HOLD-1];

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            step <= STEP_DCC;
            launch <= 1'b1;
            waited <= '0;
            zsel <= 1'b0;
            seen <= 1'b0;
            unseen <= '0;
            lost <= '0;
        end else begin
            zsel <= step == STEP_ZPD;
            if (restart) begin
                step <= STEP_DCC;
                launch <= 1'b1;
                waited <= '0;
                seen <= 1'b0;
                unseen <= '0;
                lost <= '0;
            end else if (launch) begin
                waited <= '0;
                seen <= 1'b0;
                unseen <= '0;
                if (skip) begin
                    step <= step_t'(step + 2'd1);
                    launch <= step != STEP_ZPD;
                end else begin
                    launch <= 1'b0;
                end
            end else if (step != STEP_DONE) begin
                waited <= decide ? 8'd0 : waited + 8'd1;
                seen <= seen || searching;
                if (!seen && !searching)
                    unseen <= unseen + 1'b1;
                if (missed)
                    lost[step] <= 1'b1;
                if (finished || skip || missed) begin
                    step <= step_t'(step + 2'd1);
                    launch <= step != STEP_ZPD;
                end
            end
        end
    end

    // searches; an override set during a search ends it
    search #(.WIDTH(7)) dcc_search (
        .ck(ck), .rst_n(rst_n), .clear(restart || (missed && step == STEP_DCC)),
        .start(launch && step == STEP_DCC && !skip), .stop(!launch && skip && step == STEP_DCC),
        .decide(decide && step == STEP_DCC), .step_down(cmp_dcc),
        .code(dcc_found), .busy(dcc_busy), .done(dcc_done), .timeout(dcc_timeout)
    );

    search #(.WIDTH(6)) zpu_search (
        .ck(ck), .rst_n(rst_n), .clear(restart || (missed && step == STEP_ZPU)),
        .start(launch && step == STEP_ZPU && !skip), .stop(!launch && skip && step == STEP_ZPU),
        .decide(decide && step == STEP_ZPU), .step_down(cmp_zcal),
        .code(zpu_found), .busy(zpu_busy), .done(zpu_done), .timeout(zpu_timeout)
    );

    // a high comparator in the pull-down step asks for a higher code
    search #(.WIDTH(6)) zpd_search (
        .ck(ck), .rst_n(rst_n), .clear(restart || (missed && step == STEP_ZPD)),
        .start(launch && step == STEP_ZPD && !skip), .stop(!launch && skip && step == STEP_ZPD),
        .decide(decide && step == STEP_ZPD), .step_down(!cmp_zcal),
        .code(zpd_found), .busy(zpd_busy), .done(zpd_done), .timeout(zpd_timeout)
    );

    assign dcc_code = override[STEP_DCC] ? dcc_forced : dcc_found;
    assign zpu_code = override[STEP_ZPU] ? zpu_forced : zpu_found;
    assign zpd_code = override[STEP_ZPD] ? zpd_forced : zpd_found;
    assign status = {zpd_timeout || lost[STEP_ZPD], zpd_done, zpu_timeout || lost[STEP_ZPU], zpu_done,
                     dcc_timeout || lost[STEP_DCC], dcc_done};

endmodule
