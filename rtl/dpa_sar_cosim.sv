// One input and one output vector around dpa_sar, for d_cosim in ngspice.
`timescale 1ns / 1ps

module dpa_sar_cosim (
    input  logic [3:0] pins_in,    // clk en cmp valid
    output logic [8:0] pins_out    // sign mag[4:0] half done cmp_en
);

    logic       sign, half, done, cmp_en;
    logic [4:0] mag;

    dpa_sar sar (
        .clk   (pins_in[3]),
        .en    (pins_in[2]),
        .cmp   (pins_in[1]),
        .valid (pins_in[0]),
        .sign  (sign),
        .mag   (mag),
        .half  (half),
        .done  (done),
        .cmp_en(cmp_en)
    );

    assign pins_out = {sign, mag, half, done, cmp_en};

endmodule
