// Bandgap trim search
`timescale 1ns / 1ps

module trim_search #(
    // 128 us a trial at 1 MHz. vbg settles behind the output filter and R2 with a time constant
    // of up to 17.3 us (ss_hot), and each decision is sampled 126 us after the code moves.
    parameter int WAIT_CYCLES = 128
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       above,
    output logic [3:0] trim,
    output logic       done
);

    localparam int COUNT_WIDTH = $clog2(WAIT_CYCLES);
    localparam logic [3:0] MID_CODE = 4'b1000;

    logic                   start_last;
    logic                   above_meta;
    logic                   above_sync;
    logic [3:0]             trial;
    logic [COUNT_WIDTH-1:0] wait_count;

    logic begin_search;
    logic settled;

    assign begin_search = start && !start_last && trial == 4'b0000;
    assign settled = wait_count == COUNT_WIDTH'(WAIT_CYCLES - 1);

    // synchronise the comparator
    // Its output is asynchronous and can toggle near the threshold, so it passes two flops
    // before any decision uses it.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            above_meta <= 1'b0;
            above_sync <= 1'b0;
        end else begin
            above_meta <= above;
            above_sync <= above_meta;
        end
    end

    // detect the start edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            start_last <= 1'b0;
        else
            start_last <= start;
    end

    // wait for vbg to settle after each code change
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            wait_count <= '0;
        else if (begin_search || settled)
            wait_count <= '0;
        else if (trial != 4'b0000)
            wait_count <= wait_count + 1'b1;
    end

    // decide one bit a trial, most significant first
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            trim  <= MID_CODE;
            trial <= 4'b0000;
            done  <= 1'b0;
        end else if (begin_search) begin
            trim  <= MID_CODE;
            trial <= MID_CODE;
            done  <= 1'b0;
        end else if (trial != 4'b0000 && settled) begin
            trim  <= (above_sync ? trim & ~trial : trim) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial == 4'b0001;
        end
    end

endmodule
