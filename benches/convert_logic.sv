// Mapped ott_gate_sync, ott_control and ott_counter for the convert deck, brought to just before ready.
// Power-up is the system bench's job. Here the control logic gets a burst of fast clock edges after reset, so
// its hold-off counter stands a few cycles short of ready with the ring already started, and the tile clock takes
// over from there. The progress lines carry no '=', since signoff reads such a line as a figure.
`timescale 1ns / 10ps

module ott_convert_logic (
    input         clk,
    input         rst_n,
    input         sgood,
    input         start,
    input         range,
    input         osc,
    output        gate,
    output        ring_en,
    output        ready,
    output        done,
    output [14:0] count
);

    logic clear;

    function automatic real now_us();
        return $realtime / 1000.0;
    endfunction

    // The hold-off counter reaches 254 (ring_en) on the 256th edge after the release and 318 (ready) on the
    // 320th, so 312 burst edges start the ring and leave it 8 tile clock cycles short of ready. The gate then
    // opens about 1.5 us after the ring's start, when the regulator is within a few mV of its level.
    localparam int  BURST_EDGES   = 312;
    localparam real BURST_HALF_NS = 1.0;
    localparam real TICK_NS       = 1000.0;

    logic bursting = 1'b1;
    logic burst_clk = 1'b0;
    wire  logic_clk = bursting ? burst_clk : clk;

    ott_system_logic logic_core (
        .clk    (logic_clk),
        .rst_n  (rst_n),
        .sgood  (sgood),
        .start  (start),
        .range  (range),
        .osc    (osc),
        .gate   (gate),
        .clear  (clear),
        .ring_en(ring_en),
        .ready  (ready),
        .done   (done),
        .count  (count)
    );

    // fast hold-off
    // The hand-over waits 10 ns past a falling clk edge, so clk is low and makes no extra edge.
    initial begin
        wait (rst_n === 1'b1 && sgood === 1'b1);
        $display("convert: reset released at %0.2f us", now_us());
        #(10.0);
        repeat (BURST_EDGES) begin
            #(BURST_HALF_NS) burst_clk = 1'b1;
            #(BURST_HALF_NS) burst_clk = 1'b0;
        end
        @(negedge clk);
        #(10.0);
        bursting = 1'b0;
    end

    // progress
    initial forever begin
        #(TICK_NS);
        $display("convert: %0.1f us simulated", now_us());
        $fflush;
    end

    always @(posedge ring_en) begin
        $display("convert: ring started at %0.2f us", now_us());
        $fflush;
    end

    always @(posedge ready) begin
        $display("convert: ready at %0.2f us", now_us());
        $fflush;
    end

    always @(posedge gate) begin
        $display("convert: gate open at %0.2f us", now_us());
        $fflush;
    end

    always @(negedge gate)
        if ($realtime > 0) begin
            $display("convert: gate closed at %0.2f us", now_us());
            $fflush;
        end

    always @(posedge done) begin
        $display("convert: done at %0.2f us, count %0d", now_us(), logic_core.counted);
        $fflush;
    end

endmodule
