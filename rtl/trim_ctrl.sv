// ---------------------------------------------------------------------------
// trim_ctrl.sv    two-pass successive-approximation offset trim controller
// ---------------------------------------------------------------------------

// d_cosim loads this module into Icarus, which needs a timescale.
`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       comp,
    input  logic       fuse_sel,
    input  logic [5:0] fuse_code,
    input  logic [5:0] fuse_code_low,
    input  logic       gain,
    output logic [5:0] dac,
    output logic       half,
    output logic       swap,
    output logic       strobe,
    output logic       trim_done,
    output logic [5:0] code
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [2:0] LSB_BIT  = 3'd0;
    localparam logic [2:0] MSB_BIT  = 3'd5;

    // Synchronisers
    logic       reset_meta;
    logic       reset_n;
    logic       start_meta;
    logic       start_sync;
    logic       start_last;
    logic       start_pulse;

    // State
    logic       busy;
    logic       strobe_cycle;
    logic [2:0] bit_index;
    logic [5:0] first_code;
    logic [5:0] search_dac;
    logic       search_half;

    // Decision logic
    logic [5:0] bit_mask;
    logic       keep;
    logic [5:0] decided;
    logic [6:0] code_sum;
    logic [5:0] mean_code;

    // Fuse multiplexer
    logic [5:0] fused_code;

    // In the second pass the comparator inputs are exchanged, so comp = 0
    // means the output offset is still positive.
    always_comb begin
        bit_mask = 6'd1 << bit_index;
        keep     = comp ^ swap;
        decided  = keep ? search_dac : (search_dac & ~bit_mask);
        code_sum = {1'b0, first_code} + {1'b0, decided} + 7'd1;
    end

    assign mean_code = code_sum[6:1];

    // Reset synchroniser
    // rst_n clears the controller at once, with no clock, and its release
    // reaches the registers two rising edges later, clear of any edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Start synchroniser and edge detector
    // trim_start comes from the tester at any phase of the clock, so only
    // start_meta samples it and the search starts from the registered pulse.
    // rst_n sets the chain as if trim_start had long been high, so that a
    // start held high through a reset is not an edge. The chain is released
    // by rst_n, not reset_n, so that a start raised just after the release
    // is still seen, and only start_meta, the first synchroniser flop, can
    // change at that release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta  <= 1'b1;
            start_sync  <= 1'b1;
            start_last  <= 1'b1;
            start_pulse <= 1'b0;
        end else begin
            start_meta  <= trim_start;
            start_sync  <= start_meta;
            start_last  <= start_sync;
            start_pulse <= start_sync & ~start_last;
        end
    end

    // Search sequencer
    // Each trial is held for two clocks. The first lets the DAC settle, and
    // comp is taken at the end of the second, after the strobe half cycle.
    // The half cell sits on the other input during the first pass only, so its
    // trials run half a code low and the mean of the passes centres on the
    // null. search_half is a register of its own, because a gate of busy and
    // swap would glitch when both fall together at the end of the search.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy         <= 1'b0;
            strobe_cycle <= 1'b0;
            bit_index    <= MSB_BIT;
            first_code   <= MID_CODE;
            search_dac   <= MID_CODE;
            search_half  <= 1'b1;
            swap         <= 1'b0;
            trim_done    <= 1'b0;
            code         <= MID_CODE;
        end else begin
            if (!busy) begin
                if (start_pulse) begin
                    busy         <= 1'b1;
                    strobe_cycle <= 1'b0;
                    bit_index    <= MSB_BIT;
                    search_dac   <= MID_CODE;
                    search_half  <= 1'b0;
                    swap         <= 1'b0;
                    trim_done    <= 1'b0;
                end
            end else begin
                strobe_cycle <= ~strobe_cycle;

                if (strobe_cycle) begin
                    if (bit_index != LSB_BIT) begin
                        bit_index  <= bit_index - 3'd1;
                        search_dac <= decided | (bit_mask >> 1);
                    end else if (!swap) begin
                        first_code  <= decided;
                        bit_index   <= MSB_BIT;
                        search_dac  <= MID_CODE;
                        search_half <= 1'b1;
                        swap        <= 1'b1;
                    end else begin
                        busy       <= 1'b0;
                        search_dac <= mean_code;
                        code       <= mean_code;
                        swap       <= 1'b0;
                        trim_done  <= 1'b1;
                    end
                end
            end
        end
    end

    // Fuse multiplexer
    // In the field there is no tester clock, so the fused code of the mode
    // that gain selects must reach the DAC through gates alone, whatever the
    // clock, the reset and the search are doing. Both codes were found with
    // the half cell on its final side, so half is held there.
    assign fused_code = gain ? fuse_code : fuse_code_low;
    assign dac        = fuse_sel ? fused_code : search_dac;
    assign half       = fuse_sel | search_half;

    // Comparator strobe
    // Launched on the falling edge so that it rises 15 ns after the trial
    // code and 5 ns before comp is sampled.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            strobe <= 1'b0;
        end else begin
            strobe <= busy & strobe_cycle;
        end
    end

endmodule
