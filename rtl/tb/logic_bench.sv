`timescale 1ns / 1ps

module logic_bench;

    `include "harness.svh"

    // preset table, typed in rather than read from the generated file
    int    npre_table [0:15] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 2};
    int    npost_table [0:15] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 12, 10};
    int    weight [0:6] = '{22, 8, 4, 2, 2, 1, 1};

    // loops: 0 dcc, 1 zpu, 2 zpd
    int    size [0:2] = '{128, 64, 64};
    int    limit [0:2] = '{128, 64, 64};
    string name [0:2] = '{"dcc", "zpu", "zpd"};

    logic  pu_curve [0:63];
    logic  pd_curve [0:4095];
    logic  dcc_curve [0:127];
    string case_name;
    string folder;
    string preset_file;
    int    preset_count = 0;
    int    presets [0:63];
    int    max_cycles = 0;
    int    zcal_interval = 0;
    int    dcc_interval = 0;
    int    interval [0:2];
    int    failures = 0;
    int    reasons = 0;

    // events seen by the monitors, cycle numbers, -1 until seen
    int    ended [0:2] = '{-1, -1, -1};
    int    idle_at = -1;
    int    enabled_at = -1;
    int    restarted_at = 0;
    int    first_change [0:2] = '{-1, -1, -1};
    int    last_change [0:2] = '{-1, -1, -1};
    int    changes [0:2] = '{0, 0, 0};
    int    code_now [0:2];
    int    code_before [0:2];
    int    stalls = 0;
    logic [3:0] read_addr = '0;
    logic [5:0] zpu_code;
    real   last_edge = 0.0;

    // a monitor may fail on every cycle, so only the first reasons are printed
    task automatic fail(input string what);
        failures++;
        if (failures <= reasons)
            $display("fail %s: %s", case_name, what);
    endtask

    // comparators, strobed by ck78 with a latch delay
    always @(posedge ck78) begin
        cmp_dcc <= #2 dcc_curve[dcc];
        cmp_zcal <= #2 zsel ? pd_curve[{~zpub, zpd}] : pu_curve[~zpub];
    end

    // decision as "step the code down" for each loop, at a code
    function automatic logic steps_down(input int loop, input int code, input int pu_code);
        case (loop)
            0: return dcc_curve[code];
            1: return pu_curve[code];
            default: return !pd_curve[pu_code * 64 + code];
        endcase
    endfunction

    // walk from mid-scale as a tracking search must, one code a decision; the flip is
    // the first code whose decision differs from the one taken at mid-scale
    task automatic walk(input int loop, input int pu_code, output bit flips, output int flip);
        int  code;
        logic first;
        code = size[loop] / 2;
        first = steps_down(loop, code, pu_code);
        flips = 0;
        flip = code;
        for (int n = 1; n < limit[loop]; n++) begin
            code = first ? code - 1 : code + 1;
            if (code < 0 || code >= size[loop]) break;
            if (steps_down(loop, code, pu_code) != first) begin
                flips = 1;
                flip = code;
                break;
            end
        end
    endtask

    // bus_rdata holds the register addressed at the last edge
    always @(posedge ck78) read_addr <= bus_addr;
    assign zpu_code = ~zpub;

    // user words carry their cycle number in both halves
    always @(posedge ck78) word <= #1 {8'hA5, 8'(cycle), 8'h0F, 8'(cycle)};

    // ck78 watchdog
    always @(posedge ck78) last_edge = $realtime;
    always #20 if (rst_n && $realtime - last_edge > 20.0) stalls++;

    // codes, sequence order and decision interval
    always @(negedge ck78) if (rst_n) begin
        code_now = '{int'(dcc), int'(zpu_code), int'(zpd)};
        for (int loop = 0; loop < 3; loop++) begin
            if (code_now[loop] != code_before[loop] && cycle > restarted_at) begin
                if (loop > 0 && (ended[loop - 1] < 0 || cycle <= ended[loop - 1]))
                    fail($sformatf("%s code moved at cycle %0d before the %s step ended",
                                   name[loop], cycle, name[loop - 1]));
                if (ended[loop] >= 0)
                    fail($sformatf("%s code moved at cycle %0d after its step ended",
                                   name[loop], cycle));
                if (loop > 0 && zsel != (loop == 2))
                    fail($sformatf("%s code moved at cycle %0d with zsel %b", name[loop], cycle, zsel));
                if (last_change[loop] >= 0 && (cycle - last_change[loop]) % interval[loop] != 0)
                    fail($sformatf("%s code moved %0d cycles after its last move, interval %0d",
                                   name[loop], cycle - last_change[loop], interval[loop]));
                if (first_change[loop] < 0)
                    first_change[loop] = cycle;
                last_change[loop] = cycle;
                changes[loop]++;
            end
            code_before[loop] = code_now[loop];
        end

        if (read_addr == STATUS && cycle > restarted_at + 2) begin
            for (int loop = 0; loop < 3; loop++)
                if (ended[loop] < 0 && (bus_rdata[1 + 2 * loop] || bus_rdata[2 + 2 * loop]))
                    ended[loop] = cycle;
            if (idle_at < 0 && !bus_rdata[0])
                idle_at = cycle;
        end
        if (zsel && (ended[1] < 0 || ended[2] >= 0 && cycle > ended[2] + 1))
            fail($sformatf("zsel high at cycle %0d outside the pull-down step", cycle));
        if (drv_en && enabled_at < 0)
            enabled_at = cycle;
        if (drv_en && (idle_at < 0 || busy))
            fail($sformatf("drv_en high at cycle %0d during calibration", cycle));
    end

    // the serialiser input stays static until the driver is enabled
    always @(negedge ck156) if (rst_n && enabled_at < 0 && d !== 16'd0)
        fail($sformatf("d %h before drv_en", d));

    task automatic check_loop(input int loop, input int pu_code, input logic [31:0] status,
                              input int code);
        bit flips;
        int flip;
        walk(loop, pu_code, flips, flip);
        if (changes[loop] == 0)
            fail($sformatf("%s search never moved its code", name[loop]));
        if (flips) begin
            if (!status[1 + 2 * loop] || status[2 + 2 * loop])
                fail($sformatf("%s: flip at code %0d, but done %b time-out %b", name[loop], flip,
                               status[1 + 2 * loop], status[2 + 2 * loop]));
            if (code < flip - 1 || code > flip + 1)
                fail($sformatf("%s code %0d, flip at code %0d", name[loop], code, flip));
        end else begin
            if (status[1 + 2 * loop] || !status[2 + 2 * loop])
                fail($sformatf("%s: no flip within %0d decisions, but done %b time-out %b",
                               name[loop], limit[loop], status[1 + 2 * loop], status[2 + 2 * loop]));
            if (code != size[loop] / 2)
                fail($sformatf("%s code %0d after a time-out, not mid-scale", name[loop], code));
            if (last_change[loop] - first_change[loop] != (limit[loop] - 1) * interval[loop]
                && changes[loop] > 1)
                fail($sformatf("%s timed out %0d cycles after its first step, not %0d decisions",
                               name[loop], last_change[loop] - first_change[loop], limit[loop]));
        end
    endtask

    task automatic check_preset(input int index);
        int pre;
        int post;
        bus_write(CTRL, {24'd0, 4'(index), 4'b0010});
        repeat (2) @(negedge ck78);
        pre = 0;
        post = 0;
        if (selb !== ~sel)
            fail($sformatf("preset %0d: selb %b is not the complement of sel %b", index, selb, sel));
        for (int s = 0; s < 7; s++) begin
            case (sel[3 * s +: 3])
                3'b001: pre += weight[s];
                3'b010: ;
                3'b100: post += weight[s];
                default: fail($sformatf("preset %0d: slice %0d select %b is not one-hot",
                                        index, s, sel[3 * s +: 3]));
            endcase
        end
        if (sel[2:0] !== 3'b010)
            fail($sformatf("preset %0d: slice 0 is not on main", index));
        if (pre != npre_table[index] || post != npost_table[index])
            fail($sformatf("preset %0d: Npre %0d Npost %0d, table %0d %0d",
                           index, pre, post, npre_table[index], npost_table[index]));
        if (!drv_en)
            fail($sformatf("drv_en low after writing preset %0d", index));
    endtask

    initial begin
        logic [31:0] status;
        logic [31:0] codes;
        int          low_seen;
        logic [15:0] low;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case name");
        if (!$value$plusargs("curves=%s", folder)) $fatal(1, "no +curves folder");
        if (!$value$plusargs("max_cycles=%d", max_cycles)) $fatal(1, "no +max_cycles");
        if (!$value$plusargs("reasons=%d", reasons)) $fatal(1, "no +reasons");
        void'($value$plusargs("zcal_interval=%d", zcal_interval));
        void'($value$plusargs("dcc_interval=%d", dcc_interval));
        if ($value$plusargs("presets=%s", preset_file)) begin
            if (!$value$plusargs("preset_count=%d", preset_count)) $fatal(1, "no +preset_count");
            $readmemh(preset_file, presets, 0, preset_count - 1);
        end
        $readmemb({folder, "/pu.mem"}, pu_curve);
        $readmemb({folder, "/pd.mem"}, pd_curve);
        $readmemb({folder, "/dcc.mem"}, dcc_curve);
        interval[0] = dcc_interval != 0 ? dcc_interval : 16;
        interval[1] = zcal_interval != 0 ? zcal_interval : 4;
        if (interval[0] < 4) interval[0] = 4;
        if (interval[1] < 4) interval[1] = 4;
        interval[2] = interval[1];

        reset_logic();
        code_before = '{int'(dcc), int'(zpu_code), int'(zpd)};
        if (dcc_interval != 0 || zcal_interval != 0) begin
            bus_write(TIMING, {16'd0, 8'(interval[0]), 8'(interval[1])});
            bus_write(CTRL, 32'b0011);
            restarted_at = cycle;
        end

        while (idle_at < 0 && cycle < max_cycles) @(negedge ck78);
        if (idle_at < 0) begin
            fail($sformatf("sequence did not complete within %0d cycles", max_cycles));
        end else begin
            repeat (4) @(negedge ck78);
            bus_read(STATUS, status);
            bus_read(CODES, codes);
            if (status[0] || busy)
                fail("busy after the sequence");
            if (!status[7] || !drv_en)
                fail("driver not enabled after calibration");
            if (!(ended[0] < ended[1] && ended[1] < ended[2] && ended[2] <= idle_at
                  && idle_at <= enabled_at))
                fail($sformatf("steps ended at cycles %0d %0d %0d, idle %0d, drv_en %0d",
                               ended[0], ended[1], ended[2], idle_at, enabled_at));
            if (codes[22:16] !== dcc || codes[5:0] !== zpu_code || codes[13:8] !== zpd)
                fail($sformatf("CODES %h disagrees with the code lines", codes));
            check_loop(0, 0, status, dcc);
            check_loop(1, 0, status, zpu_code);
            check_loop(2, zpu_code, status, zpd);

            // user word, low half first
            low_seen = 0;
            repeat (8) begin
                @(negedge ck156);
                if (low_seen && d !== {8'hA5, low[7:0]})
                    fail($sformatf("d %h after the low half %h", d, low));
                if (low_seen) break;
                low_seen = d[15:8] === 8'h0F;
                low = d;
            end
            if (!low_seen)
                fail("user words never reached d");

            for (int k = 0; k < preset_count; k++)
                check_preset(presets[k]);
        end
        if (stalls != 0)
            fail($sformatf("ck78 stalled %0d times", stalls));
        $display("case_cycles = %0d", cycle);
        $display("case_failures = %0d", failures);
        $finish(0);
    end

endmodule
