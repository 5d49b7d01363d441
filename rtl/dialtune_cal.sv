// Start-up search of the shunt capacitor bank, one bit per tick of the carrier divided by 16.
module dialtune_cal (
    input  logic       clk,       // carrier
    input  logic       rst_n,
    input  logic       decision,  // 1: too much shunt C
    output logic [4:0] code,
    output logic       done
);

    localparam logic [1:0] IDLE_TICKS = 2'd3;

    logic [3:0] divider;
    logic       tick;
    logic       decision_meta;
    logic       decision_sync;
    logic [1:0] idle;
    logic [4:0] trial;            // one-hot bit under test

    // TICK
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            divider <= 4'd0;
        else
            divider <= divider + 4'd1;

    assign tick = (divider == 4'hf);

    // DECISION SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            decision_meta <= 1'b0;
            decision_sync <= 1'b0;
        end else begin
            decision_meta <= decision;
            decision_sync <= decision_meta;
        end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            idle  <= 2'd0;
            trial <= 5'b10000;
            code  <= 5'b10000;
            done  <= 1'b0;
        end else if (tick && !done) begin
            if (idle != IDLE_TICKS)
                idle <= idle + 2'd1;
            else if (trial != 5'b00000) begin
                code  <= (decision_sync ? code & ~trial : code) | (trial >> 1);
                trial <= trial >> 1;
            end else
                done <= 1'b1;
        end

endmodule
