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
    string training = "";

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
    logic [4:0] read_addr = '0;
    logic [5:0] zpu_code;
    real   last_edge = 0.0;

    task automatic restart_monitors();
        ended = '{-1, -1, -1};
        first_change = '{-1, -1, -1};
        last_change = '{-1, -1, -1};
        changes = '{0, 0, 0};
        idle_at = -1;
        enabled_at = -1;
    endtask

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
            restart_monitors();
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

    // training through UPDATE, against a model of the update rules typed in here

    localparam logic [1:0] HOLD = 2'b00;
    localparam logic [1:0] UP = 2'b01;
    localparam logic [1:0] DOWN = 2'b10;
    localparam logic [1:0] RESERVED = 2'b11;
    localparam logic [20:0] ALL_MAIN = 21'b010_010_010_010_010_010_010;

    typedef enum {
        PRE_AT_SUM, PRE_AT_OWN, POST_AT_SUM, POST_AT_OWN, PRE_AT_ZERO, POST_AT_ZERO,
        BOTH_AT_17, NOT_TOGETHER, UNFORMABLE, RESERVED_CODE, MAIN_REQUEST, PRESET_LOAD,
        PRESET_BESIDE, MAIN_FLOOR, MAIN_CEILING, REFUSED_BUSY, EVENTS
    } event_t;

    string event_name [0:EVENTS-1] = '{
        "pre increment refused at the sum limit", "pre increment refused at 18",
        "post increment refused at the sum limit", "post increment refused at 18",
        "pre decrement refused at 0", "post decrement refused at 0",
        "both increments at sum 17", "two steps refused together", "step into an unformable pair",
        "reserved code", "c(0) request", "preset load", "preset load beside tap requests",
        "Nmain at 22", "Nmain at 40", "update during calibration"};
    int    events [0:EVENTS-1];
    int    model_pre = 0;
    int    model_post = 0;
    int    train_steps = 0;
    logic [5:0] model_status = '0;
    logic [31:0] train_control = '0;

    // pairs the slices can form, found by trying every assignment of slices 1 to 6
    function automatic bit formed(input int pre, input int post);
        int a;
        int b;
        int code;
        if (pre < 0 || post < 0) return 0;
        for (int k = 0; k < 729; k++) begin
            a = 0;
            b = 0;
            code = k;
            for (int s = 1; s < 7; s++) begin
                if (code % 3 == 1) b += weight[s];
                if (code % 3 == 2) a += weight[s];
                code /= 3;
            end
            if (a == pre && b == post) return 1;
        end
        return 0;
    endfunction

    function automatic int step_of(input logic [1:0] code);
        return code == UP ? 1 : code == DOWN ? -1 : 0;
    endfunction

    function automatic logic [31:0] ask(input logic [1:0] pre, input logic [1:0] post,
                                        input logic [1:0] main);
        return {26'd0, post, main, pre};
    endfunction

    function automatic logic [1:0] refusal(input int step);
        return step > 0 ? 2'b11 : step < 0 ? 2'b10 : 2'b00;
    endfunction

    // expected status of one UPDATE write, with the model's coefficients moved
    task automatic model_update(input logic [31:0] request, input int index, input bit during,
                                output logic [5:0] status);
        int         pre_step;
        int         post_step;
        bit         pre_ok;
        bit         post_ok;
        logic [1:0] pre_status;
        logic [1:0] post_status;
        logic [1:0] main_status;

        if (during) begin
            events[REFUSED_BUSY]++;
            status = '0;
            model_status = status;
            return;
        end
        if (request[13]) begin
            events[request[5:0] != '0 ? PRESET_BESIDE : PRESET_LOAD]++;
            pre_status = npre_table[index] != model_pre ? 2'b01 : 2'b00;
            post_status = npost_table[index] != model_post ? 2'b01 : 2'b00;
            model_pre = npre_table[index];
            model_post = npost_table[index];
        end else begin
            pre_step = step_of(request[1:0]);
            post_step = step_of(request[5:4]);
            if (request[1:0] == RESERVED || request[5:4] == RESERVED) events[RESERVED_CODE]++;
            if (request[3:2] != HOLD) events[MAIN_REQUEST]++;
            pre_ok = pre_step != 0 && formed(model_pre + pre_step, model_post);
            post_ok = post_step != 0 && formed(model_pre, model_post + post_step);

            if (pre_step != 0 && !pre_ok)
                events[pre_step < 0 ? (model_pre == 0 ? PRE_AT_ZERO : UNFORMABLE)
                       : model_pre == 18 ? PRE_AT_OWN
                       : model_pre + model_post == 18 ? PRE_AT_SUM : UNFORMABLE]++;
            if (post_step != 0 && !post_ok)
                events[post_step < 0 ? (model_post == 0 ? POST_AT_ZERO : UNFORMABLE)
                       : model_post == 18 ? POST_AT_OWN
                       : model_pre + model_post == 18 ? POST_AT_SUM : UNFORMABLE]++;

            // both legal alone but not together: post is taken
            if (pre_ok && post_ok && !formed(model_pre + pre_step, model_post + post_step)) begin
                events[pre_step > 0 && post_step > 0 && model_pre + model_post == 17
                       ? BOTH_AT_17 : NOT_TOGETHER]++;
                pre_ok = 0;
            end
            pre_status = pre_ok ? 2'b01 : refusal(pre_step);
            post_status = post_ok ? 2'b01 : refusal(post_step);
            if (pre_ok) model_pre += pre_step;
            if (post_ok) model_post += post_step;
        end
        main_status = 2'b00;
        if (model_pre + model_post == 18) begin
            main_status = 2'b10;
            events[MAIN_FLOOR]++;
        end else if (model_pre + model_post == 0) begin
            main_status = 2'b11;
            events[MAIN_CEILING]++;
        end
        status = {post_status, main_status, pre_status};
        model_status = status;
    endtask

    // selects in use: one-hot, slice 0 on main, and the side taps' units
    task automatic check_selects(input string what, input int pre, input int post);
        int on_pre;
        int on_post;
        on_pre = 0;
        on_post = 0;
        if (selb !== ~sel)
            fail($sformatf("%s: selb %b is not the complement of sel %b", what, selb, sel));
        if (sel[2:0] !== 3'b010)
            fail($sformatf("%s: slice 0 is not on main", what));
        for (int s = 0; s < 7; s++)
            case (sel[3 * s +: 3])
                3'b001: on_pre += weight[s];
                3'b010: ;
                3'b100: on_post += weight[s];
                default: fail($sformatf("%s: slice %0d select %b is not one-hot", what, s, sel[3 * s +: 3]));
            endcase
        if (on_pre != pre || on_post != post)
            fail($sformatf("%s: selects give Npre %0d Npost %0d, not %0d %0d", what, on_pre, on_post,
                           pre, post));
    endtask

    task automatic check_coefficients(input string what, input logic [5:0] status);
        logic [31:0] report;
        bus_read(UPDATE, report);
        if (report !== {2'd0, 6'(40 - model_pre - model_post), 3'd0, 5'(model_post), 3'd0,
                        5'(model_pre), 2'd0, status})
            fail($sformatf("%s: UPDATE reads Npre %0d Npost %0d Nmain %0d status %b, not %0d %0d %0d %b",
                           what, report[12:8], report[20:16], report[29:24], report[5:0], model_pre,
                           model_post, 40 - model_pre - model_post, status));
    endtask

    // one UPDATE write, a preset load naming its entry in CTRL first; expect_busy
    // says whether the write must fall inside a calibration sequence
    task automatic train_step(input logic [31:0] request, input int index, input bit expect_busy);
        bit          during;
        logic [5:0]  status;
        string       what;
        train_steps++;
        what = $sformatf("training step %0d (%h)", train_steps, request);
        if (request[13]) begin
            train_control[7:4] = 4'(index);
            bus_write(CTRL, train_control);
        end
        @(negedge ck78);
        bus_addr = UPDATE;
        bus_wdata = request;
        bus_we = 1'b1;
        during = busy;
        @(negedge ck78);
        bus_we = 1'b0;
        bus_addr = STATUS;
        if (during != expect_busy)
            fail($sformatf("%s written with busy %b", what, during));
        model_update(request, index, during, status);
        check_coefficients(what, status);
        if (train_control[3])
            check_selects(what, model_pre, model_post);
    endtask

    task automatic repeat_step(input logic [31:0] request, input int count);
        repeat (count) train_step(request, 0, 0);
    endtask

    task automatic start_training();
        logic [31:0] control;
        train_control = 32'b1010;
        bus_write(CTRL, train_control);
        bus_read(CTRL, control);
        if (control[3] !== 1'b1)
            fail($sformatf("CTRL reads %h after train was set", control));
    endtask

    task automatic require(input event_t first, input event_t last);
        for (int k = int'(first); k <= int'(last); k++)
            if (events[k] == 0)
                fail($sformatf("training never reached: %s", event_name[k]));
    endtask

    // every rule at every limit, from Npre = Npost = 0
    task automatic train_limits();
        start_training();
        check_coefficients("training start", '0);
        train_step(ask(DOWN, DOWN, DOWN), 0, 0);
        train_step(ask(RESERVED, RESERVED, HOLD), 0, 0);
        repeat_step(ask(HOLD, UP, HOLD), 18);
        train_step(ask(UP, UP, UP), 0, 0);
        repeat_step(ask(HOLD, DOWN, HOLD), 10);
        repeat_step(ask(UP, HOLD, HOLD), 10);
        train_step(ask(UP, HOLD, HOLD), 0, 0);
        train_step(ask(HOLD, UP, HOLD), 0, 0);
        train_step(ask(HOLD, DOWN, HOLD), 0, 0);
        train_step(ask(UP, UP, HOLD), 0, 0);
        repeat_step(ask(DOWN, HOLD, HOLD), 2);
        train_step(ask(DOWN, DOWN, HOLD), 0, 0);
        repeat_step(ask(HOLD, DOWN, HOLD), 2);
        train_step(ask(DOWN, HOLD, HOLD), 0, 0);
        repeat_step(ask(HOLD, DOWN, HOLD), 5);
        repeat_step(ask(DOWN, HOLD, HOLD), 5);
        repeat_step(ask(HOLD, UP, HOLD), 7);
        train_step(ask(UP, HOLD, HOLD), 0, 0);
        train_step(ask(HOLD, UP, HOLD), 0, 0);
        repeat_step(ask(HOLD, DOWN, HOLD), 3);
        train_step(ask(UP, HOLD, HOLD), 0, 0);
        train_step(ask(UP, UP, HOLD), 0, 0);
        train_step(32'h2000, 14, 0);
        train_step(32'h2000, 14, 0);
        train_step(32'h2000 | ask(UP, UP, UP), 15, 0);
        train_step(32'h2000, 0, 0);
        repeat_step(ask(UP, HOLD, HOLD), 18);
        train_step(ask(UP, HOLD, HOLD), 0, 0);
        require(PRE_AT_SUM, MAIN_CEILING);

        // preset table and coefficients swap as train changes, the coefficients kept
        train_control = 32'h0000_0062;
        bus_write(CTRL, train_control);
        repeat (2) @(negedge ck78);
        check_selects("train cleared, preset 6", npre_table[6], npost_table[6]);
        check_coefficients("train cleared", model_status);
        train_control = 32'h0000_006A;
        bus_write(CTRL, train_control);
        repeat (2) @(negedge ck78);
        check_selects("train set again", model_pre, model_post);
    endtask

    // updates written during calibration are refused and change nothing
    task automatic train_during_calibration(input bit complete);
        logic [31:0] control;
        if (!complete) return;
        train_step(32'h2000, 15, 0);
        train_step(ask(HOLD, DOWN, HOLD), 0, 0);
        write_marked(train_control | 32'b1, RESTART);
        train_step(ask(UP, UP, HOLD), 0, 1);
        train_step(ask(DOWN, DOWN, HOLD), 0, 1);
        train_step(32'h2000, 14, 1);
        @(negedge ck78);
        check_sequence(restart_cycle, complete);
        if (clearing)
            fail("codes never returned to mid-scale after the restart");
        bus_read(CTRL, control);
        if (control[3] !== 1'b1)
            fail($sformatf("CTRL reads %h after the restart, train lost", control));
        train_step(ask(DOWN, HOLD, HOLD), 0, 0);
        require(REFUSED_BUSY, REFUSED_BUSY);
    endtask

    // reset in the middle of training: coefficients, train, status and selects return
    // to their reset values, and calibration runs again
    task automatic reset_during_training();
        logic [31:0] report;
        bit          complete;
        start_training();
        train_step(32'h2000, 14, 0);
        train_step(ask(HOLD, DOWN, HOLD), 0, 0);
        #1 rst_n = 1'b0;
        repeat (3) @(negedge ck78);
        if (sel !== ALL_MAIN || selb !== ~ALL_MAIN)
            fail($sformatf("sel %b during reset, not preset 0", sel));
        if (bus_rdata !== '0)
            fail($sformatf("bus_rdata %h during reset", bus_rdata));

        // the monitors start over with the codes that reset left
        restart_monitors();
        restarted_at = cycle;
        code_before = '{int'(dcc), int'(zpu_code), int'(zpd)};
        rst_n = 1'b1;
        repeat (2) @(negedge ck78);

        model_pre = 0;
        model_post = 0;
        train_control = '0;
        check_coefficients("after reset", '0);
        bus_read(CTRL, report);
        if (report !== 32'b0010)
            fail($sformatf("CTRL reads %h after reset, not 2", report));
        if (sel !== ALL_MAIN)
            fail($sformatf("sel %b after reset, not preset 0", sel));
        check_sequence(cycle, complete);
        if (sel !== ALL_MAIN || selb !== ~ALL_MAIN)
            fail($sformatf("sel %b after the recalibration, not preset 0", sel));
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
        if ($value$plusargs("training=%s", training)
            && training != "limits" && training != "calibration" && training != "reset")
            $fatal(1, "+training is not limits, calibration or reset");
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

        // updates during the sequence that reset began
        if (training == "calibration") begin
            start_training();
            train_step(ask(UP, UP, HOLD), 0, 1);
            train_step(ask(DOWN, DOWN, HOLD), 0, 1);
            train_step(32'h2000, 14, 1);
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
        if (complete && training == "limits")
            train_limits();
        if (training == "calibration")
            train_during_calibration(complete);
        if (complete && training == "reset")
            reset_during_training();
        if (stalls != 0)
            fail($sformatf("ck78 stalled %0d times", stalls));
        $display("case_cycles = %0d", cycle);
        $display("case_failures = %0d", failures);
        $finish(0);
    end

endmodule
