// Runs one conversion per accepted start in the 10 MHz clk domain.
// A rising edge of the synchronised start, taken while ready is high and the
// sequencer is idle, samples range, clears the counter for one cycle, holds
// gate high for 64 or 1024 cycles, waits three cycles for the ripple to settle
// and raises done. The sequencer sits behind a kit clock gate that is closed
// while idle, and the ready hold-off behind one that closes once ready is set.
module ott_control (
    input  logic clk,
    input  logic rst_n,
    input  logic sgood,
    input  logic start,
    input  logic range,
    output logic gate,
    output logic clear,
    output logic ready,
    output logic done
);

    typedef enum logic [1:0] {
        IDLE,
        CLEARING,
        GATING,
        SETTLING
    } state_t;

    logic        reset_n;
    logic [2:0]  start_sync;
    logic        start_edge;
    logic        accept;
    logic        sequencer_clock;
    logic        holdoff_clock;
    logic [3:0]  holdoff;
    state_t      state;
    logic        range_precise;
    logic [10:0] cycles;
    logic        clear_n;

    // A low supply-good resets the logic like rst_n. Release is not
    // synchronised because only holdoff[0] can change on the first edge after it.
    assign reset_n = rst_n & sgood;

    // start synchroniser and edge detect
    // The flops reset to ones, so a start held high through reset never fires.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) start_sync <= 3'b111;
        else          start_sync <= {start_sync[1:0], start};

    assign start_edge = start_sync[1] & ~start_sync[2];
    assign accept     = start_edge & ready & (state == IDLE);

    // ready hold-off, 16 cycles after reset release
    sg13g2_lgcp_1 holdoff_gate (
        .GCLK(holdoff_clock),
        .CLK (clk),
        .GATE(~ready)
    );

    always_ff @(posedge holdoff_clock or negedge reset_n)
        if (!reset_n) begin
            holdoff <= '0;
            ready   <= 1'b0;
        end else if (holdoff == 4'd15) begin
            ready   <= 1'b1;
        end else begin
            holdoff <= holdoff + 4'd1;
        end

    // sequencer clock gate
    sg13g2_lgcp_1 sequencer_gate (
        .GCLK(sequencer_clock),
        .CLK (clk),
        .GATE(accept | (state != IDLE))
    );

    // sequencer
    // clear is stored inverted so that it is high during reset and the counter
    // leaves reset at zero.
    always_ff @(posedge sequencer_clock or negedge reset_n)
        if (!reset_n) begin
            state         <= IDLE;
            range_precise <= 1'b0;
            cycles        <= '0;
            gate          <= 1'b0;
            clear_n       <= 1'b0;
            done          <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (accept) begin
                        state         <= CLEARING;
                        range_precise <= range;
                        clear_n       <= 1'b0;
                        done          <= 1'b0;
                    end

                CLEARING: begin
                    state   <= GATING;
                    cycles  <= '0;
                    clear_n <= 1'b1;
                    gate    <= 1'b1;
                end

                GATING:
                    if (cycles == (range_precise ? 11'd1023 : 11'd63)) begin
                        state  <= SETTLING;
                        cycles <= '0;
                        gate   <= 1'b0;
                    end else begin
                        cycles <= cycles + 11'd1;
                    end

                SETTLING:
                    if (cycles == 11'd2) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        cycles <= cycles + 11'd1;
                    end

                default:
                    state <= IDLE;
            endcase
        end

    assign clear = ~clear_n;

endmodule
