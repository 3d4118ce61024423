// Sequences power-up and conversions in the 10 MHz clk domain.
// After reset release a hold-off counter raises ring_en at 256 and ready at 320
// clk cycles, then stops. Each synchronised start taken while ready and idle
// drops done at once, clears the counter for one cycle, holds gate for 64 or
// 1024 cycles and raises done three cycles after the gate closes.
module ott_control (
    input  logic clk,
    input  logic rst_n,
    input  logic sgood,
    input  logic start,
    input  logic range,
    output logic gate,
    output logic clear,
    output logic ring_en,
    output logic ready,
    output logic done
);

    // Rising clk edges counted from the first one after the release. Reset
    // leaves on the falling edge after it, so the hold-off counter starts on
    // the second edge.
    localparam logic [8:0] RING_EN_COUNT = 9'd254;
    localparam logic [8:0] READY_COUNT   = 9'd318;

    localparam logic [10:0] FAST_CYCLES    = 11'd64;
    localparam logic [10:0] PRECISE_CYCLES = 11'd1024;
    localparam logic [10:0] SETTLE_CYCLES  = 11'd3;

    typedef enum logic [1:0] {
        IDLE,
        CLEARING,
        GATING,
        SETTLING
    } state_t;

    logic        release_n;
    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [2:0]  start_sync;
    logic        accept;
    logic        holdoff_clock;
    logic [8:0]  holdoff;
    logic        sequencer_clock;
    state_t      state;
    logic        precise;
    logic [10:0] cycles;

    // reset synchroniser
    // The second flop and the start synchroniser run on the falling edge, so
    // the reset release and accept settle half a cycle before the gated
    // clocks rise, which arrive later than clk by the clock gate's delay.
    assign release_n = rst_n & sgood;

    always_ff @(posedge clk or negedge release_n)
        if (!release_n) reset_sync[0] <= 1'b0;
        else            reset_sync[0] <= 1'b1;

    always_ff @(negedge clk or negedge release_n)
        if (!release_n) reset_sync[1] <= 1'b0;
        else            reset_sync[1] <= reset_sync[0];

    assign reset_n = reset_sync[1];

    // start synchroniser and edge detect
    // The flops reset to ones, so a start held high through reset never fires.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) start_sync <= 3'b111;
        else          start_sync <= {start_sync[1:0], start};

    assign accept = start_sync[1] & ~start_sync[2] & ready & (state == IDLE);

    // power-up hold-off, clock stopped once ready
    sg13g2_lgcp_1 holdoff_gate (
        .GCLK(holdoff_clock),
        .CLK (clk),
        .GATE(~ready)
    );

    always_ff @(posedge holdoff_clock or negedge reset_n)
        if (!reset_n) begin
            holdoff <= '0;
            ring_en <= 1'b0;
            ready   <= 1'b0;
        end else begin
            holdoff <= holdoff + 9'd1;
            if (holdoff == RING_EN_COUNT) ring_en <= 1'b1;
            if (holdoff == READY_COUNT)   ready   <= 1'b1;
        end

    // sequencer clock, stopped while idle
    sg13g2_lgcp_1 sequencer_gate (
        .GCLK(sequencer_clock),
        .CLK (clk),
        .GATE(accept | (state != IDLE))
    );

    // sequencer
    // clear stays high from reset to the first conversion, so the counter
    // leaves reset at zero.
    always_ff @(posedge sequencer_clock or negedge reset_n)
        if (!reset_n) begin
            state   <= IDLE;
            precise <= 1'b0;
            cycles  <= '0;
            gate    <= 1'b0;
            clear   <= 1'b1;
            done    <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (accept) begin
                        state   <= CLEARING;
                        precise <= range;
                        clear   <= 1'b1;
                        done    <= 1'b0;
                    end

                CLEARING: begin
                    state  <= GATING;
                    cycles <= '0;
                    clear  <= 1'b0;
                    gate   <= 1'b1;
                end

                GATING:
                    if (cycles == (precise ? PRECISE_CYCLES : FAST_CYCLES) - 11'd1) begin
                        state  <= SETTLING;
                        cycles <= '0;
                        gate   <= 1'b0;
                    end else begin
                        cycles <= cycles + 11'd1;
                    end

                SETTLING:
                    if (cycles == SETTLE_CYCLES - 11'd1) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        cycles <= cycles + 11'd1;
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
