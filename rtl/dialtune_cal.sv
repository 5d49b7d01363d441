// Start-up search of the shunt capacitor bank, one bit per tick of the carrier divided by 16.
module dialtune_cal (
    input  logic       clk,       // carrier
    input  logic       rst_n,
    input  logic       decision,  // 1: too much shunt C
    output logic [4:0] code,
    output logic       done,
    output logic       sample     // detector sampling window, four carrier cycles per tick
);

    logic [3:0] divider;
    logic       tick_ahead;       // high while the divider is at 14
    logic [9:0] advance;          // high while the divider is at 15, on the phase bit that the tick leaves
    logic       decision_meta;
    logic       decision_sync;
    logic [9:0] phase;            // one-hot: 3 idle ticks, 5 trial bits, a last tick, done
    logic [4:0] trial;            // one-hot bit under test on this tick, else 0

    // TICK
    // The tick is decoded two carrier cycles early and registered as one strobe for each phase bit, so that
    // no search register has a decode or a shared enable in front of it. With those the search missed setup
    // at the slow corner.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            divider    <= 4'd0;
            tick_ahead <= 1'b0;
            advance    <= 10'd0;
        end else begin
            divider    <= divider + 4'd1;
            tick_ahead <= (divider == 4'hd);
            advance    <= tick_ahead ? phase & ~10'd1 : 10'd0;
        end

    // DECISION SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            decision_meta <= 1'b0;
            decision_sync <= 1'b0;
        end else begin
            decision_meta <= decision;
            decision_sync <= decision_meta;
        end

    // SAMPLE WINDOW
    // sample is high for four carrier cycles in every tick before done, from a divider count of 6. A detector with
    // a second hold clears it in the first of them, moves the first hold across in the four cycles after, one
    // cycle behind, and then evaluates, so its decision settles about three cycles before decision_meta takes it
    // at a count of 14. Such a detector retimes sample on clk itself, so it leaves the flop with no gate after it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sample <= 1'b0;
        else
            sample <= (divider >= 4'd5) && (divider <= 4'd8) && !phase[0];

    // SEARCH
    assign trial = advance[6:2];
    assign done  = phase[0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= 10'b10_0000_0000;
            code  <= 5'b10000;
        end else begin
            phase <= (phase & ~advance) | (advance >> 1);
            code  <= (decision_sync ? code & ~trial : code) | (trial >> 1);
        end

endmodule
