// Self-checking testbench of dialtune_cal against a threshold model of the amplifier and a reference search.
`timescale 1ps / 1fs

module dialtune_cal_tb;

    localparam real PERIOD       = 1092.9;  // carrier, ps
    localparam int  TICK         = 16;      // carrier cycles per logic cycle
    localparam int  IDLE_TICKS   = 3;
    localparam int  SAMPLE_TICKS = IDLE_TICKS + 6;  // ticks with a sample pulse, up to done
    localparam int  SAMPLE_EDGE  = 6;       // carrier edge in each tick that raises sample
    localparam int  SAMPLE_CYCLES = 4;      // carrier cycles that sample stays high
    localparam int  DONE_TICKS   = 16;      // allowed from reset release to done
    localparam int  HELD_TICKS   = 8;       // watched after done
    localparam int  SETTLE       = 5;       // carrier cycles from a code change to a settled decision
    localparam int  CYCLES       = DONE_TICKS + HELD_TICKS;
    localparam real ACCEPT_PS    = 50.0;    // either decision is a pass this close to the sampling edge

    int  reversed_thresholds [0:7] = '{0, 1, 7, 12, 16, 21, 31, 32};
    real window_offsets [0:8] = '{-600.0, -300.0, -20.0, -1.0, 0.0, 1.0, 20.0, 300.0, 600.0};
    int  interrupt_edges [0:5] = '{1, 40, 75, 100, 130, 200};
    real interrupt_holds [0:5] = '{200.0, 5000.0, 300.0, 1500.0, 800.0, 2500.0};
    int  pulse_edges [0:3] = '{6, 70, 134, 150};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision;
    logic [4:0] code;
    logic       done;
    logic       sample;

    dialtune_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .code     (code),
        .done     (done),
        .sample   (sample)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // THRESHOLD MODEL
    // The decision is 1 when the code is above the threshold, because the drain is then still above ground at
    // turn-on with too much shunt capacitance. high_at_threshold moves the boundary onto the threshold code
    // itself, and reversed swaps the sense to drive the search with a wrong-way detector.
    int   threshold = 0;
    bit   high_at_threshold = 1'b0;
    bit   reversed = 1'b0;
    logic settled = 1'b0;
    bit   forcing = 1'b0;
    bit   forced = 1'b0;

    function automatic bit detect(input int value);
        if (reversed)
            return high_at_threshold ? (value <= threshold) : (value < threshold);
        return high_at_threshold ? (value >= threshold) : (value > threshold);
    endfunction

    always @(code or threshold or high_at_threshold or reversed)
        settled <= #(SETTLE * PERIOD) detect(code);

    assign decision = forcing ? forced : settled;

    // REFERENCE SEARCH
    // expected[row][n] is the code during logic cycle n after reset release. Row 1 has the decision of one
    // search step inverted, and row 0 has none.
    int expected [0:1][0:CYCLES - 1];
    int final_code [0:1];

    task automatic predict(input int row, input int flip);
        int value;
        int weight;
        int step;
        bit high;
        value = 16;
        weight = 16;
        step = 0;
        for (int n = 0; n < CYCLES; n++) begin
            expected[row][n] = value;
            if (n + 1 > IDLE_TICKS && weight > 0) begin
                high = detect(value) ^ (step == flip);
                value = value - (high ? weight : 0) + weight / 2;
                weight = weight / 2;
                step++;
            end
        end
        final_code[row] = value;
    endtask

    // The largest code whose decision is 0, from the threshold alone, for a detector of the right sense.
    function automatic int settled_code();
        int best;
        best = 0;
        for (int c = 0; c < 32; c++)
            if (!detect(c))
                best = c;
        return best;
    endfunction

    // CHECKS
    int cases = 0;
    int failures = 0;
    string label;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s at %0t ps", label, what, $time);
    endtask

    // Edges counted from the last reset release, and the outputs watched at every one of them.
    int  edges = -1;
    int  done_edge = -1;
    int  observed [0:CYCLES - 1];
    bit  moved = 1'b0;
    logic [4:0] held_code;
    realtime clk_rose = 0.0;
    int  pulses = 0;

    always @(posedge clk) begin
        clk_rose = $realtime;
        if (rst_n && edges >= 0)
            edges <= edges + 1;
    end

    always @(negedge clk)
        if (rst_n && edges > 0) begin
            if (done === 1'b1 && done_edge < 0) begin
                done_edge = edges;
                held_code = code;
            end else if (done_edge >= 0 && (done !== 1'b1 || code !== held_code))
                moved = 1'b1;
            if (edges % TICK == TICK / 2 && edges / TICK < CYCLES)
                observed[edges / TICK] = code;
        end

    // SAMPLE PULSES
    // sample must be high in exactly the SAMPLE_CYCLES carrier cycles after edge SAMPLE_EDGE of each tick up to
    // done, low in every other cycle and in reset, and it may only move on a rising clock edge or at reset.
    always @(negedge clk)
        if (rst_n === 1'b0 && sample !== 1'b0)
            fail($sformatf("sample %b in reset", sample));
        else if (rst_n === 1'b1 && edges >= 0) begin
            if (sample !== (edges % TICK >= SAMPLE_EDGE && edges % TICK < SAMPLE_EDGE + SAMPLE_CYCLES
                            && edges / TICK < SAMPLE_TICKS))
                fail($sformatf("sample %b after carrier edge %0d", sample, edges));
            if (sample === 1'b1 && done !== 1'b0)
                fail("sample with done");
        end

    always @(sample)
        if (rst_n === 1'b1) begin
            if ($realtime != clk_rose)
                fail($sformatf("sample moved to %b away from a rising clock edge", sample));
            if (sample === 1'b1)
                pulses++;
        end

    // After done the decision toggles every third carrier cycle, and the code must stay where it is.
    always @(negedge clk)
        if (done_edge >= 0 && edges % 3 == 0) begin
            forcing = 1'b1;
            forced = ~forced;
        end

    // CASE STEPS
    task automatic assert_reset();
        rst_n = 1'b0;
        forcing = 1'b0;
        #1;
        if (code !== 5'b10000 || done !== 1'b0 || sample !== 1'b0)
            fail($sformatf("reset gives code %b done %b sample %b", code, done, sample));
        edges = -1;
        done_edge = -1;
    endtask

    task automatic begin_case(input string name, input int window_step);
        label = name;
        cases++;
        moved = 1'b0;
        for (int n = 0; n < CYCLES; n++)
            observed[n] = -1;
        predict(0, -1);
        predict(1, window_step);
    endtask

    // The first rising edge after the release is edge 1.
    task automatic release_reset();
        rst_n = 1'b1;
        edges = 0;
        pulses = 0;
    endtask

    // window_step >= 0 inverts the decision of that search step at window_offset ps from the carrier edge on
    // which the synchroniser's first flop takes it. Within ACCEPT_PS of that edge either value is a pass.
    task automatic finish_case(input int window_step, input real window_offset);
        bit either;
        bit inverted;
        bit [1:0] agrees;
        int row;

        fork
            if (window_step >= 0) begin : window
                int sample_edge;
                sample_edge = TICK * (IDLE_TICKS + 1 + window_step) - 2;
                wait (edges == sample_edge - 1);
                #(PERIOD + window_offset);
                forced = ~settled;
                forcing = 1'b1;
                wait (edges == sample_edge + 3);
                forcing = 1'b0;
            end
            wait (edges == TICK * CYCLES + 1);
        join

        // Sequence against the reference search
        either = window_step >= 0 && window_offset <= ACCEPT_PS && window_offset >= -ACCEPT_PS;
        inverted = window_step >= 0 && window_offset < -ACCEPT_PS;
        for (int r = 0; r < 2; r++) begin
            agrees[r] = 1'b1;
            for (int n = 0; n < CYCLES; n++)
                if (observed[n] != expected[r][n])
                    agrees[r] = 1'b0;
        end
        row = either ? (agrees[0] ? 0 : 1) : (inverted ? 1 : 0);
        if (!agrees[row]) begin
            fail("code sequence differs from the reference search");
            for (int n = 0; n < CYCLES; n++)
                $display("    cycle %0d code %0d expected %0d or %0d", n, observed[n], expected[0][n],
                         expected[1][n]);
        end

        if (window_step < 0 && !reversed && final_code[0] != settled_code())
            fail($sformatf("reference search ends at %0d, threshold gives %0d", final_code[0], settled_code()));

        // Done in time, at the final code, and nothing moving after it
        if (done_edge < 0 || done_edge > TICK * DONE_TICKS)
            fail($sformatf("done after %0d carrier edges", done_edge));
        else if (held_code !== final_code[row][4:0])
            fail($sformatf("code %0d at done", held_code));
        if (moved)
            fail("code or done moved after done");

        if (pulses != SAMPLE_TICKS)
            fail($sformatf("%0d sample pulses from release to the end of the case", pulses));
    endtask

    task automatic run_case(input string name, input int window_step = -1, input real window_offset = 0.0);
        @(posedge clk);
        #(PERIOD / 4.0);
        label = name;
        assert_reset();
        begin_case(name, window_step);
        repeat (SETTLE + 2) @(posedge clk);
        @(negedge clk);
        release_reset();
        finish_case(window_step, window_offset);
    endtask

    // A search interrupted by a reset, then a full search at a new threshold from that reset.
    task automatic run_interrupted(input int at_edge, input real hold_ps, input int next_threshold);
        @(posedge clk);
        #(PERIOD / 4.0);
        label = $sformatf("search up to a reset at edge %0d", at_edge);
        assert_reset();
        repeat (SETTLE + 2) @(posedge clk);
        @(negedge clk);
        release_reset();

        wait (edges == at_edge);
        #(PERIOD * 0.3);
        label = $sformatf("reset at edge %0d", at_edge);
        assert_reset();
        #(hold_ps);
        threshold = next_threshold;
        begin_case($sformatf("search after a reset at edge %0d", at_edge), -1);
        release_reset();
        finish_case(-1, 0.0);
    endtask

    // CASES
    initial begin
        // Every threshold, beyond the range at both ends, in both boundary senses
        for (int sense = 0; sense < 2; sense++)
            for (int t = -2; t <= 33; t++) begin
                threshold = t;
                high_at_threshold = sense;
                run_case($sformatf("threshold %0d, %s at the threshold", t, sense ? "high" : "low"));
            end

        // Detector of the wrong sense
        reversed = 1'b1;
        foreach (reversed_thresholds[i]) begin
            threshold = reversed_thresholds[i];
            high_at_threshold = i % 2;
            run_case($sformatf("reversed detector, threshold %0d", threshold));
        end
        reversed = 1'b0;

        // Decision moving near the synchroniser's sampling edge
        for (int step = 0; step < 5; step++)
            foreach (window_offsets[i]) begin
                threshold = (7 * step + 5) % 32;
                high_at_threshold = step % 2;
                run_case($sformatf("step %0d, decision moved %0.1f ps from its edge", step, window_offsets[i]),
                         step, window_offsets[i]);
            end

        // Reset in the idle ticks, in the search, before done and after it
        high_at_threshold = 1'b0;
        foreach (interrupt_edges[i]) begin
            threshold = 31 - 3 * i;
            run_interrupted(interrupt_edges[i], interrupt_holds[i], 4 * i + 2);
        end

        // Reset while sample is high, and on the edge where done suppresses it
        foreach (pulse_edges[i]) begin
            threshold = 5 * i + 9;
            run_interrupted(pulse_edges[i], interrupt_holds[i], 3 * i + 17);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * 400000);
        $display("FAIL watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
