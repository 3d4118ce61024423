// Counts the gated oscillator edges of one conversion.
// Stage 0 toggles on every rising gclk edge and each later stage toggles when
// the stage before falls, so only the low bits switch at the oscillator rate.
// A sticky flop on the last carry forces the output to all ones after an
// overflow, and clear resets every stage asynchronously.
module ott_counter (
    input  logic        gclk,
    input  logic        clear,
    output logic [14:0] count
);

    logic        clear_n;
    logic [15:0] stage_clock;
    logic [14:0] bits;
    logic [14:0] bits_n;
    logic        overflow;

    // clear is released only while the clock gate is closed, so its release
    // never meets a stage clock edge.
    assign clear_n = ~clear;

    // ripple stages
    // The kit flops are placed by hand so that Q_N drives both the flop's own
    // D and the next stage's clock, without extra inverters.
    assign stage_clock[0] = gclk;

    for (genvar i = 0; i < 15; i++) begin : stage
        sg13g2_dfrbp_1 toggle (
            .Q      (bits[i]),
            .Q_N    (bits_n[i]),
            .CLK    (stage_clock[i]),
            .D      (bits_n[i]),
            .RESET_B(clear_n)
        );

        assign stage_clock[i + 1] = bits_n[i];
    end

    // sticky overflow
    always_ff @(posedge stage_clock[15] or negedge clear_n)
        if (!clear_n) overflow <= 1'b0;
        else          overflow <= 1'b1;

    assign count = bits | {15{overflow}};

endmodule
