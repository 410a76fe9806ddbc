`timescale 1ns / 1ps

module train_tb;

    `include "harness.svh"

    localparam int MAX_STEPS = 1024;

    string       request_file;
    int          file;
    int          steps = 0;
    int          count = 0;
    int          fields;
    logic [31:0] request [0:MAX_STEPS-1];
    logic [3:0]  index [0:MAX_STEPS-1];
    logic [31:0] value;
    logic [3:0]  entry;
    logic [31:0] control;
    logic [31:0] report;

    // one step a line: the UPDATE word, then the preset index that CTRL takes ahead of a
    // preset load, both in hex
    task automatic read_requests();
        file = $fopen(request_file, "r");
        if (file == 0) $fatal(1, "cannot open %s", request_file);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%h %h\n", value, entry);
            if (fields == -1) break;
            if (fields != 2) $fatal(1, "%s: line %0d is not a word and an index", request_file, count + 1);
            if (count == MAX_STEPS) $fatal(1, "%s holds more than %0d steps", request_file, MAX_STEPS);
            request[count] = value;
            index[count] = entry;
            count++;
        end
        $fclose(file);
        if (count != steps) $fatal(1, "%s holds %0d steps, not %0d", request_file, count, steps);
    endtask

    initial begin
        if (!$value$plusargs("requests=%s", request_file)) $fatal(1, "no +requests file");
        if (!$value$plusargs("steps=%d", steps)) $fatal(1, "no +steps");
        read_requests();
        reset_logic();

        // every loop overridden, so the sequence ends within a few cycles
        control = {21'd0, 3'b111, 4'd0, 4'b0011};
        bus_write(CTRL, control);
        @(negedge ck78);
        while (busy) @(negedge ck78);
        control = {21'd0, 3'b111, 4'd0, 4'b1010};
        bus_write(CTRL, control);

        for (int k = 0; k < steps; k++) begin
            if (request[k][13]) begin
                control[7:4] = index[k];
                bus_write(CTRL, control);
            end
            bus_write(UPDATE, request[k]);
            bus_read(UPDATE, report);
            $display("step %0d npre=%0d npost=%0d nmain=%0d status=%b sel=%b selb=%b", k,
                     report[12:8], report[20:16], report[29:24], report[5:0], sel, selb);
        end
        $finish(0);
    end

endmodule
