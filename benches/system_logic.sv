// Mapped ott_gate_sync, ott_control and ott_counter for d_cosim in the system bench
`timescale 1ns / 10ps

module ott_system_logic (
    input         clk,
    input         rst_n,
    input         sgood,
    input         start,
    input         range,
    input         osc,
    output        gate,
    output        clear,
    output        ring_en,
    output        ready,
    output        done,
    output [14:0] count
);

    logic [14:0] counted;
    logic        gclk;

    ott_gate_sync gate_sync (
        .osc  (osc),
        .gate (gate),
        .clear(clear),
        .gclk (gclk)
    );

    ott_logic logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .sgood  (sgood),
        .start  (start),
        .range  (range),
        .gclk   (gclk),
        .gate   (gate),
        .clear  (clear),
        .ring_en(ring_en),
        .ready  (ready),
        .done   (done),
        .count  (counted)
    );

    // The count goes out only while done is high. Bits toggling through the gate would each cut the analog step
    // at their bridge edges.
    assign count = done ? counted : 15'd0;

endmodule
