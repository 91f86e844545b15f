`timescale 1ns / 1ps
// Trim search reset test

module trim_search_reset_tb;

    localparam real PERIOD_NS = 1000.0;

    logic       clock = 1'b0;
    logic       clock_on = 1'b0;
    logic       reset_n = 1'b1;
    logic       start = 1'b0;
    logic       above = 1'bx;
    logic [3:0] trim;
    logic       done;

    trim_search dut (.*);

    always #(PERIOD_NS / 2) clock = clock_on ? ~clock : 1'b0;

    int unknown_outputs = 0;
    int checks = 0;

    task automatic check(input string when);
        int bits;

        bits = 0;
        for (int index = 0; index < 4; index++)
            bits += $isunknown(trim[index]);
        bits += $isunknown(done);
        checks++;
        if (bits != 0) begin
            unknown_outputs += bits;
            $display("trim_search_reset_tb: %0d unknown output bits %s (trim %b, done %b)", bits, when, trim, done);
        end
    endtask

    task automatic check_cycles(input int cycles, input string when);
        repeat (cycles) begin
            @(posedge clock);
            #1;
            check(when);
        end
    endtask

    initial begin
        // reset with the clock stopped and the comparator unknown
        $display("trim_search_reset_tb: reset with no clock");
        #100;
        reset_n = 1'b0;
        #1;
        check("in reset with no clock");

        // clock in reset
        $display("trim_search_reset_tb: clock in reset");
        clock_on = 1'b1;
        check_cycles(5, "in reset");

        // idle with the comparator still unknown
        $display("trim_search_reset_tb: idle after reset");
        @(negedge clock);
        reset_n = 1'b1;
        check_cycles(300, "idle after reset");

        // full search against a fixed comparator pattern
        $display("trim_search_reset_tb: search after reset");
        above = 1'b0;
        @(negedge clock);
        start = 1'b1;
        @(negedge clock);
        start = 1'b0;
        fork
            check_cycles(600, "during and after a search");
            repeat (600) begin
                @(negedge clock);
                above = ~above;
            end
        join
        if (done !== 1'b1)
            $display("trim_search_reset_tb: note, no done after 600 cycles");

        // reset inside a search, off the clock edge
        $display("trim_search_reset_tb: reset inside a search");
        @(negedge clock);
        start = 1'b1;
        @(negedge clock);
        start = 1'b0;
        repeat (200) @(negedge clock);
        #137.5;
        reset_n = 1'b0;
        #1;
        check("just after a reset inside a search");
        check_cycles(3, "in reset inside a search");
        @(negedge clock);
        reset_n = 1'b1;
        check_cycles(200, "after a reset inside a search");

        $display("trim_search_reset_tb: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
