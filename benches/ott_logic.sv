// Mapped ott_control and ott_counter for d_cosim under ngspice
`timescale 1ns / 10ps

module ott_logic (
    input         clk,
    input         rst_n,
    input         sgood,
    input         start,
    input         range,
    input         gclk,
    output        gate,
    output        clear,
    output        ring_en,
    output        ready,
    output        done,
    output [14:0] count
);

    ott_control control (
        .clk    (clk),
        .rst_n  (rst_n),
        .sgood  (sgood),
        .start  (start),
        .range  (range),
        .gate   (gate),
        .clear  (clear),
        .ring_en(ring_en),
        .ready  (ready),
        .done   (done)
    );

    ott_counter counter (
        .gclk (gclk),
        .clear(clear),
        .count(count)
    );

endmodule
