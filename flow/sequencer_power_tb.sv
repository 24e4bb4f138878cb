// =============================================================================
// sequencer_power_tb.sv
// Gate-level activity run of the synthesised or routed sequencer
// =============================================================================

`timescale 1ns/1ps

module sequencer_power_tb;

    localparam realtime FAST_HALF_PERIOD   = 20.833;   // 24 MHz, mode 0
    localparam realtime SLOW_HALF_PERIOD   = 166.667;  // 3 MHz, mode 1
    localparam int      WARMUP_CONVERSIONS = 3;
    localparam int      WINDOW_CONVERSIONS = 8;
    localparam logic [9:0] FIRST_WORD      = 10'h2b5;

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

    realtime    half_period;
    int         mode_setting;
    string      vcd_file;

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
    // Cycle tracking and a plain function check
    // -------------------------------------------------------------------------

    int         cycle       = 23;
    int         conversions = 0;
    int         errors      = 0;
    logic       pair        = 1'b0;
    logic [9:0] word;
    logic [9:0] received;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (cycle == 23) begin
                cycle       = 0;
                pair        = ~pair;
                word        = din;
                conversions = conversions + 1;
            end else begin
                cycle = cycle + 1;
            end
        end
    end

    // Outputs are read in mid-cycle, clear of the unit delays
    always @(negedge clk) begin
        if (rst_n === 1'b1 && conversions > 0) begin
            if (cycle <= 9)
                received[cycle] = data_bit;
            if (sync !== (cycle == 0) || rstacc !== (cycle == 0)
                    || conv_a !== (cycle <= 9 && !pair) || conv_b !== (cycle <= 9 && pair)
                    || (cycle > 9 && data_bit !== 1'b0))
                errors = errors + 1;
            if (cycle == 9 && received !== word)
                errors = errors + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // New word in every cycle 12, from a 10-bit maximal-length LFSR
    always @(negedge clk)
        if (rst_n === 1'b1 && cycle == 12)
            din <= {din[8:0], din[9] ^ din[6]};

    initial begin
        if (!$value$plusargs("mode=%d", mode_setting) || !$value$plusargs("vcd=%s", vcd_file)
                || mode_setting < 0 || mode_setting > 1)
            $fatal(1, "sequencer_power_tb needs +mode=0 or +mode=1 and +vcd=FILE");

        half_period = mode_setting ? SLOW_HALF_PERIOD : FAST_HALF_PERIOD;
        mode        = mode_setting[0];
        din         = FIRST_WORD;
        rst_n       = 1'b0;
        fork
            forever #(half_period) clk = ~clk;
        join_none

        repeat (3) @(negedge clk);
        #(half_period / 2);
        rst_n = 1'b1;

        // The window runs from mid cycle 23 over whole conversions
        wait (conversions == WARMUP_CONVERSIONS && cycle == 23);
        @(negedge clk);
        $dumpfile(vcd_file);
        $dumpvars(2, dut);
        repeat (24 * WINDOW_CONVERSIONS) @(negedge clk);
        $dumpflush;

        if (errors != 0 || conversions != WARMUP_CONVERSIONS + WINDOW_CONVERSIONS)
            $fatal(1, "gate-level sequencer failed %0d checks in %0d conversions",
                   errors, conversions);
        $finish;
    end

endmodule
