// =============================================================================
// seq_model_tb.sv
// Self-checking sequencer bench around the real-number model
// =============================================================================

`timescale 1ns/1ps

module seq_model_tb;

    localparam realtime FAST_HALF_PERIOD = 20.833;   // 24 MHz
    localparam realtime SLOW_HALF_PERIOD = 166.667;  // 3 MHz
    localparam real     VREF             = 0.6;
    localparam real     VCM              = 0.9;
    localparam real     LSB              = 2.0 * VREF / 1024.0;
    localparam real     TOLERANCE        = 0.25 * LSB;
    localparam int      SEED             = 1789;
    localparam int      FAST_CONVERSIONS = 300;
    localparam int      SLOW_CONVERSIONS = 30;
    localparam int      REPORT_LIMIT     = 20;
    localparam int      OUTPUT_CYCLE     = 18;
    localparam int      LEAST_CHECKS     = 20;       // per conversion

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       mode;
    logic [9:0] din;
    logic       sync;
    real        voutp;
    real        voutn;

    realtime half_period = FAST_HALF_PERIOD;

    always #(half_period) clk = ~clk;

    kavringtune_top_model #(
        .VREF (VREF),
        .VCM  (VCM)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .mode  (mode),
        .din   (din),
        .sync  (sync),
        .voutp (voutp),
        .voutn (voutn)
    );

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------

    int         failures        = 0;
    int         unknown_outputs = 0;
    int         checked_levels  = 0;
    int         conversions     = 0;
    int         driven          = 0;
    int         cycle;
    int         since_reset;     // conversions started since reset
    logic       pair;            // converting pair, 0 = A, 1 = B
    logic [9:0] word;
    logic [9:0] previous_word;
    logic       mode_first;
    logic       mode_second;
    logic       cut;
    int         seed            = SEED;

    task automatic reset_reference();
        cycle         = 23;
        since_reset   = 0;
        pair          = 1'b0;
        word          = '0;
        previous_word = '0;
        mode_first    = 1'b0;
        mode_second   = 1'b0;
        cut           = 1'b0;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_reference();
        end else begin
            if (cycle == 23) begin
                cycle         = 0;
                pair          = ~pair;
                previous_word = word;
                word          = din;
                cut           = mode_second;
                since_reset   = since_reset + 1;
                conversions   = conversions + 1;
            end else begin
                cycle = cycle + 1;
            end
            mode_second = mode_first;
            mode_first  = mode;
        end
    end

    function automatic real ideal_level(input logic [9:0] code);
        return VREF * (2.0 * code - 1023.0) / 1024.0;
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %0.3f ns: conversion %0d cycle %0d: %s", $realtime, conversions, cycle, what);
    endtask

    task automatic check_bit(input string what, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", what, actual, expected));
    endtask

    task automatic count_unknown();
        unknown_outputs += $isunknown(sync)
                         + $isunknown(dut.seq.data_bit) + $isunknown(dut.seq.conv_a)
                         + $isunknown(dut.seq.conv_b) + $isunknown(dut.seq.rstacc)
                         + $isunknown(dut.seq.xfer) + $isunknown(dut.seq.lowbias)
                         + $isunknown(dut.analog.feedback_a) + $isunknown(dut.analog.feedback_b)
                         + is_nan(voutp) + is_nan(voutn);
    endtask

    // In reset every conversion switch is open and pair A closes the loop
    task automatic check_reset_state();
        count_unknown();
        check_bit("sync in reset",       sync,                   1'b0);
        check_bit("data_bit in reset",   dut.seq.data_bit,       1'b0);
        check_bit("conv_a in reset",     dut.seq.conv_a,         1'b0);
        check_bit("conv_b in reset",     dut.seq.conv_b,         1'b0);
        check_bit("rstacc in reset",     dut.seq.rstacc,         1'b0);
        check_bit("xfer in reset",       dut.seq.xfer,           1'b0);
        check_bit("lowbias in reset",    dut.seq.lowbias,        1'b0);
        check_bit("feedback_a in reset", dut.analog.feedback_a,  1'b1);
        check_bit("feedback_b in reset", dut.analog.feedback_b,  1'b0);
    endtask

    // The pair converted in this conversion holds the output from cycle 18
    // to cycle 17 of the next one.
    task automatic check_output();
        logic [9:0] code;
        logic       holding;
        real        level;
        real        common;

        check_bit("sync", sync, cycle == 0);
        check_bit("lowbias", dut.seq.lowbias, cut && mode === 1'b1);

        if (cycle >= OUTPUT_CYCLE) begin
            code    = word;
            holding = pair;
        end else if (since_reset >= 2) begin
            code    = previous_word;
            holding = ~pair;
        end else begin
            return;
        end

        check_bit("feedback_b", dut.analog.feedback_b, holding);
        level  = voutp - voutn;
        common = 0.5 * (voutp + voutn);
        if (is_nan(level) || level - ideal_level(code) > TOLERANCE || ideal_level(code) - level > TOLERANCE)
            fail($sformatf("output %.6f V for code %0d, expected %.6f V", level, code, ideal_level(code)));
        if (is_nan(common) || common - VCM > TOLERANCE || VCM - common > TOLERANCE)
            fail($sformatf("output common mode %.6f V", common));
        checked_levels = checked_levels + 1;
    endtask

    always @(clk)
        count_unknown();

    always @(negedge clk)
        if (rst_n === 1'b1)
            check_output();

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Codes at both rails and across the major carries come first
    function automatic logic [9:0] next_word(input int n);
        case (n)
            0:       return 10'd0;
            1:       return 10'd1023;
            2:       return 10'd511;
            3:       return 10'd512;
            4:       return 10'd255;
            5:       return 10'd256;
            6:       return 10'd767;
            7:       return 10'd768;
            default: return $random(seed);
        endcase
    endfunction

    // A quarter period into the given cycle
    task automatic wait_for_cycle(input int target);
        do begin
            @(posedge clk);
            #(half_period / 2);
        end while (cycle != target);
    endtask

    // The word is taken at cycle 0 only, so the bus carries junk meanwhile
    task automatic convert(input int n);
        wait_for_cycle(2);
        din = $random(seed);
        wait_for_cycle(20);
        din = next_word(n + 1);
        driven++;
    endtask

    task automatic reset_at(input int target, input int n);
        wait_for_cycle(target);
        rst_n = 1'b0;
        #0.01;
        check_reset_state();
        repeat (3) @(negedge clk);
        check_reset_state();
        din = next_word(n + 1);
        #(half_period / 2);
        rst_n = 1'b1;
        driven++;
    endtask

    initial begin
        int n;

        reset_reference();

        // Reset before any clock edge, with MODE and DIN unknown
        rst_n = 1'b0;
        mode  = 1'bx;
        din   = 'x;
        #1;
        check_reset_state();
        repeat (3) @(negedge clk);
        check_reset_state();

        mode = 1'b0;
        din  = next_word(0);
        #(half_period / 2);
        rst_n = 1'b1;

        n = 0;
        repeat (FAST_CONVERSIONS) begin
            convert(n);
            n++;
        end

        // Tracking: MODE rises two edges before cycle 0
        wait_for_cycle(22);
        mode        = 1'b1;
        half_period = SLOW_HALF_PERIOD;
        repeat (SLOW_CONVERSIONS) begin
            convert(n);
            n++;
        end

        // Back to acquisition in mid conversion
        wait_for_cycle(13);
        mode        = 1'b0;
        half_period = FAST_HALF_PERIOD;
        repeat (8) begin
            convert(n);
            n++;
        end

        // Reset while bits shift, then in the output phase
        reset_at(5, n);
        n++;
        repeat (8) begin
            convert(n);
            n++;
        end
        reset_at(20, n);
        n++;
        repeat (8) begin
            convert(n);
            n++;
        end

        wait_for_cycle(23);
        @(negedge clk);

        // A bench that stopped early has checked nothing
        if (driven < FAST_CONVERSIONS + SLOW_CONVERSIONS || checked_levels < LEAST_CHECKS * driven)
            fail($sformatf("only %0d levels checked in %0d conversions", checked_levels, driven));

        $display("checked_levels = %0d", checked_levels);
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
