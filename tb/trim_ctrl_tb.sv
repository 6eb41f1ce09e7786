// ---------------------------------------------------------------------------
// trim_ctrl_tb.sv    self-checking testbench for the trim controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_ctrl_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real LSB_VOLTS_HIGH     = 4.2e-3;
    localparam real LSB_VOLTS_LOW      = 0.85e-3;
    localparam real PERIOD             = 10.0;
    localparam int  DONE_EDGE          = 28;
    localparam int  START_LIMIT        = 8;
    localparam int  TIMEOUT            = 40;
    localparam int  HOLD_CLOCKS        = 50;
    localparam int  TRIALS             = 12;
    localparam int  REPORT_LIMIT       = 25;
    localparam int  MAX_CLOCKS         = 800000;

    // Residual bounds in codes
    localparam real CENTRED_LIMIT      = 0.5;
    localparam real OFFSET_LIMIT       = 0.75;
    localparam real NOISY_LIMIT        = 1.25;
    localparam real IDEAL_LIMIT        = 1.0;
    localparam real SLACK              = 1.0e-9;

    // Decision noise in codes rms, an estimate from .noise of the output
    // noise within the preamplifier's band, 0.83 mV against 4.2 mV a code
    // at slow_hot, the worst corner. The low-gain mode has no noise figure
    // yet, so it draws the same noise in codes.
    localparam real DECISION_NOISE_LSB = 0.20;
    localparam int  NOISE_SCALE        = 1000000;

    // Coarse sweep of the null code, past both range ends
    localparam real COARSE_FIRST       = -4.513;
    localparam real COARSE_LAST        = 67.7;
    localparam real COARSE_STEP        = 0.37;
    localparam int  COARSE_COUNT       = 9;
    real coarse_offsets [COARSE_COUNT] = '{0.0, 0.41, -0.41, 1.27, -1.27,
                                           2.45, -2.45, 5.3, -5.3};

    // Fine sweep in eighth-code steps, about mid-scale and at both ends
    localparam int  WINDOW_COUNT       = 3;
    localparam int  FINE_COUNT         = 11;
    localparam real FINE_RANGE         = 2.0;
    real window_first [WINDOW_COUNT]   = '{26.0, 0.0, 59.0};
    int  window_steps [WINDOW_COUNT]   = '{96, 32, 32};
    real fine_offsets [FINE_COUNT]     = '{0.0, 0.25, -0.25, 0.5, -0.5, 1.0, -1.0,
                                           1.5, -1.5, 2.0, -2.0};

    // Fused codes, each applied and then replaced by its complement
    localparam int  FUSE_COUNT         = 8;
    logic [5:0] fuse_codes [FUSE_COUNT] = '{6'd0, 6'd63, 6'd1, 6'd62, 6'd21, 6'd42,
                                           6'd32, 6'd31};

    // Each fused code stays at a code of its own while fuse_sel is low, so a
    // leak of the fuse inputs into dac or half shows in every search.
    localparam logic [5:0] FUSE_IDLE_CODE     = 6'd45;
    localparam logic [5:0] FUSE_IDLE_LOW_CODE = 6'd22;

    // Every change in a fuse sweep is checked this long after it, in ns
    localparam real FUSE_STEP          = 0.03;

    // Tester input phases
    // The clock period is cut into one slot for each case. Case k moves each
    // tester input in slot k times that move's stride, at a seeded point of
    // the slot, so every move sweeps the whole period. The strides share no
    // factor with the case count.
    localparam int  PHASE_CASES        = 200;
    localparam int  PHASE_SEED         = 2213;
    localparam int  SLOT_PS            = 10000 / PHASE_CASES;
    localparam real PHASE_NULL_FIRST   = 3.3;
    localparam real PHASE_NULL_STEP    = 2.71;
    localparam real PHASE_NULL_SPAN    = 57.0;
    localparam real RETRIM_NULL_SHIFT  = 28.4;

    localparam int  RELEASE_STRIDE     = 1;
    localparam int  START_STRIDE       = 77;
    localparam int  FALL_STRIDE        = 129;
    localparam int  RETRIM_STRIDE      = 133;
    localparam int  RETRIM_FALL_STRIDE = 89;
    localparam int  SHORT_RESET_STRIDE = 43;
    localparam int  SHORT_FALL_STRIDE  = 151;

    // A register whose data or reset release moves within this window of
    // its clock edge takes either value at random. The window is wider than
    // the slowest setup, hold, recovery and removal of the kit's flip-flops.
    localparam real WINDOW_BEFORE      = 0.5;
    localparam real WINDOW_AFTER       = 0.5;
    localparam int  CAPTURE_SEED       = 4057;

    // Shortest high or low time of TRIM_START, one period plus this window
    // in place of the setup and hold
    localparam real SHORTEST_LEVEL     = PERIOD + WINDOW_BEFORE + WINDOW_AFTER;

    // Start chain cases, one for each state of its four flops
    localparam int  CHAIN_STATES       = 16;
    localparam int  CHAIN_WATCH        = 40;
    localparam real CHAIN_NULL_FIRST   = 5.7;
    localparam real CHAIN_NULL_STEP    = 3.3;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim_start = 1'b0;
    logic       comp = 1'b0;
    logic       fuse_sel = 1'b0;
    logic [5:0] fuse_code = FUSE_IDLE_CODE;
    logic [5:0] fuse_code_low = FUSE_IDLE_LOW_CODE;
    logic       gain = 1'b1;
    logic [5:0] dac;
    logic       half;
    logic       swap;
    logic       strobe;
    logic       trim_done;
    logic [5:0] code;

    trim_ctrl dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .trim_start    (trim_start),
        .comp          (comp),
        .fuse_sel      (fuse_sel),
        .fuse_code     (fuse_code),
        .fuse_code_low (fuse_code_low),
        .gain          (gain),
        .dac           (dac),
        .half          (half),
        .swap          (swap),
        .strobe        (strobe),
        .trim_done     (trim_done),
        .code          (code)
    );

    // Clock starts at 20 ns so the reset can be checked before any edge.
    // clock_on stops it at its present level, as in the field.
    bit clock_on    = 1'b1;
    int clock_edges = 0;

    initial begin
        #20;
        forever begin
            #5;
            if (clock_on) clk = ~clk;
        end
    end

    always @(clk) clock_edges++;

    // ------------------------------------------------------------------------
    // Analog model
    // ------------------------------------------------------------------------

    // null_code is the real-valued code at which the output is zero with the
    // half cell on its final side. With half low the output sits half a code
    // higher, so first-pass trials read half a code low. A code moves the
    // output less in the low-gain mode, where the DAC is unchanged.
    real    null_code        = 31.5;
    real    comparator_codes = 0.0;
    real    comparator_volts = 0.0;
    bit     decision_noise   = 1'b0;
    integer noise_seed       = 1;
    real    noise_volts      = 0.0;

    logic   decisions [64];
    int     decision_count   = 0;

    function automatic real lsb_volts();
        return gain ? LSB_VOLTS_HIGH : LSB_VOLTS_LOW;
    endfunction

    function automatic real output_offset(input int dac_code, input logic half_state);
        return lsb_volts() * (null_code - dac_code + (half_state ? 0.0 : 0.5));
    endfunction

    function automatic real sensed(input int dac_code, input logic half_state,
                                   input logic swapped);
        real offset;
        offset = output_offset(dac_code, half_state);
        return (swapped ? -offset : offset) + comparator_volts;
    endfunction

    // The comparator latch resets while strobe is low and decides on its
    // rising edge.
    always @(posedge strobe) begin
        noise_volts = 0.0;
        if (decision_noise)
            noise_volts = DECISION_NOISE_LSB * lsb_volts() *
                          real'($dist_normal(noise_seed, 0, NOISE_SCALE)) / NOISE_SCALE;
        comp = (sensed(dac, half, swap) + noise_volts) > 0.0;
        if (decision_count < 64) decisions[decision_count] = comp;
        decision_count++;
    end

    always @(negedge strobe) comp = 1'b0;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int  failures         = 0;
    int  phase_failures   = 0;
    int  side_failures    = 0;
    int  busy_done        = 0;
    int  done_misses      = 0;
    int  held_failures    = 0;
    int  chain_failures   = 0;
    int  chain_cases      = 0;
    int  chain_starts [4] = '{0, 0, 0, 0};
    int  fuse_failures    = 0;
    int  fuse_checks      = 0;
    int  fuse_cases       = 0;
    int  searches         = 0;
    int  low_searches     = 0;
    int  phase_count      = 0;
    int  max_cycles       = 0;
    bit  monitor_on       = 1'b0;

    // Edges by which the capture of the tester inputs moved the last judged
    // rise of trim_start, -1 where an edge before the rise took it and 1
    // where the first edge after it missed it
    int  start_shift      = 0;

    int  reach_count      = 0;
    int  range_end_count  = 0;
    real worst_centred    = 0.0;
    real worst_offset     = 0.0;
    real worst_range_end  = 0.0;
    real centred_sum      = 0.0;
    int  centred_count    = 0;

    int  noisy_count      = 0;
    int  noisy_past       = 0;
    int  noisy_end_count  = 0;
    real worst_noisy      = 0.0;
    real worst_noisy_end  = 0.0;

    bit unknown_dac, unknown_half, unknown_swap, unknown_strobe, unknown_done, unknown_code;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic check_known();
        if ($isunknown(dac))       unknown_dac    = 1'b1;
        if ($isunknown(half))      unknown_half   = 1'b1;
        if ($isunknown(swap))      unknown_swap   = 1'b1;
        if ($isunknown(strobe))    unknown_strobe = 1'b1;
        if ($isunknown(trim_done)) unknown_done   = 1'b1;
        if ($isunknown(code))      unknown_code   = 1'b1;
    endtask

    task automatic check_reset_values(input string where);
        check_known();
        if (dac !== 6'd32 || code !== 6'd32 || half !== 1'b1 || swap !== 1'b0 ||
            strobe !== 1'b0 || trim_done !== 1'b0)
            fail($sformatf("%s: dac %0d code %0d half %b swap %b strobe %b done %b, reset values expected",
                           where, dac, code, half, swap, strobe, trim_done));
    endtask

    always @(negedge clk) if (monitor_on) check_known();

    // ------------------------------------------------------------------------
    // Strobe monitor
    // ------------------------------------------------------------------------

    // Every strobe is logged with the trial it evaluated. The trial (dac, half
    // and swap) must have been applied exactly 15 ns earlier, the strobe must
    // rise 5 ns before a clock rising edge, and it must be 10 ns wide. half
    // falls on the start edge, so the first trial is timed from there even
    // when dac repeats the old code.
    // A fused code on dac also moves trial_time, so searches with fuse_sel
    // pulses clear trial_timing_on and leave the 15 ns check to the others.
    realtime trial_time      = 0;
    realtime clock_rise      = 0;
    realtime strobe_rise     = 0;
    bit      trial_timing_on = 1'b1;
    int      strobe_count    = 0;
    int      strobe_dac  [64];
    logic    strobe_half [64];
    logic    strobe_swap [64];
    logic    strobe_fuse [64];

    always @(dac or half or swap) trial_time = $realtime;
    always @(posedge clk) clock_rise = $realtime;

    always @(posedge strobe) begin
        strobe_rise = $realtime;
        if (strobe_count < 64) begin
            strobe_dac[strobe_count]  = dac;
            strobe_half[strobe_count] = half;
            strobe_swap[strobe_count] = swap;
            strobe_fuse[strobe_count] = fuse_sel;
        end
        strobe_count++;
        if (trial_timing_on && $realtime - trial_time != 15.0)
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

    // The half cell leaves its final side for the first pass and returns
    // with the cross switch, so at every strobe half equals swap unless a
    // fused code holds it. A strobe also means a search is running, so
    // trim_done must be low.
    always @(posedge strobe) begin
        if (!fuse_sel && half !== swap) begin
            side_failures++;
            fail($sformatf("strobe with half %b and swap %b, the half cell on the wrong side",
                           half, swap));
        end
        if (trim_done !== 1'b0) begin
            busy_done++;
            fail($sformatf("strobe with trim_done %b, high during a search", trim_done));
        end
    end

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------

    // Without decision noise the reference asks the model. With it, the
    // reference replays the decisions the comparator took, which fixes the
    // trials and pass codes the controller must have produced.
    int trials [TRIALS];

    task automatic reference(input bit replay, output int first, output int second);
        int result;
        int trial;
        int index;
        logic decision;
        for (int pass = 0; pass < 2; pass++) begin
            result = 0;
            for (int bit_index = 5; bit_index >= 0; bit_index--) begin
                index = pass * 6 + 5 - bit_index;
                trial = result | (1 << bit_index);
                trials[index] = trial;
                if (replay)
                    decision = decisions[index];
                else
                    decision = sensed(trial, pass[0], pass[0]) > 0.0;
                if (decision ^ pass[0]) result = trial;
            end
            if (pass == 0) first = result;
            else second = result;
        end
    endtask

    // Pass codes of the noiseless model on an unbounded DAC. A code outside
    // 0 to 63 means that pass is held at a range end.
    function automatic int unbounded_first();
        return int'($ceil(null_code + 0.5 + comparator_codes)) - 1;
    endfunction

    function automatic int unbounded_second();
        return int'($floor(null_code - comparator_codes));
    endfunction

    function automatic int beyond_range(input int pass_code);
        if (pass_code < 0) return -pass_code;
        if (pass_code > 63) return pass_code - 63;
        return 0;
    endfunction

    function automatic int ideal_code();
        if (null_code < 0.5) return 0;
        if (null_code > 62.5) return 63;
        return int'($floor(null_code + 0.5));
    endfunction

    // ------------------------------------------------------------------------
    // Residual checks
    // ------------------------------------------------------------------------

    // A pass held at a range end loses the codes it could not reach, and the
    // mean half of them, so there the bound widens by half the held codes.
    // Where both passes are held at the same end the code must be that end.
    task automatic check_noiseless(input int result);
        int first, second, held;
        real residual, bound;

        first    = unbounded_first();
        second   = unbounded_second();
        held     = beyond_range(first) + beyond_range(second);
        residual = result - null_code;
        bound    = (comparator_codes == 0.0) ? CENTRED_LIMIT : OFFSET_LIMIT;

        if ((first < 0 && second < 0) || (first > 63 && second > 63)) begin
            range_end_count++;
            if (result != ((first < 0) ? 0 : 63))
                fail($sformatf("x %0.3f, comparator %0.2f: code %0d, the end code expected",
                               null_code, comparator_codes, result));
            return;
        end

        if ($abs(residual) > bound + held / 2.0 + SLACK)
            fail($sformatf("x %0.3f, comparator %0.2f: code %0d, residual %0.3f, bound %0.3f",
                           null_code, comparator_codes, result, residual, bound + held / 2.0));

        if (held > 0) begin
            range_end_count++;
            if (null_code >= 0.0 && null_code <= 63.0 && $abs(comparator_codes) <= FINE_RANGE &&
                $abs(residual) > worst_range_end)
                worst_range_end = $abs(residual);
            return;
        end

        // $abs of an int reads as unsigned in Icarus, so the difference is
        // taken as a real.
        reach_count++;
        if ($abs(real'(result - ideal_code())) > IDEAL_LIMIT)
            fail($sformatf("x %0.3f, comparator %0.2f: code %0d, ideal %0d",
                           null_code, comparator_codes, result, ideal_code()));
        if (comparator_codes == 0.0) begin
            if ($abs(residual) > worst_centred) worst_centred = $abs(residual);
            centred_sum += residual;
            centred_count++;
        end else if ($abs(residual) > worst_offset) begin
            worst_offset = $abs(residual);
        end
    endtask

    // With decision noise a pass within a code of a range end may be held
    // there by one unlucky decision, so those cases are checked only against
    // the replayed search.
    task automatic check_noisy(input int result);
        int first, second;
        real residual;

        first    = unbounded_first();
        second   = unbounded_second();
        residual = $abs(result - null_code);

        if (first < 1 || first > 62 || second < 1 || second > 62) begin
            noisy_end_count++;
            if (residual > worst_noisy_end) worst_noisy_end = residual;
            return;
        end

        noisy_count++;
        if (residual > worst_noisy) worst_noisy = residual;
        if (residual > OFFSET_LIMIT + SLACK) noisy_past++;
        if (residual > NOISY_LIMIT + SLACK)
            fail($sformatf("x %0.3f, comparator %0.2f, with decision noise: code %0d, residual %0.3f",
                           null_code, comparator_codes, result, residual));
    endtask

    // ------------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------------

    task automatic set_case(input real x, input real comparator_lsb);
        null_code        = x;
        comparator_codes = comparator_lsb;
        comparator_volts = comparator_lsb * lsb_volts();
        searches++;
        if (!gain) low_searches++;
    endtask

    // hold_start keeps trim_start high until done and 50 clocks beyond, as a
    // tester may. poke_midway adds a low-high edge of trim_start mid-search.
    task automatic run_search(input real x, input real comparator_lsb,
                              input bit hold_start, input bit poke_midway);
        set_case(x, comparator_lsb);
        start_shift = 0;
        @(negedge clk) trim_start = 1'b0;
        @(negedge clk) trim_start = 1'b1;
        judge_search(hold_start, poke_midway);
    endtask

    // Runs from a rising edge of trim_start to the end of the search and
    // judges it. Clocks count the rising edges from the start edge, the
    // first edge after it as one, and trim_done must rise on edge 28, or one
    // edge either side where the capture took the rise early or late.
    // trim_done ends the search only once it has been seen low, so a result
    // left high from the last search cannot end this one.
    task automatic judge_search(input bit hold_start, input bit poke_midway);
        int first, second, expected;
        int cycles;
        int hold;
        real x;
        logic [5:0] result;
        bit done_low;
        bit finished;

        x              = null_code;
        strobe_count   = 0;
        decision_count = 0;

        // Search
        cycles   = 0;
        done_low = 1'b0;
        finished = 1'b0;
        while (!finished && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
            #1;
            if (trim_done === 1'b0) done_low = 1'b1;
            finished = done_low && trim_done === 1'b1;
            if (!finished) begin
                @(negedge clk);
                if (!hold_start && cycles == 1) trim_start = 1'b0;
                if (poke_midway && cycles == 9) trim_start = 1'b0;
                if (poke_midway && cycles == 11) trim_start = 1'b1;
            end
        end

        if (!finished) begin
            done_misses++;
            fail($sformatf("x %0.3f: no done within %0d clocks of the start edge", x, TIMEOUT));
            return;
        end
        if (cycles != DONE_EDGE + start_shift) begin
            done_misses++;
            fail($sformatf("x %0.3f: done on edge %0d after the start edge, edge %0d expected",
                           x, cycles, DONE_EDGE + start_shift));
        end
        if (cycles > max_cycles) max_cycles = cycles;

        // Result
        reference(decision_noise, first, second);
        expected = (first + second + 1) >> 1;
        result   = code;
        if (result !== expected[5:0])
            fail($sformatf("x %0.3f, comparator %0.2f: code %0d, passes %0d and %0d give %0d",
                           x, comparator_codes, result, first, second, expected));
        if (dac !== result || half !== 1'b1 || swap !== 1'b0)
            fail($sformatf("after done: dac %0d code %0d half %b swap %b",
                           dac, result, half, swap));

        if (decision_noise) check_noisy(result);
        else check_noiseless(result);

        // Trial sequence
        if (strobe_count != TRIALS)
            fail($sformatf("x %0.3f: %0d strobes, 12 expected", x, strobe_count));
        else
            for (int k = 0; k < TRIALS; k++)
                if (strobe_dac[k] != trials[k] || strobe_half[k] !== (k >= 6) ||
                    strobe_swap[k] !== (k >= 6))
                    fail($sformatf("x %0.3f: strobe %0d saw dac %0d half %b swap %b, trial %0d half %b swap %b expected",
                                   x, k, strobe_dac[k], strobe_half[k], strobe_swap[k],
                                   trials[k], k >= 6, k >= 6));

        // Idle after done, with trim_start possibly still high
        hold = (hold_start || poke_midway) ? HOLD_CLOCKS : 2;
        repeat (hold) begin
            @(posedge clk);
            #1;
            if (trim_done !== 1'b1 || code !== result || dac !== result ||
                half !== 1'b1 || swap !== 1'b0 || strobe !== 1'b0) begin
                fail($sformatf("x %0.3f: result did not hold (done %b code %0d dac %0d half %b)",
                               x, trim_done, code, dac, half));
                if (hold_start) held_failures++;
                break;
            end
        end
        if (strobe_count != TRIALS) begin
            fail($sformatf("x %0.3f: %0d strobes after the hold", x, strobe_count));
            if (hold_start) held_failures++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset in the middle of a search
    // ------------------------------------------------------------------------

    task automatic reset_mid_search();
        int waited;
        int earlier;
        null_code        = 38.8;
        comparator_codes = 0.0;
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

        // trim_start stays high through the reset, so no search may follow.
        // This is a start chain case with CLK running.
        earlier = failures;
        chain_cases++;
        @(negedge clk);
        @(negedge clk) rst_n = 1'b1;
        strobe_count = 0;
        repeat (CHAIN_WATCH) @(posedge clk);
        #1;
        check_reset_values("trim_start high after reset");
        if (strobe_count != 0)
            fail("a search started after reset without a trim_start edge");
        if (failures != earlier) chain_failures++;
    endtask

    // ------------------------------------------------------------------------
    // Start chain through a reset
    // ------------------------------------------------------------------------

    // Icarus starts every flop at x, which hides the power-up state of the
    // start chain, so each of its 16 states is deposited just before RST_N
    // falls. TRIM_START stays low, or high from before the reset until after
    // the watch, and CLK is stopped or running while RST_N is low and
    // released. No search may start until TRIM_START rises, and that rise
    // must then start one.
    task automatic chain_case(input logic [3:0] state, input bit stopped, input logic level);
        int    earlier;
        string where;
        bit    started;

        earlier = failures;
        chain_cases++;
        where = $sformatf("start chain %b%b%b%b (start_meta to start_pulse), CLK %s in reset",
                          state[3], state[2], state[1], state[0], stopped ? "stopped" : "running");
        if (level) where = {where, ", TRIM_START high"};
        else where = {where, ", TRIM_START low"};

        // Level and state
        @(negedge clk) trim_start = level;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #1 if (stopped) clock_on = 1'b0;
        dut.start_meta  = state[3];
        dut.start_sync  = state[2];
        dut.start_last  = state[1];
        dut.start_pulse = state[0];

        // Reset
        #1 rst_n = 1'b0;
        #0.5 check_reset_values({where, ", in reset"});
        if (stopped) begin
            #20 rst_n = 1'b1;
            #20 check_reset_values({where, ", released"});
            #(7.5 - ($realtime - 5.0 * $floor($realtime / 5.0))) clock_on = 1'b1;
        end else begin
            repeat (3) @(posedge clk);
            @(negedge clk) rst_n = 1'b1;
        end

        // Watch for a search that no edge asked for
        strobe_count   = 0;
        decision_count = 0;
        started        = 1'b0;
        repeat (CHAIN_WATCH) begin
            @(posedge clk);
            #1;
            if (trim_done !== 1'b0 || code !== 6'd32 || dac !== 6'd32 || half !== 1'b1)
                started = 1'b1;
        end
        if (strobe_count != 0) started = 1'b1;
        if (started) begin
            chain_starts[2 * stopped + level]++;
            fail($sformatf("%s: a search with no TRIM_START edge, %0d strobes, done %b, code %0d",
                           where, strobe_count, trim_done, code));
        end

        // The first edge after the reset
        run_search(CHAIN_NULL_FIRST + CHAIN_NULL_STEP * state, 0.0, 1'b0, 1'b0);

        if (failures != earlier) chain_failures++;
    endtask

    // ------------------------------------------------------------------------
    // Capture of the tester inputs
    // ------------------------------------------------------------------------

    // Icarus takes an input that moves at a clock edge cleanly, where a
    // flip-flop may take either value. Each register that samples trim_start
    // or the release of rst_n straight from the pin therefore takes one of
    // the two at random whenever the pin moves within the window of its edge.
    // A move planned just after an edge is announced before that edge.
    // Rises and falls are announced apart, so that a fall planned at a rise
    // leaves the rise's own edges in its window.
    integer  capture_seed    = CAPTURE_SEED;
    realtime rise_moved      = -1.0e9;
    realtime fall_moved      = -1.0e9;
    realtime release_moved   = -1.0e9;
    int      start_hazards   = 0;
    int      release_hazards = 0;

    always @(posedge trim_start) rise_moved = $realtime;
    always @(negedge trim_start) fall_moved = $realtime;
    always @(posedge rst_n) release_moved = $realtime;

    function automatic bit near_edge(input realtime moved, input realtime rise);
        return moved >= rise - WINDOW_BEFORE && moved <= rise + WINDOW_AFTER;
    endfunction

    function automatic bit coin();
        return $random(capture_seed) & 1;
    endfunction

    // start_meta is the one register that samples trim_start. At the release
    // of rst_n reset_meta's data moves, and so does start_meta's where its
    // reset value differs from trim_start, so start_meta may keep that value
    // for one more edge. reset_n takes reset_meta, which is still low at that
    // edge, so it keeps its value. The controller's own assignments for the
    // edge are still pending after the #0, so dut.start_meta reads the value
    // from before the edge.
    always @(posedge clk) begin : capture
        realtime rise;
        bit      rising;
        rise = $realtime;

        // After the controller's own assignments for this edge
        #0;
        rising = near_edge(rise_moved, rise);
        if (rising || near_edge(fall_moved, rise)) begin
            start_hazards++;
            if (coin()) begin
                dut.start_meta <= ~trim_start;
                if (rising) start_shift = trim_start ? 1 : -1;
            end
        end
        if (near_edge(release_moved, rise)) begin
            release_hazards++;
            dut.reset_meta <= coin();
            if (dut.start_meta !== trim_start && coin())
                dut.start_meta <= dut.start_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Tester input phases
    // ------------------------------------------------------------------------

    integer phase_seed = PHASE_SEED;

    // A seeded point within one slot of the clock period, never on an edge
    function automatic real slot_phase(input int slot);
        return (slot * SLOT_PS + $dist_uniform(phase_seed, 1, SLOT_PS - 1)) / 1000.0;
    endfunction

    task automatic start_after(input real delay, input logic level);
        if (level) begin
            start_shift = 0;
            rise_moved  = $realtime + delay;
        end else begin
            fall_moved = $realtime + delay;
        end
        #(delay) trim_start = level;
    endtask

    task automatic start_at(input real phase, input logic level);
        @(negedge clk);
        start_after(PERIOD / 2.0 + phase, level);
    endtask

    task automatic release_at(input real phase);
        @(negedge clk);
        release_moved = $realtime + PERIOD / 2.0 + phase;
        #(PERIOD / 2.0 + phase) rst_n = 1'b1;
    endtask

    function automatic real case_phase(input int k, input int stride);
        return slot_phase((k * stride) % PHASE_CASES);
    endfunction

    function automatic real phase_null(input real x);
        return x - PHASE_NULL_SPAN * $floor((x - PHASE_NULL_FIRST) / PHASE_NULL_SPAN);
    endfunction

    // TRIM_START rises at a phase, stays high through the search and falls
    // at another phase, after which the result must hold.
    task automatic phase_search(input int k, input real rise_phase, input real fall_phase);
        logic [5:0] result;
        start_at(rise_phase, 1'b1);
        judge_search(1'b1, 1'b0);
        result = code;

        start_at(fall_phase, 1'b0);
        repeat (4) @(posedge clk);
        #1;
        if (trim_done !== 1'b1 || code !== result || dac !== result || half !== 1'b1 ||
            strobe_count != TRIALS)
            fail($sformatf("phase case %0d: after trim_start fell done %b code %0d dac %0d half %b, %0d strobes",
                           k, trim_done, code, dac, half, strobe_count));
    endtask

    // RST_N is released at a phase of a rising edge and TRIM_START rises
    // within the second period after it, as the tester spaces them. A second
    // search follows without a reset, as a retrim does.
    task automatic phase_case(input int k);
        int earlier;
        earlier = failures;
        phase_count++;

        // Reset
        @(negedge clk);
        rst_n      = 1'b0;
        trim_start = 1'b0;
        #0.5 check_reset_values($sformatf("phase case %0d in reset", k));
        repeat (2) @(posedge clk);
        release_at(case_phase(k, RELEASE_STRIDE));

        // Search after the reset
        @(posedge clk);
        set_case(phase_null(PHASE_NULL_FIRST + k * PHASE_NULL_STEP), 0.0);
        phase_search(k, case_phase(k, START_STRIDE), case_phase(k, FALL_STRIDE));

        // Retrim
        set_case(phase_null(null_code + RETRIM_NULL_SHIFT), 0.0);
        phase_search(k, case_phase(k, RETRIM_STRIDE), case_phase(k, RETRIM_FALL_STRIDE));

        shortest_levels(k);
        if (failures != earlier) phase_failures++;
    endtask

    // After a reset released at a phase, TRIM_START rises the shortest low
    // time later and stays high through the search. It then falls at a
    // phase, and rises the shortest low time later for the shortest high
    // time. Each rise must start exactly one search.
    task automatic shortest_levels(input int k);
        // Reset
        @(negedge clk);
        rst_n      = 1'b0;
        trim_start = 1'b0;
        repeat (2) @(posedge clk);
        release_at(case_phase(k, SHORT_RESET_STRIDE));

        // Search after the shortest low time from the release
        set_case(phase_null(null_code + RETRIM_NULL_SHIFT), 0.0);
        start_after(SHORTEST_LEVEL, 1'b1);
        judge_search(1'b1, 1'b0);

        // Shortest low and high times
        set_case(phase_null(null_code + RETRIM_NULL_SHIFT), 0.0);
        start_at(case_phase(k, SHORT_FALL_STRIDE), 1'b0);
        start_after(SHORTEST_LEVEL, 1'b1);
        fork
            start_after(SHORTEST_LEVEL, 1'b0);
        join_none
        judge_search(1'b1, 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Fuse multiplexer
    // ------------------------------------------------------------------------

    task automatic fuse_fail(input string message);
        fuse_failures++;
        fail(message);
    endtask

    function automatic string mode_name();
        return gain ? "gain high" : "gain low";
    endfunction

    function automatic logic [5:0] selected_code();
        return gain ? fuse_code : fuse_code_low;
    endfunction

    // With fuse_sel high, dac must be the fused code that gain selects and
    // half must be 1. Equal codes could not show which one dac took, so a
    // check made with them fails too.
    task automatic check_fused(input string where);
        fuse_checks++;
        if (fuse_code === fuse_code_low)
            fuse_fail($sformatf("%s: fuse_code and fuse_code_low both %0d, the check cannot tell them apart",
                                where, fuse_code));
        else if (dac !== selected_code() || half !== 1'b1)
            fuse_fail($sformatf("%s, fuse_sel high, %s: dac %0d half %b, %0d and half 1 expected",
                                where, mode_name(), dac, half, selected_code()));
    endtask

    task automatic check_released(input string where, input logic [5:0] expected_dac,
                                  input logic expected_half);
        fuse_checks++;
        if (dac !== expected_dac || half !== expected_half)
            fuse_fail($sformatf("%s, fuse_sel low, %s: dac %0d half %b, %0d and %b expected",
                                where, mode_name(), dac, half, expected_dac, expected_half));
    endtask

    // Every code is applied with fuse_sel rising at each level of gain, the
    // other fused code at another value. The selected code and then the other
    // one are replaced by their complements, gain changes, fuse_sel falls and
    // gain returns. Each check follows its change by FUSE_STEP, and no clock
    // edge may fall within the sweep.
    task automatic fuse_sweep(input string where, input logic [5:0] search_dac,
                              input logic search_half);
        logic mode;
        int   edges;
        mode  = gain;
        edges = clock_edges;
        fuse_cases++;
        for (int k = 0; k < FUSE_COUNT; k++) begin
            for (int level = 1; level >= 0; level--) begin
                gain          = level[0];
                fuse_code     = fuse_codes[k];
                fuse_code_low = fuse_codes[(k + 2) % FUSE_COUNT];
                #FUSE_STEP fuse_sel = 1'b1;
                #FUSE_STEP check_fused(where);
                if (gain) fuse_code = ~fuse_code;
                else fuse_code_low = ~fuse_code_low;
                #FUSE_STEP check_fused(where);
                if (gain) fuse_code_low = ~fuse_code_low;
                else fuse_code = ~fuse_code;
                #FUSE_STEP check_fused(where);
                gain = ~gain;
                #FUSE_STEP check_fused(where);
                fuse_sel = 1'b0;
                #FUSE_STEP check_released(where, search_dac, search_half);
                gain = level[0];
                #FUSE_STEP check_released(where, search_dac, search_half);
            end
        end
        gain          = mode;
        fuse_code     = FUSE_IDLE_CODE;
        fuse_code_low = FUSE_IDLE_LOW_CODE;
        #FUSE_STEP check_released(where, search_dac, search_half);
        if (clock_edges != edges)
            fuse_fail($sformatf("%s: a clock edge fell within the fuse sweep", where));
    endtask

    // fuse_sel stays high over several clocks with new codes and a change of
    // gain each clock, checked after every edge. gain ends where it started.
    task automatic fuse_held(input string where, input int clocks);
        logic mode;
        mode = gain;
        fuse_cases++;
        fuse_code     = fuse_codes[0];
        fuse_code_low = fuse_codes[2];
        fuse_sel      = 1'b1;
        #0.1 check_fused(where);
        for (int k = 1; k <= clocks; k++) begin
            @(posedge clk);
            #0.5 check_fused(where);
            fuse_code = fuse_codes[k % FUSE_COUNT];
            #0.1 check_fused(where);
            fuse_code_low = fuse_codes[(k + 2) % FUSE_COUNT];
            #0.1 check_fused(where);
            gain = ~gain;
            #0.1 check_fused(where);
            @(negedge clk);
            #0.5 check_fused(where);
        end
        gain = mode;
        #0.1 check_fused(where);
    endtask

    // Returns just after the clock edge that starts the search, which the
    // half cell leaving its final side marks.
    task automatic start_edge_only();
        int waited;
        @(negedge clk) trim_start = 1'b0;
        @(negedge clk) trim_start = 1'b1;
        waited = 0;
        do begin
            @(posedge clk);
            #0.1 waited++;
        end while (half !== 1'b0 && waited < START_LIMIT);
        if (half !== 1'b0)
            fail($sformatf("no search within %0d clocks of the start edge", START_LIMIT));
        strobe_count   = 0;
        decision_count = 0;
        @(negedge clk) trim_start = 1'b0;
    endtask

    // Trial on dac once the decisions taken so far have been applied, from
    // the replayed search
    task automatic replayed_trial(output logic [5:0] trial, output logic trial_half);
        int first, second;
        reference(1'b1, first, second);
        trial      = (decision_count < TRIALS) ? trials[decision_count] : (first + second + 1) >> 1;
        trial_half = decision_count >= TRIALS / 2;
    endtask

    // The search keeps running under the fused code, and its comparator
    // decisions are taken on whatever dac shows, so the result is checked
    // against the replayed decisions.
    task automatic fuse_during_search();
        logic [5:0] trial;
        logic       trial_half;
        string      mode;
        int first, second, expected, cycles;

        mode             = mode_name();
        null_code        = 40.3;
        comparator_codes = 0.0;
        comparator_volts = 0.0;
        trial_timing_on  = 1'b0;
        start_edge_only();

        // Short pulses within a first-pass trial, then within a second-pass one
        repeat (2) @(posedge clk);
        #1;
        replayed_trial(trial, trial_half);
        check_released({"during the first pass, search with ", mode}, trial, trial_half);
        fuse_sweep({"during the first pass, search with ", mode}, trial, trial_half);
        repeat (11) @(posedge clk);
        #1;
        replayed_trial(trial, trial_half);
        check_released({"during the second pass, search with ", mode}, trial, trial_half);
        fuse_sweep({"during the second pass, search with ", mode}, trial, trial_half);

        // Held across the rest of the second pass, released before the end
        @(negedge clk);
        fuse_held({"during a search with ", mode}, 6);
        @(posedge clk);
        #2 fuse_sel = 1'b0;
        fuse_code     = FUSE_IDLE_CODE;
        fuse_code_low = FUSE_IDLE_LOW_CODE;
        #0.1;
        replayed_trial(trial, trial_half);
        check_released({"released during a search with ", mode}, trial, trial_half);
        if (decision_count >= TRIALS)
            fuse_fail($sformatf("fuse_sel released after the search, %0d decisions", decision_count));

        // End of the search
        cycles = 0;
        while (trim_done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk);
            #1 cycles++;
        end
        reference(1'b1, first, second);
        expected = (first + second + 1) >> 1;
        if (trim_done !== 1'b1 || strobe_count != TRIALS)
            fuse_fail($sformatf("search under fuse_sel, %s: done %b after %0d strobes",
                                mode, trim_done, strobe_count));
        else
            for (int k = 0; k < TRIALS; k++)
                if (!strobe_fuse[k] && (strobe_dac[k] != trials[k] || strobe_half[k] !== (k >= 6)))
                    fuse_fail($sformatf("search under fuse_sel, %s: strobe %0d saw dac %0d half %b, trial %0d half %b expected",
                                        mode, k, strobe_dac[k], strobe_half[k], trials[k], k >= 6));
        if (code !== expected[5:0] || dac !== expected[5:0] || half !== 1'b1)
            fuse_fail($sformatf("search under fuse_sel, %s: code %0d dac %0d half %b, %0d from the replayed passes %0d and %0d expected",
                                mode, code, dac, half, expected, first, second));
        trial_timing_on = 1'b1;
    endtask

    // After a search the result must return when fuse_sel falls, and the
    // outputs that are not multiplexed must hold.
    task automatic fuse_after_search();
        logic [5:0] result;
        string      where;
        where = {"after a search with ", mode_name()};
        run_search(23.4, 0.0, 1'b0, 1'b0);
        result = code;

        @(posedge clk);
        #1 fuse_sweep(where, result, 1'b1);
        @(negedge clk);
        fuse_held(where, 10);
        #1;
        if (trim_done !== 1'b1 || code !== result || swap !== 1'b0 || strobe !== 1'b0)
            fuse_fail($sformatf("%s, fuse_sel high: done %b code %0d swap %b strobe %b",
                                where, trim_done, code, swap, strobe));
        fuse_sel      = 1'b0;
        fuse_code     = FUSE_IDLE_CODE;
        fuse_code_low = FUSE_IDLE_LOW_CODE;
        #0.1 check_released(where, result, 1'b1);
    endtask

    // The clock stops at the given level with the search idle, and fuse_sel
    // and gain are used long after the last edge.
    task automatic fuse_clock_stopped(input logic level);
        logic [5:0] held_dac;
        logic       held_half;
        string      where;
        int         edges;

        where = $sformatf("clock stopped %s, %s", level ? "high" : "low", mode_name());
        if (level) @(posedge clk);
        else @(negedge clk);
        #1 clock_on = 1'b0;
        #100;
        edges     = clock_edges;
        held_dac  = dac;
        held_half = half;
        fuse_sweep(where, held_dac, held_half);

        fuse_code     = 6'd63;
        fuse_code_low = 6'd0;
        fuse_sel      = 1'b1;
        #200 check_fused(where);
        gain = ~gain;
        #200 check_fused(where);
        fuse_code     = 6'd0;
        fuse_code_low = 6'd63;
        #200 check_fused(where);
        gain = ~gain;
        #200 check_fused(where);
        fuse_sel = 1'b0;
        #0.1 check_released(where, held_dac, held_half);
        gain = ~gain;
        #200 check_released(where, held_dac, held_half);
        gain = ~gain;
        #0.1 check_released(where, held_dac, held_half);
        fuse_code     = FUSE_IDLE_CODE;
        fuse_code_low = FUSE_IDLE_LOW_CODE;
        if (clk !== level || clock_edges != edges)
            fuse_fail($sformatf("%s: the clock did not stay stopped", where));

        // Restart midway between two steps of the clock generator
        #(7.5 - ($realtime - 5.0 * $floor($realtime / 5.0))) clock_on = 1'b1;
    endtask

    // rst_n is asserted and released while fuse_sel is high, with the clock
    // running and in the middle of a search. gain changes in reset.
    task automatic fuse_across_reset();
        string mode;
        mode             = mode_name();
        null_code        = 12.6;
        comparator_codes = 0.0;
        comparator_volts = 0.0;
        trial_timing_on  = 1'b0;
        start_edge_only();
        repeat (5) @(posedge clk);

        #1 fuse_code = 6'd63;
        fuse_code_low = 6'd0;
        fuse_sel      = 1'b1;
        #0.1 check_fused({"before reset, search with ", mode});
        rst_n = 1'b0;
        #0.1 check_fused({"reset asserted, search with ", mode});
        check_known();
        fuse_code     = 6'd0;
        fuse_code_low = 6'd63;
        #0.1 check_fused({"in reset, search with ", mode});
        gain = ~gain;
        #0.1 check_fused({"in reset, search with ", mode});
        check_known();
        gain = ~gain;
        #0.1 check_fused({"in reset, search with ", mode});

        @(negedge clk);
        #1 fuse_sel = 1'b0;
        #0.1 check_reset_values({"in reset with fuse_sel low, ", mode_name()});
        gain = ~gain;
        #0.1 check_reset_values({"in reset with fuse_sel low, ", mode_name()});
        gain = ~gain;
        fuse_sweep({"in reset, search with ", mode}, 6'd32, 1'b1);
        fuse_held({"in reset, search with ", mode}, 4);

        @(negedge clk);
        #1 rst_n = 1'b1;
        #0.1 check_fused({"reset released, search with ", mode});
        @(posedge clk);
        #1 check_fused({"after reset, search with ", mode});
        check_known();
        fuse_sel      = 1'b0;
        fuse_code     = FUSE_IDLE_CODE;
        fuse_code_low = FUSE_IDLE_LOW_CODE;
        #0.1 check_reset_values({"after reset with fuse_sel high, search with ", mode});
        trial_timing_on = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    task automatic fine_sweep();
        for (int c = 0; c < FINE_COUNT; c++)
            for (int w = 0; w < WINDOW_COUNT; w++)
                for (int k = 0; k <= window_steps[w]; k++)
                    run_search(window_first[w] + k / 8.0, fine_offsets[c], 1'b0, 1'b0);
    endtask

    // Outputs in reset, checked with gain at both levels
    task automatic check_reset_both(input string where);
        logic mode;
        mode = gain;
        gain = 1'b1;
        #0.1 check_reset_values({where, ", gain high"});
        gain = 1'b0;
        #0.1 check_reset_values({where, ", gain low"});
        gain = mode;
    endtask

    initial begin
        int index;
        real x;

        // Fused codes at power-up, before any reset or clock edge
        fuse_code     = 6'd27;
        fuse_code_low = 6'd36;
        fuse_sel      = 1'b1;
        #0.5 check_fused("power-up");
        gain = 1'b0;
        #0.5 check_fused("power-up");
        gain          = 1'b1;
        fuse_sel      = 1'b0;
        fuse_code     = FUSE_IDLE_CODE;
        fuse_code_low = FUSE_IDLE_LOW_CODE;

        // Reset before any clock edge, with trim_start already high
        trim_start = 1'b1;
        #0.5 rst_n = 1'b0;
        #1 check_reset_both("reset before the first clock edge");
        fuse_code     = 6'd63;
        fuse_code_low = 6'd0;
        fuse_sel      = 1'b1;
        #0.1 check_fused("reset before the first clock edge");
        check_known();
        gain = 1'b0;
        #0.1 check_fused("reset before the first clock edge");
        check_known();
        gain          = 1'b1;
        fuse_sel      = 1'b0;
        fuse_code     = FUSE_IDLE_CODE;
        fuse_code_low = FUSE_IDLE_LOW_CODE;
        #0.1 check_reset_both("reset before the first clock edge, fuse_sel fallen");
        fuse_sweep("reset before the first clock edge", 6'd32, 1'b1);
        monitor_on = 1'b1;

        @(posedge clk);
        #1 check_reset_both("reset with the clock running");
        @(negedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 check_reset_both("idle after reset");
        if (strobe_count != 0)
            fail("a search started after reset without a trim_start edge");

        // Start chain from every state, CLK stopped and then running
        for (int stopped = 1; stopped >= 0; stopped--)
            for (int level = 0; level <= 1; level++)
                for (int state = 0; state < CHAIN_STATES; state++)
                    chain_case(state[3:0], stopped[0], level[0]);

        // Every search case in the high-gain mode, then in the low-gain mode
        for (int mode = 1; mode >= 0; mode--) begin
            gain = mode[0];

            // Coarse sweep over both range ends and beyond
            index = 0;
            for (int c = 0; c < COARSE_COUNT; c++) begin
                for (x = COARSE_FIRST; x < COARSE_LAST; x += COARSE_STEP) begin
                    run_search(x, coarse_offsets[c], index % 5 == 0, index % 7 == 3);
                    index++;
                end
            end

            // Fine sweep, then again with decision noise
            fine_sweep();
            decision_noise = 1'b1;
            fine_sweep();
            decision_noise = 1'b0;

            // Far beyond both range ends
            run_search(-68.5, 0.0, 1'b0, 1'b0);
            run_search(131.5, 0.0, 1'b0, 1'b0);
            run_search(-68.5, 2.0, 1'b1, 1'b0);
            run_search(131.5, -2.0, 1'b1, 1'b0);

            // Reset mid-search, then one more search from the new edge
            reset_mid_search();
            run_search(19.73, 1.1, 1'b1, 1'b1);

            // Tester input phases
            for (int k = 0; k < PHASE_CASES; k++) phase_case(k);
        end

        // Fuse multiplexer in both modes
        for (int mode = 1; mode >= 0; mode--) begin
            gain = mode[0];
            fuse_after_search();
            fuse_clock_stopped(1'b0);
            fuse_clock_stopped(1'b1);
            fuse_during_search();
            fuse_across_reset();
            fuse_clock_stopped(1'b0);
            run_search(47.2, -0.6, 1'b0, 1'b0);
        end

        report();
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    task automatic report();
        real noisy_pct;
        noisy_pct = (noisy_count > 0) ? 100.0 * noisy_past / noisy_count : 0.0;

        $display("searches %0d, %0d of them with gain low, longest %0d clocks",
                 searches, low_searches, max_cycles);
        $display("noiseless cases with both passes in range %0d, with a pass held at a range end %0d",
                 reach_count, range_end_count);
        $display("worst |code - x| without comparator offset %0.3f code", worst_centred);
        $display("worst |code - x| with comparator offset %0.3f code", worst_offset);
        if (centred_count > 0)
            $display("mean of code - x without comparator offset %0.4f code over %0d cases",
                     centred_sum / centred_count, centred_count);
        $display("worst |code - x| for x from 0 to 63 with a pass held at a range end, comparator offsets up to %0.1f codes, %0.3f code",
                 FINE_RANGE, worst_range_end);
        $display("decision noise %0.2f code rms: %0d of %0d cases past 0.75 code (%0.2f %%), worst %0.3f code",
                 DECISION_NOISE_LSB, noisy_past, noisy_count, noisy_pct, worst_noisy);
        $display("noisy cases within a code of a range end %0d, checked against the replayed search, worst %0.3f code",
                 noisy_end_count, worst_noisy_end);
        $display("phase cases %0d, trim_start within %0.1f ns of an edge %0d times, rst_n released within it %0d times",
                 phase_count, WINDOW_BEFORE, start_hazards, release_hazards);
        $display("phase cases failed %0d, strobes with the half cell on the wrong side %0d, strobes with trim_done high %0d, searches with trim_done off edge %0d or the edge the capture moved it to %0d",
                 phase_failures, side_failures, busy_done, DONE_EDGE, done_misses);
        $display("start chain cases %0d, failed %0d", chain_cases, chain_failures);
        $display("start chain states that started a search with CLK stopped in reset, %0d of %0d with TRIM_START low and %0d of %0d with it held high",
                 chain_starts[2], CHAIN_STATES, chain_starts[3], CHAIN_STATES);
        $display("start chain states that started a search with CLK running in reset, %0d of %0d with TRIM_START low and %0d of %0d with it held high",
                 chain_starts[0], CHAIN_STATES, chain_starts[1], CHAIN_STATES);
        $display("fuse cases %0d, fuse checks %0d", fuse_cases, fuse_checks);
        $display("noisy_past_three_quarters_pct = %0.2f", noisy_pct);
        $display("failures = %0d", failures);
        $display("held_start_failures = %0d", held_failures);
        $display("start_chain_failures = %0d", chain_failures);
        $display("fuse_failures = %0d", fuse_failures);
        $display("unknown_outputs = %0d", int'(unknown_dac) + int'(unknown_half) +
                 int'(unknown_swap) + int'(unknown_strobe) + int'(unknown_done) +
                 int'(unknown_code));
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
