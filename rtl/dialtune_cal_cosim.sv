// Vector ports of dialtune_cal for ngspice d_cosim.
`timescale 1ps / 1ps

module dialtune_cal_cosim (
    input  logic [2:0] in,    // {decision, rst_n, clk}
    output logic [6:0] out    // {sample, done, code}
);

    dialtune_cal cal (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .decision (in[2]),
        .code     (out[4:0]),
        .done     (out[5]),
        .sample   (out[6])
    );

endmodule
