// The Icarus shim of d_cosim steps in units of the timescale, and Icarus's default of 1 s never advances.
// This file is compiled ahead of rtl/fagel_mode.sv, which then takes the same timescale.
`timescale 1ps / 1ps

// d_cosim holds every output at zero through the operating point and starts the RTL only at the first
// time step, so en_b crosses the bridge complemented: the held zero is then its reset level.
module fagel_mode_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic gain_low,
    input  logic lin_high,
    output logic en_b_n,
    output logic en_s,
    output logic mode_ack,
    output logic lin_on,
    output logic lin_ack
);

    logic en_b;

    fagel_mode mode (
        .clk     (clk),
        .rst_n   (rst_n),
        .gain_low(gain_low),
        .lin_high(lin_high),
        .en_b    (en_b),
        .en_s    (en_s),
        .mode_ack(mode_ack),
        .lin_on  (lin_on),
        .lin_ack (lin_ack)
    );

    assign en_b_n = ~en_b;

endmodule
