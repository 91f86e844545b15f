`timescale 1ns / 1ps
// Trim search testbench

module trim_search_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real SETTLED_LSB = 0.1;
    localparam real SETTLED_TAU = 5.0;
    localparam real REACH_MV = 8.0;
    localparam real TARGET_STEP_MV = 1.3;
    localparam int TIMEOUT_CYCLES = 2000;
    localparam int HOLD_CYCLES = 50;

    // The decision passes two flops in the design, so it was sampled two edges before the code moves.
    localparam int SYNC_STAGES = 2;

    logic       clock = 1'b0;
    logic       reset_n = 1'b1;
    logic       start = 1'b0;
    logic       above = 1'b0;
    logic [3:0] trim;
    logic       done;

    trim_search dut (.*);

    always #(PERIOD_NS / 2) clock = ~clock;

    // bandgap and comparator model
    real table_v [16];
    real tau_ns = 0.0;
    real lsb_v;
    real from_v;
    real final_v;
    real change_ns = -1.0e9;
    real target_v = 0.9;
    real offset_v = 0.0;

    int failures = 0;

    function automatic real vbg_at(input real time_ns);
        return final_v + (from_v - final_v) * $exp(-(time_ns - change_ns) / tau_ns);
    endfunction

    // Every offset is under half the smallest step, where the nearest code is always in reach.
    function automatic real offset_mv(input int index);
        case (index % 7)
            0: return 0.0;
            1: return 1.2;
            2: return -1.2;
            3: return 0.6;
            4: return -0.6;
            5: return 1.5;
            default: return -1.5;
        endcase
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("trim_search_tb: FAIL at %0.1f us: %s", $realtime / 1000.0, message);
    endtask

    // read the simulated table and the slowest time constant
    task automatic read_table(input string path);
        int file;
        int code;
        int codes;
        real value;
        string line;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "trim_search_tb: cannot open %s", path);
        codes = 0;
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "code %b %f", code, value) == 2) begin
                table_v[code] = value;
                codes++;
            end else if ($sscanf(line, "tau %f", value) == 1) begin
                if (value * 1000.0 > tau_ns)
                    tau_ns = value * 1000.0;
            end
        end
        $fclose(file);
        if (codes != 16 || tau_ns <= 0.0)
            $fatal(1, "trim_search_tb: %s holds %0d codes and no time constant", path, codes);

        lsb_v = 1.0;
        for (int index = 1; index < 16; index++)
            if (table_v[index] - table_v[index - 1] < lsb_v)
                lsb_v = table_v[index] - table_v[index - 1];
        if (lsb_v <= 0.0)
            $fatal(1, "trim_search_tb: the table does not rise with the code");
    endtask

    // follow each code change with the filter
    always @(trim) begin
        if (!$isunknown(trim)) begin
            from_v = vbg_at($realtime);
            final_v = table_v[trim];
            change_ns = $realtime;
        end
    end

    // compare vbg with the target every 100 ns
    initial forever begin
        #100;
        above = vbg_at($realtime) > target_v + offset_v;
    end

    // decision checks
    bit  searching = 1'b0;
    real start_edge_ns = -1.0;
    real done_edge_ns;
    int  decisions;
    real shortest_wait_ns = 1.0e12;
    real since_ns [SYNC_STAGES + 1];
    real error_lsb [SYNC_STAGES + 1];

    always @(posedge clock) begin
        logic [3:0] code_before;
        logic       done_before;
        real        edge_ns;

        // record vbg at this edge, before the design's registers move
        for (int stage = SYNC_STAGES; stage > 0; stage--) begin
            since_ns[stage] = since_ns[stage - 1];
            error_lsb[stage] = error_lsb[stage - 1];
        end
        edge_ns = $realtime;
        since_ns[0] = edge_ns - change_ns;
        error_lsb[0] = magnitude(vbg_at(edge_ns) - final_v) / lsb_v;
        code_before = trim;
        done_before = done;

        #1;
        if (searching && edge_ns != start_edge_ns && (trim != code_before || (done && !done_before))) begin
            decisions++;
            if (since_ns[SYNC_STAGES] < shortest_wait_ns)
                shortest_wait_ns = since_ns[SYNC_STAGES];
            if (since_ns[SYNC_STAGES] < SETTLED_TAU * tau_ns)
                fail($sformatf("decision sampled %0.1f us after the code moved, under %0.1f time constants",
                               since_ns[SYNC_STAGES] / 1000.0, SETTLED_TAU));
            if (error_lsb[SYNC_STAGES] > SETTLED_LSB)
                fail($sformatf("decision sampled with vbg %0.3f LSB from its final value",
                               error_lsb[SYNC_STAGES]));
            if (done) begin
                searching = 1'b0;
                done_edge_ns = edge_ns;
            end
        end
    end

    // search one target
    int  searches = 0;
    real longest_search_ns = 0.0;

    task automatic search(input real target, input real offset, input bit hold_start, input bit extra_start);
        int best;
        int cycles;
        logic [3:0] result;

        target_v = target;
        offset_v = offset;
        decisions = 0;
        @(negedge clock);
        start = 1'b1;
        start_edge_ns = $realtime + PERIOD_NS / 2;
        searching = 1'b1;
        @(negedge clock);
        if (!hold_start)
            start = 1'b0;

        // a start inside the search must be ignored
        cycles = 1;
        while (searching && cycles < TIMEOUT_CYCLES) begin
            @(negedge clock);
            cycles++;
            if (!hold_start)
                start = extra_start && cycles >= 200 && cycles < 203;
        end
        if (searching) begin
            fail($sformatf("no done within %0d cycles of start", TIMEOUT_CYCLES));
            searching = 1'b0;
            return;
        end
        if (done_edge_ns - start_edge_ns > longest_search_ns)
            longest_search_ns = done_edge_ns - start_edge_ns;

        // compare with the code nearest the target
        best = 0;
        for (int code = 1; code < 16; code++)
            if (magnitude(table_v[code] - target) < magnitude(table_v[best] - target))
                best = code;
        result = trim;
        searches++;
        $display("trim_search_tb: search %0d, target %0.4f V, offset %0.1f mV, code %b, nearest %b",
                 searches, target, offset * 1000.0, result, best[3:0]);
        if ($isunknown(result) || (int'(result) - best > 1) || (best - int'(result) > 1))
            fail($sformatf("code %b is more than one step from %b", result, best[3:0]));
        if (decisions != 4)
            fail($sformatf("%0d decisions instead of 4", decisions));

        // hold the code until the next start, also while start stays high
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            start = hold_start && cycle < HOLD_CYCLES / 2;
            @(negedge clock);
            if (trim !== result || done !== 1'b1)
                fail($sformatf("code %b and done %b after the search, code %b expected", trim, done, result));
        end
    endtask

    initial begin
        string path;
        real target;
        int count;

        if (!$value$plusargs("table=%s", path))
            path = "tests/cases/trim_table.txt";
        read_table(path);
        $display("trim_search_tb: %s, smallest step %0.3f mV, time constant %0.2f us",
                 path, lsb_v * 1000.0, tau_ns / 1000.0);

        // settle vbg at mid code through reset
        from_v = table_v[8];
        final_v = table_v[8];
        #(PERIOD_NS * 3.2);
        reset_n = 1'b0;
        #(PERIOD_NS * 4);
        @(negedge clock);
        reset_n = 1'b1;
        if (trim !== 4'b1000 || done !== 1'b0)
            fail($sformatf("code %b and done %b after reset, 1000 and 0 expected", trim, done));

        // sweep targets across the range and beyond both ends
        count = 0;
        target = table_v[0] - REACH_MV / 1000.0;
        while (target <= table_v[15] + REACH_MV / 1000.0) begin
            search(target, offset_mv(count) / 1000.0, count % 5 == 1, count % 9 == 4);
            target += TARGET_STEP_MV / 1000.0;
            count++;
        end

        $display("trim_search_tb: %0d searches, longest %0.1f us from start to done", searches,
                 longest_search_ns / 1000.0);
        $display("trim_search_tb: shortest wait before a decision %0.1f us, %0.2f time constants",
                 shortest_wait_ns / 1000.0, shortest_wait_ns / tau_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
