// Co-simulation wrapper of wake_sequencer for ngspice's d_cosim.

`timescale 1ns / 1ps

module wake_sequencer_cosim (
    input  logic [7:0] IN,    // CLK, RST_N, EN, RANGE, CODE[3:0]
    output logic [7:0] OUT    // PARK, BIAS_ON, READY, RANGE_Q, CODE_Q[3:0]
);

    // PORT PACKING
    // d_cosim maps the first node of each vector to its most significant bit.
    // One vector each way keeps the order fixed whichever simulator runs it.
    wake_sequencer sequencer (
        .CLK     (IN[7]),
        .RST_N   (IN[6]),
        .EN      (IN[5]),
        .RANGE   (IN[4]),
        .CODE    (IN[3:0]),
        .PARK    (OUT[7]),
        .BIAS_ON (OUT[6]),
        .READY   (OUT[5]),
        .RANGE_Q (OUT[4]),
        .CODE_Q  (OUT[3:0])
    );

endmodule
