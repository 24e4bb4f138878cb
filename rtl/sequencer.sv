// =============================================================================
// sequencer.sv
// Conversion sequencer of the kavringtune DAC
// =============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic [9:0] din,
    output logic       sync,
    output logic       data_bit,
    output logic       conv_a,
    output logic       conv_b,
    output logic       rstacc,
    output logic       xfer,
    output logic       lowbias
);

    localparam logic [4:0] LAST_CYCLE  = 5'd23;
    localparam logic [4:0] LAST_BIT    = 5'd9;
    localparam logic [4:0] LAST_GATED  = 5'd10;
    localparam logic [4:0] XFER_CYCLE  = 5'd18;

    logic [4:0] count;
    logic [4:0] count_next;
    logic       start;
    logic       pair;
    logic       pair_next;
    logic       converting;
    logic [8:0] shift;
    logic       gate_enable;
    logic       gated_clock;
    logic       mode_meta;
    logic       mode_sync;
    logic       cut;

    // -------------------------------------------------------------------------
    // Cycle counter
    // -------------------------------------------------------------------------

    assign start      = (count == LAST_CYCLE);
    assign count_next = start ? 5'd0 : count + 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= LAST_CYCLE;
        else
            count <= count_next;
    end

    // -------------------------------------------------------------------------
    // Gated clock
    // -------------------------------------------------------------------------

    // The gated clock pulses in cycles 0 to 10 only. Every register that
    // holds its value from the edge into cycle 11 to the edge into cycle 23
    // runs on it to save clock power, and the counter, the MODE synchroniser
    // and xfer stay on clk.
    assign gate_enable = (count_next <= LAST_GATED);

    sequencer_clock_gate clock_gate (
        .clk       (clk),
        .enable    (gate_enable),
        .gated_clk (gated_clock)
    );

    // -------------------------------------------------------------------------
    // Pair select and phase requests
    // -------------------------------------------------------------------------

    // pair is the converting pair of the current conversion (0 = A, 1 = B).
    // It changes at the cycle 0 edge, sync and rstacc are high in cycle 0
    // alone, and conv_a and conv_b are low from cycle 10 on.
    assign pair_next  = start ? ~pair : pair;
    assign converting = (count_next <= LAST_BIT);

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            pair   <= 1'b0;
            sync   <= 1'b0;
            rstacc <= 1'b0;
            conv_a <= 1'b0;
            conv_b <= 1'b0;
        end else begin
            pair   <= pair_next;
            sync   <= start;
            rstacc <= start;
            conv_a <= converting & ~pair_next;
            conv_b <= converting & pair_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            xfer <= 1'b0;
        else if (count_next == XFER_CYCLE)
            xfer <= pair;
    end

    // -------------------------------------------------------------------------
    // Data shift register
    // -------------------------------------------------------------------------

    // Bit 0 goes straight from din to data_bit at the cycle 0 edge, and the
    // edge into cycle 10 clears it.
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            data_bit <= 1'b0;
            shift    <= '0;
        end else if (start) begin
            data_bit <= din[0];
            shift    <= din[9:1];
        end else begin
            data_bit <= shift[0];
            shift    <= {1'b0, shift[8:1]};
        end
    end

    // -------------------------------------------------------------------------
    // Bias cut
    // -------------------------------------------------------------------------

    // The cut waits for cycle 0 of a synchronised MODE, but a falling MODE
    // restores the bias at once through the raw pin. cut changes only at the
    // cycle 0 edge, so it runs on the gated clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_meta <= 1'b0;
            mode_sync <= 1'b0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
        end
    end

    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n)
            cut <= 1'b0;
        else if (start)
            cut <= mode_sync;
    end

    assign lowbias = cut & mode;

endmodule

// =============================================================================
// Latch-based clock gate
// =============================================================================

module sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SKY130_FD_SC_HD
    // The fourfold gate drives its fifteen registers without a clock tree.
    sky130_fd_sc_hd__dlclkp_4 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
