`timescale 1ns / 1ps

module logic_bench;

    `include "harness.svh"
    `include "calibration.svh"

    // preset table, typed in rather than read from the generated file
    int    npre_table [0:15] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 2};
    int    npost_table [0:15] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 12, 10};
    int    weight [0:6] = '{22, 8, 4, 2, 2, 1, 1};

    // loops: 0 dcc, 1 zpu, 2 zpd
    int    size [0:2] = '{128, 64, 64};
    string name [0:2] = '{"dcc", "zpu", "zpd"};
    int    mid [0:2] = '{64, 32, 32};

    // the last word still crosses the tree and driver after it leaves d, so a
    // restart may move the codes only a ck78 cycle after d last carried data
    real   drain_ns = 12.8;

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
    bit    restart = 0;
    int    override_loop = -1;
    int    forced = 0;
    int    release_phase = -1;
    int    held_loop = -1;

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
    int    restart_cycle = -1;
    int    override_cycle = -1;
    int    release_cycle = -1;
    int    held_at = -1;
    bit    clearing = 0;
    bit    moved;
    real   data_until = 0.0;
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
    // the first code whose decision differs from the one taken at mid-scale, and without
    // one the walk stops on the range end that it reached
    task automatic walk(input int loop, input int pu_code, output bit flips, output int flip);
        logic first;
        flip = size[loop] / 2;
        first = steps_down(loop, flip, pu_code);
        flips = 0;
        while (first ? flip > 0 : flip < size[loop] - 1) begin
            flip = first ? flip - 1 : flip + 1;
            if (steps_down(loop, flip, pu_code) != first) begin
                flips = 1;
                break;
            end
        end
    endtask

    // rst_n released phase quarter ck156 periods after a ck78 rising edge; phase 0
    // releases it in the same time step as the edge
    task automatic reset_at_phase(input int phase);
        #1 rst_n = 1'b0;
        repeat (3) @(negedge ck78);
        @(posedge ck78);
        #(1.6 * phase);

        // the monitors run from the first falling edge after the release
        code_before = '{int'(dcc), int'(zpu_code), int'(zpd)};
        rst_n = 1'b1;
        repeat (3) @(negedge ck78);
    endtask

    // a search that misses its launch edge, as one whose reset were released an edge
    // after the sequencer's would; the testbench forces its start input low over that edge
    always @(negedge ck78) if (held_loop >= 0 && held_at < 0 && dut.rst78_n && dut.seq.launch
                               && int'(dut.seq.step) == held_loop) begin
        held_at = cycle;
        case (held_loop)
            0: force dut.seq.dcc_search.start = 1'b0;
            1: force dut.seq.zpu_search.start = 1'b0;
            default: force dut.seq.zpd_search.start = 1'b0;
        endcase
        @(negedge ck78);
        case (held_loop)
            0: release dut.seq.dcc_search.start;
            1: release dut.seq.zpu_search.start;
            default: release dut.seq.zpd_search.start;
        endcase
    end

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
        moved = code_now[0] != code_before[0] || code_now[1] != code_before[1]
                || code_now[2] != code_before[2];

        // start written at the last edge: the driver stops before any code moves,
        // and the monitors begin the second calibration
        if (cycle == restart_cycle) begin
            if (drv_en)
                fail($sformatf("drv_en high at cycle %0d, as start was written", cycle));
            if (moved)
                fail($sformatf("codes moved at cycle %0d, as start was written", cycle));
            ended = '{-1, -1, -1};
            first_change = '{-1, -1, -1};
            last_change = '{-1, -1, -1};
            changes = '{0, 0, 0};
            idle_at = -1;
            enabled_at = -1;
            clearing = 1;
        end
        if (clearing && moved) begin
            if (code_now[0] != mid[0] || code_now[1] != mid[1] || code_now[2] != mid[2])
                fail($sformatf("codes %0d %0d %0d at the restart, not mid-scale",
                               code_now[0], code_now[1], code_now[2]));
            if (last_edge - data_until < drain_ns)
                fail($sformatf("codes moved at the restart %.1f ns after the last data at d",
                               last_edge - data_until));
            clearing = 0;
            restarted_at = cycle;
        end

        // override written at the last edge: its step ends on the forced code
        if (cycle == override_cycle) begin
            if (ended[override_loop] >= 0)
                fail($sformatf("%s step ended before its override", name[override_loop]));
            if (code_now[override_loop] != forced)
                fail($sformatf("%s code %0d after its override, not %0d", name[override_loop],
                               code_now[override_loop], forced));
            ended[override_loop] = cycle;
            code_before[override_loop] = code_now[override_loop];
        end

        // override cleared at the last edge: the ended search left mid-scale behind it
        if (cycle == release_cycle) begin
            if (code_now[override_loop] != mid[override_loop])
                fail($sformatf("%s code %0d once its override is cleared, not mid-scale",
                               name[override_loop], code_now[override_loop]));
            code_before[override_loop] = code_now[override_loop];
        end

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

        if (read_addr == STATUS && cycle > restarted_at + 2 && !clearing) begin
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

    // the serialiser input stays static until the driver is enabled, but for the
    // last word before a restart; d holds until the next rising edge of ck156
    always @(negedge ck156) if (rst_n && d !== 16'd0) begin
        data_until = $realtime + 3.2;
        if (enabled_at < 0 && !clearing)
            fail($sformatf("d %h before drv_en", d));
    end

    task automatic check_loop(input int loop, input int pu_code, input logic [31:0] status,
                              input int code);
        bit flips;
        int flip;
        int steps;
        bit at_end;
        walk(loop, pu_code, flips, flip);
        if (changes[loop] == 0)
            fail($sformatf("%s search never moved its code", name[loop]));
        // a flip on an end code keeps the code and sets the time-out bit beside done
        if (flips) begin
            at_end = flip == 0 || flip == size[loop] - 1;
            if (!status[1 + 2 * loop] || status[2 + 2 * loop] != at_end)
                fail($sformatf("%s: flip at code %0d, but done %b time-out %b", name[loop], flip,
                               status[1 + 2 * loop], status[2 + 2 * loop]));
            if (code != flip)
                fail($sformatf("%s code %0d, flip at code %0d", name[loop], code, flip));
        end else begin
            // the decision that would step past the end times out to mid-scale
            steps = flip > mid[loop] ? flip - mid[loop] : mid[loop] - flip;
            if (status[1 + 2 * loop] || !status[2 + 2 * loop])
                fail($sformatf("%s: no flip up to code %0d, but done %b time-out %b", name[loop],
                               flip, status[1 + 2 * loop], status[2 + 2 * loop]));
            if (code != mid[loop])
                fail($sformatf("%s code %0d after a time-out, not mid-scale", name[loop], code));
            if (changes[loop] != steps + 1
                || last_change[loop] - first_change[loop] != steps * interval[loop])
                fail($sformatf("%s: %0d code changes in %0d cycles, not %0d steps to code %0d, then back",
                               name[loop], changes[loop], last_change[loop] - first_change[loop],
                               steps, flip));
        end
    endtask

    // a loop whose search missed its start ends by the watchdog with a time-out at
    // mid-scale, and the sequence goes on
    task automatic check_held(input int loop, input logic [31:0] status, input int code);
        if (held_at < 0) begin
            fail($sformatf("%s search was never launched", name[loop]));
            return;
        end
        if (status[1 + 2 * loop] || !status[2 + 2 * loop])
            fail($sformatf("%s missed its start, but done %b time-out %b", name[loop],
                           status[1 + 2 * loop], status[2 + 2 * loop]));
        if (code != mid[loop])
            fail($sformatf("%s code %0d after a missed start, not mid-scale", name[loop], code));
        if (changes[loop] != 0)
            fail($sformatf("%s code moved %0d times with no search", name[loop], changes[loop]));
        if (ended[loop] < 0 || ended[loop] - held_at > START_WAIT + 3)
            fail($sformatf("%s step ended at cycle %0d, launched at cycle %0d", name[loop],
                           ended[loop], held_at));
    endtask

    task automatic check_forced(input int loop, input logic [31:0] status, input int code);
        if (status[1 + 2 * loop] || status[2 + 2 * loop])
            fail($sformatf("%s overridden during its search, but done %b time-out %b", name[loop],
                           status[1 + 2 * loop], status[2 + 2 * loop]));
        if (code != forced)
            fail($sformatf("%s code %0d, forced %0d", name[loop], code, forced));
        if (loop < 2) begin
            if (first_change[loop + 1] < 0
                || first_change[loop + 1] - override_cycle > interval[loop + 1] + 2)
                fail($sformatf("%s code first moved at cycle %0d, %s override at cycle %0d",
                               name[loop + 1], first_change[loop + 1], name[loop], override_cycle));
        end else if (idle_at - override_cycle > 4) begin
            fail($sformatf("sequence ended at cycle %0d, zpd override at cycle %0d",
                           idle_at, override_cycle));
        end
    endtask

    // a CTRL write whose edge the monitors know of ahead of it
    typedef enum {OVERRIDE, RELEASE, RESTART} mark_t;

    task automatic write_marked(input logic [31:0] data, input mark_t mark);
        @(negedge ck78);
        case (mark)
            OVERRIDE: override_cycle = cycle + 1;
            RELEASE: release_cycle = cycle + 1;
            default: restart_cycle = cycle + 1;
        endcase
        bus_addr = CTRL;
        bus_wdata = data;
        bus_we = 1'b1;
        @(negedge ck78);
        bus_we = 1'b0;
        bus_addr = STATUS;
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

    // one calibration sequence from cycle since: its outcome, then user words at d
    task automatic check_sequence(input int since, output bit complete);
        logic [31:0] status;
        logic [31:0] codes;
        int          low_seen;
        logic [15:0] low;

        while (idle_at < 0 && cycle < since + max_cycles) @(negedge ck78);
        complete = idle_at >= 0;
        if (!complete) begin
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
            code_now = '{int'(dcc), int'(zpu_code), int'(zpd)};
            for (int loop = 0; loop < 3; loop++)
                if (loop == override_loop)
                    check_forced(loop, status, code_now[loop]);
                else if (loop == held_loop)
                    check_held(loop, status, code_now[loop]);
                else
                    check_loop(loop, loop == 2 ? code_now[1] : 0, status, code_now[loop]);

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
        end
    endtask

    initial begin
        bit          complete;
        int          found [0:2];
        logic [31:0] status;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case name");
        if (!$value$plusargs("curves=%s", folder)) $fatal(1, "no +curves folder");
        if (!$value$plusargs("max_cycles=%d", max_cycles)) $fatal(1, "no +max_cycles");
        if (!$value$plusargs("reasons=%d", reasons)) $fatal(1, "no +reasons");
        void'($value$plusargs("zcal_interval=%d", zcal_interval));
        void'($value$plusargs("dcc_interval=%d", dcc_interval));
        void'($value$plusargs("restart=%d", restart));
        if ($value$plusargs("override=%d", override_loop)) begin
            if (override_loop < 0 || override_loop > 2) $fatal(1, "+override is not a loop");
            if (!$value$plusargs("forced=%d", forced)) $fatal(1, "no +forced code");
        end
        if ($value$plusargs("release_phase=%d", release_phase)
            && (release_phase < 0 || release_phase > 7))
            $fatal(1, "+release_phase is not 0 to 7");
        if ($value$plusargs("held=%d", held_loop) && (held_loop < 0 || held_loop > 2))
            $fatal(1, "+held is not a loop");
        if ($value$plusargs("presets=%s", preset_file)) begin
            if (!$value$plusargs("preset_count=%d", preset_count)) $fatal(1, "no +preset_count");
            $readmemh(preset_file, presets, 0, preset_count - 1);
        end
        $readmemb({folder, "/pu.mem"}, pu_curve);
        $readmemb({folder, "/pd.mem"}, pd_curve);
        $readmemb({folder, "/dcc.mem"}, dcc_curve);
        interval[0] = dcc_interval != 0 ? dcc_interval : DCC_INTERVAL;
        interval[1] = zcal_interval != 0 ? zcal_interval : ZCAL_INTERVAL;
        if (interval[0] < 4) interval[0] = 4;
        if (interval[1] < 4) interval[1] = 4;
        interval[2] = interval[1];

        if (release_phase >= 0) begin
            reset_at_phase(release_phase);
        end else begin
            reset_logic();
            code_before = '{int'(dcc), int'(zpu_code), int'(zpd)};
        end
        if (dcc_interval != 0 || zcal_interval != 0) begin
            bus_write(TIMING, {16'd0, 8'(interval[0]), 8'(interval[1])});
            bus_write(CTRL, 32'b0011);
            restarted_at = cycle + RESTART_HOLD + 1;
        end

        // override written once the loop's search has taken its first step
        if (override_loop >= 0) begin
            bus_write(CODES, {9'd0, override_loop == 0 ? 7'(forced) : 7'd64,
                              2'd0, override_loop == 2 ? 6'(forced) : 6'd32,
                              2'd0, override_loop == 1 ? 6'(forced) : 6'd32});
            while (changes[override_loop] == 0 && idle_at < 0 && cycle < max_cycles)
                @(negedge ck78);
            write_marked({21'd0, 3'(1 << override_loop), 4'd0, 4'b0010}, OVERRIDE);
        end

        check_sequence(0, complete);

        // clearing the override starts no search
        if (complete && override_loop >= 0) begin
            write_marked(32'b0010, RELEASE);
            repeat (2 * interval[override_loop]) @(negedge ck78);
            bus_read(STATUS, status);
            if (status[0] || status[1 + 2 * override_loop] || status[2 + 2 * override_loop])
                fail($sformatf("STATUS %b once the %s override is cleared", status[7:0],
                               name[override_loop]));
        end

        // recalibration on the same curves finds the same codes
        if (complete && restart) begin
            found = '{int'(dcc), int'(zpu_code), int'(zpd)};
            write_marked(32'b0011, RESTART);
            @(negedge ck78);
            check_sequence(restart_cycle, complete);
            if (clearing)
                fail("codes never returned to mid-scale after the restart");
            code_now = '{int'(dcc), int'(zpu_code), int'(zpd)};
            if (complete && (code_now[0] != found[0] || code_now[1] != found[1]
                             || code_now[2] != found[2]))
                fail($sformatf("recalibration found %0d %0d %0d, first %0d %0d %0d", code_now[0],
                               code_now[1], code_now[2], found[0], found[1], found[2]));
        end

        if (complete)
            for (int k = 0; k < preset_count; k++)
                check_preset(presets[k]);
        if (stalls != 0)
            fail($sformatf("ck78 stalled %0d times", stalls));
        $display("case_cycles = %0d", cycle);
        $display("case_failures = %0d", failures);
        $finish(0);
    end

endmodule
