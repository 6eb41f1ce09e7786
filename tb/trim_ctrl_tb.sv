// ---------------------------------------------------------------------------
// trim_ctrl_tb.sv    self-checking testbench for the trim controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_ctrl_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real LSB_VOLTS        = 0.4e-3;
    localparam int  DONE_LIMIT       = 28;
    localparam int  TIMEOUT          = 40;
    localparam int  HOLD_CLOCKS      = 50;
    localparam int  TRIALS           = 12;
    localparam int  REPORT_LIMIT     = 25;
    localparam int  MAX_CLOCKS       = 200000;

    // Comparator offsets swept, in LSB. Up to 2.5 LSB the code must be within
    // one LSB of ideal over the whole range. At larger offsets this holds only
    // where neither pass saturates, and only there is it checked.
    localparam int  OFFSET_COUNT     = 9;
    localparam real COMPARATOR_LIMIT = 2.5;
    real comparator_offsets [OFFSET_COUNT] = '{0.0, 0.41, -0.41, 1.27, -1.27,
                                               2.45, -2.45, 5.3, -5.3};

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim_start = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] dac;
    logic       swap;
    logic       strobe;
    logic       trim_done;
    logic [5:0] code;

    trim_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .comp       (comp),
        .dac        (dac),
        .swap       (swap),
        .strobe     (strobe),
        .trim_done  (trim_done),
        .code       (code)
    );

    // Clock starts at 20 ns so the reset can be checked before any edge.
    initial begin
        #20;
        forever #5 clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Analog model
    // ------------------------------------------------------------------------

    real offset_volts     = 0.0;
    real comparator_volts = 0.0;

    function automatic real output_offset(input int dac_code);
        return offset_volts - (dac_code - 31.5) * LSB_VOLTS;
    endfunction

    function automatic logic comparator(input int dac_code, input logic swapped);
        real sensed;
        sensed = swapped ? -output_offset(dac_code) : output_offset(dac_code);
        return (sensed + comparator_volts) > 0.0;
    endfunction

    // The comparator latch resets while strobe is low and decides on its
    // rising edge.
    always @(posedge strobe) comp = comparator(dac, swap);
    always @(negedge strobe) comp = 1'b0;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures     = 0;
    int held_failures = 0;
    int searches     = 0;
    int checked      = 0;
    int max_cycles   = 0;
    int worst_error  = 0;
    real bias_sum    = 0.0;
    int bias_count   = 0;
    bit monitor_on   = 1'b0;

    bit unknown_dac, unknown_swap, unknown_strobe, unknown_done, unknown_code;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic check_known();
        if ($isunknown(dac))       unknown_dac    = 1'b1;
        if ($isunknown(swap))      unknown_swap   = 1'b1;
        if ($isunknown(strobe))    unknown_strobe = 1'b1;
        if ($isunknown(trim_done)) unknown_done   = 1'b1;
        if ($isunknown(code))      unknown_code   = 1'b1;
    endtask

    task automatic check_reset_values(input string where);
        check_known();
        if (dac !== 6'd32 || code !== 6'd32 || swap !== 1'b0 ||
            strobe !== 1'b0 || trim_done !== 1'b0)
            fail($sformatf("%s: dac %0d code %0d swap %b strobe %b done %b, reset values expected",
                           where, dac, code, swap, strobe, trim_done));
    endtask

    always @(negedge clk) if (monitor_on) check_known();

    // ------------------------------------------------------------------------
    // Strobe monitor
    // ------------------------------------------------------------------------

    // Every strobe is logged with the trial it evaluated. The trial (dac and
    // swap, or the start edge when the first trial repeats the old code) must
    // have been applied exactly 15 ns earlier, the strobe must rise
    // 5 ns before a clock rising edge, and it must be 10 ns wide.
    realtime trial_time  = 0;
    realtime clock_rise  = 0;
    realtime strobe_rise = 0;
    int      strobe_count = 0;
    int      strobe_dac  [64];
    logic    strobe_swap [64];

    always @(dac or swap) trial_time = $realtime;
    always @(posedge clk) clock_rise = $realtime;

    always @(posedge strobe) begin
        strobe_rise = $realtime;
        if (strobe_count < 64) begin
            strobe_dac[strobe_count]  = dac;
            strobe_swap[strobe_count] = swap;
        end
        strobe_count++;
        if ($realtime - trial_time != 15.0)
            fail($sformatf("strobe rose %0.3f ns after the trial, 15 ns expected",
                           $realtime - trial_time));
        if ($realtime - clock_rise != 5.0)
            fail($sformatf("strobe rose %0.3f ns after a clock edge, 5 ns expected",
                           $realtime - clock_rise));
    end

    always @(negedge strobe) begin
        if (rst_n === 1'b1 && $realtime - strobe_rise != 10.0)
            fail($sformatf("strobe high for %0.3f ns, 10 ns expected",
                           $realtime - strobe_rise));
    end

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------

    int trials [TRIALS];

    task automatic reference(output int first, output int second);
        int result;
        int trial;
        logic keep;
        for (int pass = 0; pass < 2; pass++) begin
            result = 0;
            for (int bit_index = 5; bit_index >= 0; bit_index--) begin
                trial = result | (1 << bit_index);
                trials[pass * 6 + 5 - bit_index] = trial;
                keep = comparator(trial, pass[0]) ^ pass[0];
                if (keep) result = trial;
            end
            if (pass == 0) first = result;
            else second = result;
        end
    endtask

    function automatic int ideal_code(input real offset_lsb);
        real target;
        target = offset_lsb + 31.5;
        if (target < 0.0) return 0;
        if (target > 63.0) return 63;
        return int'(target);
    endfunction

    // ------------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------------

    // hold_start keeps trim_start high until done and 50 clocks beyond, as a
    // tester may. poke_midway adds a low-high edge of trim_start mid-search.
    task automatic run_search(input real offset_lsb, input real comparator_lsb,
                              input bit hold_start, input bit poke_midway);
        int first, second, expected, ideal, error;
        int cycles;
        int hold;
        logic [5:0] result;
        bit finished;
        real target;

        offset_volts     = offset_lsb * LSB_VOLTS;
        comparator_volts = comparator_lsb * LSB_VOLTS;
        reference(first, second);
        expected = (first + second + 1) >> 1;
        ideal    = ideal_code(offset_lsb);
        target   = offset_lsb + 31.5;
        searches++;

        // Start edge
        @(negedge clk) trim_start = 1'b0;
        @(negedge clk) trim_start = 1'b1;
        @(posedge clk);
        strobe_count = 0;
        trial_time   = $realtime;
        #1;
        if (trim_done !== 1'b0 || dac !== 6'd32 || swap !== 1'b0)
            fail($sformatf("after the start edge: done %b dac %0d swap %b",
                           trim_done, dac, swap));

        // Search
        cycles   = 0;
        finished = 1'b0;
        while (!finished && cycles < TIMEOUT) begin
            @(negedge clk);
            if (!hold_start && cycles == 0) trim_start = 1'b0;
            if (poke_midway && cycles == 8) trim_start = 1'b0;
            if (poke_midway && cycles == 10) trim_start = 1'b1;
            @(posedge clk);
            cycles++;
            #1 finished = (trim_done === 1'b1);
        end

        if (!finished) begin
            fail($sformatf("offset %0.3f lsb: no done within %0d clocks", offset_lsb, TIMEOUT));
            return;
        end
        if (cycles > DONE_LIMIT)
            fail($sformatf("offset %0.3f lsb: done after %0d clocks", offset_lsb, cycles));
        if (cycles > max_cycles) max_cycles = cycles;

        // Result
        result = code;
        if (result !== expected[5:0])
            fail($sformatf("offset %0.3f lsb, comparator %0.2f lsb: code %0d, passes %0d and %0d give %0d",
                           offset_lsb, comparator_lsb, result, first, second, expected));
        if (dac !== result || swap !== 1'b0)
            fail($sformatf("after done: dac %0d code %0d swap %b", dac, result, swap));

        if ((comparator_lsb <= COMPARATOR_LIMIT && comparator_lsb >= -COMPARATOR_LIMIT) ||
            (target - $abs(comparator_lsb) > 0.0 && target + $abs(comparator_lsb) <= 64.0)) begin
            checked++;
            error = int'(result) - ideal;
            if (error < 0) error = -error;
            if (error > worst_error) worst_error = error;
            if (error > 1)
                fail($sformatf("offset %0.3f lsb, comparator %0.2f lsb: code %0d, ideal %0d",
                               offset_lsb, comparator_lsb, result, ideal));
        end
        if (comparator_lsb == 0.0 && target > 0.5 && target < 62.5) begin
            bias_sum += result - target;
            bias_count++;
        end

        // Trial sequence
        if (strobe_count != TRIALS)
            fail($sformatf("offset %0.3f lsb: %0d strobes, 12 expected", offset_lsb, strobe_count));
        else
            for (int k = 0; k < TRIALS; k++)
                if (strobe_dac[k] != trials[k] || strobe_swap[k] !== (k >= 6))
                    fail($sformatf("offset %0.3f lsb: strobe %0d saw dac %0d swap %b, trial %0d swap %b expected",
                                   offset_lsb, k, strobe_dac[k], strobe_swap[k], trials[k], k >= 6));

        // Idle after done, with trim_start possibly still high
        hold = (hold_start || poke_midway) ? HOLD_CLOCKS : 2;
        repeat (hold) begin
            @(posedge clk);
            #1;
            if (trim_done !== 1'b1 || code !== result || dac !== result ||
                swap !== 1'b0 || strobe !== 1'b0) begin
                fail($sformatf("offset %0.3f lsb: result did not hold (done %b code %0d dac %0d)",
                               offset_lsb, trim_done, code, dac));
                if (hold_start) held_failures++;
                break;
            end
        end
        if (strobe_count != TRIALS) begin
            fail($sformatf("offset %0.3f lsb: %0d strobes after the hold", offset_lsb, strobe_count));
            if (hold_start) held_failures++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset in the middle of a search
    // ------------------------------------------------------------------------

    task automatic reset_mid_search();
        int waited;
        offset_volts     = 7.3 * LSB_VOLTS;
        comparator_volts = 0.0;
        @(negedge clk) trim_start = 1'b0;
        @(negedge clk) trim_start = 1'b1;
        repeat (9) @(posedge clk);

        // Asserted while the strobe is high, between clock edges
        waited = 0;
        while (strobe !== 1'b1 && waited < 4) begin
            @(negedge clk);
            #0.1 waited++;
        end
        if (strobe !== 1'b1) fail("no strobe within a search");
        #2 rst_n = 1'b0;
        #0.5 check_reset_values("reset mid-search");

        // trim_start stays high through the reset, so no search may follow
        @(negedge clk);
        @(negedge clk) rst_n = 1'b1;
        strobe_count = 0;
        repeat (10) @(posedge clk);
        #1;
        check_reset_values("trim_start high after reset");
        if (strobe_count != 0)
            fail("a search started after reset without a trim_start edge");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int index;
        real offset_lsb;

        // Reset before any clock edge, with trim_start already high
        trim_start = 1'b1;
        #1 rst_n = 1'b0;
        #1 check_reset_values("reset before the first clock edge");
        monitor_on = 1'b1;

        @(posedge clk);
        #1 check_reset_values("reset with the clock running");
        @(negedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 check_reset_values("idle after reset");
        if (strobe_count != 0)
            fail("a search started after reset without a trim_start edge");

        // Offset sweep over both range ends and beyond
        index = 0;
        for (int c = 0; c < OFFSET_COUNT; c++) begin
            for (offset_lsb = -36.013; offset_lsb < 36.2; offset_lsb += 0.37) begin
                run_search(offset_lsb, comparator_offsets[c], index % 5 == 0, index % 7 == 3);
                index++;
            end
        end

        // Far beyond both range ends
        run_search(-100.0, 0.0, 1'b0, 1'b0);
        run_search(100.0, 0.0, 1'b0, 1'b0);
        run_search(-100.0, 2.0, 1'b1, 1'b0);
        run_search(100.0, -2.0, 1'b1, 1'b0);

        // Reset mid-search, then one more search from the new edge
        reset_mid_search();
        run_search(-11.77, 1.1, 1'b1, 1'b1);

        report();
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    task automatic report();
        $display("searches %0d, longest %0d clocks", searches, max_cycles);
        $display("checked against the ideal code %0d, worst error %0d lsb", checked, worst_error);
        if (bias_count > 0)
            $display("mean of code - (offset / lsb + 31.5) at zero comparator offset %0.3f lsb",
                     bias_sum / bias_count);
        $display("failures = %0d", failures);
        $display("held_start_failures = %0d", held_failures);
        $display("unknown_outputs = %0d", int'(unknown_dac) + int'(unknown_swap) +
                 int'(unknown_strobe) + int'(unknown_done) + int'(unknown_code));
        $finish(0);
    endtask

    // A stalled sequence ends the run here rather than hanging it.
    int clocks = 0;
    always @(posedge clk) begin
        clocks++;
        if (clocks > MAX_CLOCKS) begin
            fail($sformatf("watchdog: sequence still running after %0d clocks", MAX_CLOCKS));
            report();
        end
    end

endmodule
