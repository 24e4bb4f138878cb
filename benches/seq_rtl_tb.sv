// =============================================================================
// seq_rtl_tb.sv
// Self-checking testbench of the conversion sequencer
// =============================================================================

`timescale 1ns/1ps

module seq_rtl_tb;

    localparam realtime FAST_HALF_PERIOD = 20.833;   // 24 MHz
    localparam realtime SLOW_HALF_PERIOD = 166.667;  // 3 MHz
    localparam int      CONVERSIONS      = 14;
    localparam int      MODE_RISE_AT     = 4;        // conversion, cycle 22
    localparam int      MODE_FALL_AT     = 8;        // conversion, cycle 13
    localparam int      RESET_AT         = 11;       // conversion, cycle 14
    localparam int      REPORT_LIMIT     = 20;

    function automatic logic [9:0] word_of(input int n);
        case (n)
            0:       return 10'h155;
            1:       return 10'h2aa;
            2:       return 10'h000;
            3:       return 10'h3ff;
            4:       return 10'h200;
            5:       return 10'h1ff;
            6:       return 10'h0ff;
            7:       return 10'h100;
            8:       return 10'h001;
            9:       return 10'h3fe;
            10:      return 10'h123;
            11:      return 10'h2dc;
            12:      return 10'h0f0;
            13:      return 10'h30f;
            default: return 10'h155;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       mode;
    logic [9:0] din;
    logic       sync;
    logic       data_bit;
    logic       conv_a;
    logic       conv_b;
    logic       rstacc;
    logic       xfer;
    logic       lowbias;

    realtime half_period = FAST_HALF_PERIOD;

    always #(half_period) clk = ~clk;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode     (mode),
        .din      (din),
        .sync     (sync),
        .data_bit (data_bit),
        .conv_a   (conv_a),
        .conv_b   (conv_b),
        .rstacc   (rstacc),
        .xfer     (xfer),
        .lowbias  (lowbias)
    );

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    int         failures        = 0;
    int         unknown_outputs = 0;
    int         checked_cycles  = 0;
    int         conversions     = 0;
    int         cycle;
    logic       pair;            // converting pair, 0 = A, 1 = B
    logic [9:0] word;
    logic       expected_xfer;
    logic       mode_first;
    logic       mode_second;
    logic       cut;
    realtime    last_rise       = -1.0;
    int         gated_pulses    = 0;

    task automatic reset_model();
        cycle         = 23;
        pair          = 1'b0;
        word          = '0;
        expected_xfer = 1'b0;
        mode_first    = 1'b0;
        mode_second   = 1'b0;
        cut           = 1'b0;
    endtask

    // Every update uses the inputs as they stood at the edge.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_model();
        end else begin
            if (cycle == 23) begin
                cycle       = 0;
                pair        = ~pair;
                word        = din;
                cut         = mode_second;
                conversions = conversions + 1;
            end else begin
                cycle = cycle + 1;
            end
            mode_second = mode_first;
            mode_first  = mode;
            if (cycle == 18)
                expected_xfer = pair;
        end
    end

    always @(posedge clk)
        last_rise = $realtime;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(input string what, input logic actual, input logic expected);
        failures = failures + 1;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %0.3f ns: conversion %0d cycle %0d %s is %b, expected %b",
                     $realtime, conversions, cycle, what, actual, expected);
    endtask

    task automatic check(input string what, input logic actual, input logic expected);
        if (actual !== expected)
            fail(what, actual, expected);
    endtask

    task automatic count_unknown();
        unknown_outputs += $isunknown(sync) + $isunknown(data_bit) + $isunknown(conv_a)
                         + $isunknown(conv_b) + $isunknown(rstacc) + $isunknown(xfer)
                         + $isunknown(lowbias);
    endtask

    task automatic check_outputs();
        logic in_reset;
        in_reset = (rst_n !== 1'b1);
        check("sync",     sync,     !in_reset && cycle == 0);
        check("data_bit", data_bit, !in_reset && cycle <= 9 && word[cycle % 10]);
        check("conv_a",   conv_a,   !in_reset && cycle <= 9 && pair == 1'b0);
        check("conv_b",   conv_b,   !in_reset && cycle <= 9 && pair == 1'b1);
        check("rstacc",   rstacc,   !in_reset && cycle == 0);
        check("xfer",     xfer,     !in_reset && expected_xfer);
        check("lowbias",  lowbias,  !in_reset && cut && mode === 1'b1);
    endtask

    // Unknowns at every edge
    always @(clk)
        count_unknown();

    // Full check in the middle of every cycle
    always @(negedge clk) begin
        check_outputs();
        if (rst_n === 1'b1) begin
            checked_cycles = checked_cycles + 1;
            if (gated_pulses != (cycle <= 10 ? 1 : 0))
                fail("gated clock pulse", gated_pulses != 0, cycle <= 10);
        end
        gated_pulses = 0;
    end

    always @(posedge dut.gated_clock)
        gated_pulses = gated_pulses + 1;

    // Registered outputs move only on a rising edge of clk
    always @(sync or data_bit or conv_a or conv_b or rstacc or xfer)
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail("edge timing", 1'b1, 1'b0);

    // The bias cut follows MODE at once
    always @(mode) begin
        #0.01;
        check("lowbias after MODE", lowbias, rst_n === 1'b1 && cut && mode === 1'b1);
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Wait until a quarter period into the given cycle
    task automatic wait_for_cycle(input int target);
        do begin
            @(posedge clk);
            #(half_period / 2);
        end while (cycle != target);
    endtask

    initial begin
        reset_model();

        // Reset before any clock edge, with MODE and DIN unknown
        rst_n = 1'b0;
        mode  = 1'bx;
        din   = 'x;
        #1;
        count_unknown();
        check_outputs();
        repeat (3) @(negedge clk);

        mode = 1'b0;
        din  = word_of(0);
        @(negedge clk);
        #(half_period / 2);
        rst_n = 1'b1;

        for (int n = 0; n < CONVERSIONS; n++) begin
            // The word is taken at the cycle 0 edge only
            wait_for_cycle(2);
            din = ~word_of(n);

            if (n == MODE_FALL_AT) begin
                wait_for_cycle(13);
                mode        = 1'b0;
                half_period = FAST_HALF_PERIOD;
            end

            if (n == RESET_AT) begin
                wait_for_cycle(14);
                rst_n = 1'b0;
                #0.01;
                check_outputs();
                repeat (3) @(negedge clk);
                din = word_of(n + 1);
                #(half_period / 2);
                rst_n = 1'b1;
            end else begin
                wait_for_cycle(20);
                din = word_of(n + 1);
            end

            // MODE rises two edges before cycle 0, where a synchroniser one
            // stage short would cut the bias a conversion early.
            if (n == MODE_RISE_AT) begin
                wait_for_cycle(22);
                mode        = 1'b1;
                half_period = SLOW_HALF_PERIOD;
            end
        end

        wait_for_cycle(23);
        @(negedge clk);

        // A bench that stopped early has checked nothing
        if (conversions != CONVERSIONS || checked_cycles < 24 * (CONVERSIONS - 1)) begin
            $display("FAIL bench ran %0d conversions and %0d cycles", conversions, checked_cycles);
            failures = failures + 1;
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
