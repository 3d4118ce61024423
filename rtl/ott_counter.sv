// Counts oscillator edges inside the conversion gate.
// The gate comes from the clk domain through two osc flops and opens a kit
// clock gate, so stage 0 only sees the rising osc edges inside the synchronised
// window. Stage i+1 is clocked by the inverted output of stage i (ripple), so
// only the low bits burn clock energy, and a sticky flop on the last carry
// holds the output at all ones after an overflow. clear resets everything
// asynchronously and is only asserted while the clock gate is closed.
module ott_counter (
    input  logic        osc,
    input  logic        gate,
    input  logic        clear,
    output logic [14:0] count
);

    logic        clear_n;
    logic [1:0]  gate_sync;
    logic        counter_clock;
    logic [15:0] stage_clock;
    logic [14:0] bits;
    logic [14:0] bits_n;
    logic        overflow;

    assign clear_n = ~clear;

    // gate synchroniser
    always_ff @(posedge osc or negedge clear_n)
        if (!clear_n) gate_sync <= 2'b00;
        else       gate_sync <= {gate_sync[0], gate};

    // kit clock gate, latch transparent while osc is low
    sg13g2_lgcp_1 clock_gate (
        .GCLK(counter_clock),
        .CLK (osc),
        .GATE(gate_sync[1])
    );

    // ripple stages
    // Kit flops are placed by hand so that Q_N feeds both D and the next
    // stage clock, which synthesis would otherwise rebuild with inverters.
    assign stage_clock[0] = counter_clock;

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

    // sticky overflow on the last carry
    always_ff @(posedge stage_clock[15] or negedge clear_n)
        if (!clear_n) overflow <= 1'b0;
        else       overflow <= 1'b1;

    assign count = bits | {15{overflow}};

endmodule
