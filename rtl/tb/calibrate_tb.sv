`timescale 1ns / 1ps

module calibrate_tb;

    `include "harness.svh"
    `include "calibration.svh"

    logic       pu_curve [0:63];
    logic       pd_curve [0:4095];
    logic       dcc_curve [0:127];
    string      folder;
    int         override = 0;
    int         forced_dcc = 64;
    int         forced_zpu = 32;
    int         forced_zpd = 32;
    int         zcal_interval = 0;
    int         dcc_interval = 0;
    int         max_cycles = 0;
    int         finished = 0;
    int         origin = 0;
    bit         tracing = 0;
    logic [6:0] last_dcc;
    logic [5:0] last_zpu;
    logic [5:0] last_zpd;
    logic [31:0] status;
    logic [31:0] codes;

    // comparators, strobed by ck78 with a latch delay
    always @(posedge ck78) begin
        cmp_dcc <= #2 dcc_curve[dcc];
        cmp_zcal <= #2 zsel ? pd_curve[{~zpub, zpd}] : pu_curve[~zpub];
    end

    // training trace
    always @(negedge ck78) if (tracing) begin
        if (dcc != last_dcc) $display("trace %0d dcc %0d", cycle - origin, dcc);
        if (~zpub != last_zpu) $display("trace %0d zpu %0d", cycle - origin, 6'(~zpub));
        if (zpd != last_zpd) $display("trace %0d zpd %0d", cycle - origin, zpd);
        last_dcc = dcc;
        last_zpu = ~zpub;
        last_zpd = zpd;
    end

    initial begin
        if (!$value$plusargs("curves=%s", folder)) $fatal(1, "no +curves folder");
        if (!$value$plusargs("max_cycles=%d", max_cycles)) $fatal(1, "no +max_cycles");
        void'($value$plusargs("override=%d", override));
        void'($value$plusargs("forced_dcc=%d", forced_dcc));
        void'($value$plusargs("forced_zpu=%d", forced_zpu));
        void'($value$plusargs("forced_zpd=%d", forced_zpd));
        void'($value$plusargs("zcal_interval=%d", zcal_interval));
        void'($value$plusargs("dcc_interval=%d", dcc_interval));
        $readmemb({folder, "/pu.mem"}, pu_curve);
        $readmemb({folder, "/pd.mem"}, pd_curve);
        $readmemb({folder, "/dcc.mem"}, dcc_curve);

        reset_logic();

        // a start write restarts the sequence that reset began, and the trace begins
        // once the restart has cleared the codes
        if (override != 0 || zcal_interval != 0 || dcc_interval != 0) begin
            bus_write(CODES, {9'd0, 7'(forced_dcc), 2'd0, 6'(forced_zpd), 2'd0, 6'(forced_zpu)});
            if (zcal_interval != 0 || dcc_interval != 0)
                bus_write(TIMING, {16'd0, dcc_interval != 0 ? 8'(dcc_interval) : DCC_INTERVAL,
                                   zcal_interval != 0 ? 8'(zcal_interval) : ZCAL_INTERVAL});
            bus_write(CTRL, {21'd0, 3'(override), 4'd0, 4'b0011});
            repeat (RESTART_HOLD + 2) @(negedge ck78);
        end
        origin = cycle;
        last_dcc = dcc;
        last_zpu = ~zpub;
        last_zpd = zpd;
        $display("trace 0 dcc %0d", dcc);
        $display("trace 0 zpu %0d", last_zpu);
        $display("trace 0 zpd %0d", zpd);
        tracing = 1;

        while (busy && cycle < max_cycles) @(negedge ck78);
        finished = cycle - origin;
        repeat (2) @(negedge ck78);
        bus_read(STATUS, status);
        bus_read(CODES, codes);
        $display("result cycles=%0d busy=%0d drv_en=%0d status=%0d dcc=%0d zpu=%0d zpd=%0d",
                 finished, busy, drv_en, status[7:0], codes[22:16], codes[5:0], codes[13:8]);
        $finish(0);
    end

endmodule
