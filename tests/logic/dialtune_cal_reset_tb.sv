// Reset test of dialtune_cal from an unknown power-up state, with releases at seeded points of the carrier.
`timescale 1ps / 1fs

module dialtune_cal_reset_tb;

    localparam real PERIOD   = 1092.9;  // carrier, ps
    localparam int  RELEASES = 4;       // in each run
    localparam int  WATCHED  = 320;     // carrier cycles after the last release, past done

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       decision = 1'b0;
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

    int     seed = 1;
    integer state;                      // random state, started from the seed
    int     unknown_outputs = 0;
    int     releases = 0;
    bit     released = 1'b0;

    function automatic int draw(input int range);
        return {$random(state)} % range;
    endfunction

    // Random decision, moved at a random point of every carrier cycle
    always @(posedge clk) begin
        #(draw(1000));
        decision = draw(2);
    end

    // UNKNOWN OUTPUTS
    // Every output bit that is X or Z at a clock edge counts once.
    wire [6:0] outputs = {sample, done, code};

    always @(clk)
        if (released)
            for (int i = 0; i <= 6; i++)
                if ($isunknown(outputs[i])) begin
                    unknown_outputs++;
                    $display("unknown %s at %0t ps: code %b done %b sample %b",
                             i < 5 ? "code" : i == 5 ? "done" : "sample", $time, code, done, sample);
                end

    // RELEASES
    // A release falls exactly on a rising edge, 1 ps to either side of it, or at a seeded point of the
    // cycle. The first release of a run takes its choice from the seed, so that every choice is also met
    // from the power-up state. Each later reset is asserted at a seeded point of the search or after done.
    real offsets [0:2] = '{0.0, -1.0, 1.0};
    real offset;
    int  choice;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        state = seed;

        #(PERIOD * 0.4);
        rst_n = 1'b0;

        for (int r = 0; r < RELEASES; r++) begin
            repeat (2 + draw(8)) @(posedge clk);
            choice = r == 0 ? seed % 4 : draw(4);
            offset = choice < 3 ? offsets[choice] : draw(1093);
            #(offset < 0.0 ? PERIOD + offset : offset);
            rst_n = 1'b1;
            released = 1'b1;
            releases++;

            if (r == RELEASES - 1)
                repeat (WATCHED) @(posedge clk);
            else begin
                repeat (1 + draw(WATCHED)) @(posedge clk);
                #(draw(1093));
                rst_n = 1'b0;
            end
        end

        $display("releases = %0d", releases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
