// lulfilt_tune for d_cosim

// d_cosim's Icarus shim moves no output without a timescale. A precision of
// 1 ns hides the sub-ns steps back in time that ngspice takes when it rejects
// an analog step after the controller has moved, which the shim reports as
// errors at a 1 ps precision.
`timescale 1ns / 1ns

module lulfilt_tune_cosim (
    input  logic [7:0]  pins_in,
    output logic [17:0] pins_out
);

    // Inputs: clk, rst_n, auto, code[2:0], cmp_hi, cmp_lo from bit 0 up
    lulfilt_tune controller (
        .clk     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .auto    (pins_in[2]),
        .code    (pins_in[5:3]),
        .cmp_hi  (pins_in[6]),
        .cmp_lo  (pins_in[7]),
        .rst_int (pins_out[0]),
        .hold    (pins_out[1]),
        .chop    (pins_out[2]),
        .half    (pins_out[3]),
        .compare (pins_out[4]),
        .strobe  (pins_out[5]),
        .up      (pins_out[6]),
        .dn      (pins_out[7]),
        .share   (pins_out[8]),
        .size    (pins_out[15:9]),
        .clear   (pins_out[16]),
        .lock    (pins_out[17])
    );

endmodule
