// ----------------------------------------------------------------------------
// orcette_search_cosim.sv   search logic on two vectors for d_cosim
// ----------------------------------------------------------------------------
// ivlng steps Icarus in ticks of the design's time precision, so this file
// keeps 1 ps and is compiled ahead of the RTL, which inherits it if it
// has no timescale of its own.
`timescale 1ps/1ps

module orcette_search_cosim #(
    parameter int WAKE_CYCLES   = 8,
    parameter int SETTLE_CYCLES = 32,
    parameter int CHOP_CYCLES   = 8
) (
    input  logic [9:0] in,
    output logic [9:0] out
);

    // Bit order of the bench's node lists
    // d_cosim gives the first node of a list to the vector's top bit.
    // code[4] leaves inverted, and the bench's inverter restores it. Every
    // d_cosim output is low in the operating point, so the circuit then
    // starts at midscale, as the reset sets it, with no bias transient.
    logic       clk, rst_n, start, mode, q;
    logic [4:0] pins, code;
    logic       done, en, az, swap, latch;

    assign {clk, rst_n, start, mode, q, pins} = in;
    assign out = {~code[4], code[3:0], done, en, az, swap, latch};

    orcette_search #(
        .WAKE_CYCLES   (WAKE_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .CHOP_CYCLES   (CHOP_CYCLES)
    ) search (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .mode  (mode),
        .q     (q),
        .pins  (pins),
        .code  (code),
        .done  (done),
        .en    (en),
        .az    (az),
        .swap  (swap),
        .latch (latch)
    );

endmodule
