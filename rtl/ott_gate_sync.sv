// Gated oscillator clock for the ripple counter
module ott_gate_sync (
    input  logic osc,
    input  logic gate,
    input  logic clear,
    output logic gclk
);

    logic [1:0] gate_sync;

    // gate synchroniser
    always_ff @(posedge osc or posedge clear)
        if (clear) gate_sync <= 2'b00;
        else       gate_sync <= {gate_sync[0], gate};

    // The kit's latch-based gate holds its enable while osc is high, so gclk
    // carries only whole osc pulses and its first edge is the osc rising edge
    // after the synchronised gate rose.
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (osc),
        .GATE(gate_sync[1])
    );

endmodule
