// Conversion logic as one block for the place-and-route flow, wired as in ott_top
module ott_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sgood,
    input  logic        start,
    input  logic        range,
    input  logic        osc,
    output logic        ring_en,
    output logic        ready,
    output logic        done,
    output logic [14:0] count
);

    logic gate, clear, gclk;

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

    ott_gate_sync gate_sync (
        .osc  (osc),
        .gate (gate),
        .clear(clear),
        .gclk (gclk)
    );

    ott_counter counter (
        .gclk (gclk),
        .clear(clear),
        .count(count)
    );

endmodule
