// Power-up and reset of the conversion logic with every input held at one level
`timescale 1ns / 10ps

module reset_test;

    localparam real CLK_HALF_NS = 50.0;
    localparam real OSC_HALF_NS = 8.0;
    localparam int  RESET_NS    = 2000;

    logic        level;
    logic        clk, rst_n, sgood, start, range, osc;
    logic        clk_run, osc_run;
    logic        gate, clear, ring_en, ready, done, gclk;
    logic [14:0] count;
    logic [19:0] outputs;
    logic [19:0] unknown;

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

    assign outputs = {count, done, ready, ring_en, gate, clear};

    // clocks held at the test level until they are started
    initial begin
        clk = level;
        forever #(CLK_HALF_NS) clk = clk_run ? ~clk : level;
    end

    initial begin
        osc = level;
        forever #(OSC_HALF_NS) osc = osc_run ? ~osc : level;
    end

    // the ring runs once ring_en is up, as the analog side does
    always @(ring_en) osc_run = (ring_en === 1'b1);

    task automatic look;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("level=%d", level)) begin
            $display("reset_test: no +level given");
            $fatal(1);
        end
        unknown = '0;
        clk_run = 1'b0;
        osc_run = 1'b0;
        rst_n = 1'b0;
        sgood = level;
        start = level;
        range = level;

        // release, then look after the synchroniser, at ready and after it
        #(RESET_NS);
        sgood = 1'b1;
        rst_n = 1'b1;
        clk_run = 1'b1;
        repeat (5) @(posedge clk);
        look();
        repeat (330) @(posedge clk);
        look();
        start = 1'b0;
        repeat (3) @(posedge clk);
        look();

        $display("reset_test level %0d: unknown outputs %b (count[14:0] done ready ring_en gate clear)", level,
                 unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
