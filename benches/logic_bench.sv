// Self-checking testbench of the conversion logic around the sensor model
`timescale 1ns / 10ps

module logic_bench;

    localparam real CLK_HALF_NS  = 50.0;
    localparam real CLK_HZ       = 10e6;
    localparam real RAIL_V       = 3.3;
    localparam real VREF_V       = 1.2;
    localparam real BROWNOUT_V   = 2.0;
    localparam real OVERDRIVE_NS = 1.25;

    localparam int FAST_CYCLES     = 64;
    localparam int PRECISE_CYCLES  = 1024;
    localparam int RING_EN_CYCLES  = 256;
    localparam int READY_CYCLES    = 320;
    localparam int FAST_DONE_LIMIT = 80;
    localparam int ACCEPT_LIMIT    = 3;

    // Timeouts in clk cycles, so a stuck sequence ends the case instead of the run
    localparam int POWER_UP_TIMEOUT   = 600;
    localparam int CONVERSION_TIMEOUT = PRECISE_CYCLES + 40;
    localparam real WATCHDOG_NS       = 5e6;

    logic clk, rst_n, start, range, overdrive, fast_osc;
    logic [2:0] rtrim;
    logic [3:0] itrim;
    real vdda, temperature;

    real vcore, reference_a, frequency_hz;
    logic sgood, model_osc, osc;
    logic ring_en, ready, done;
    logic [14:0] count;

    int failures;
    int checks;

    // sensor model and the three logic modules
    ott_sensor_model sensor (
        .vdda        (vdda),
        .vref        (VREF_V),
        .temperature (temperature),
        .rtrim       (rtrim),
        .itrim       (itrim),
        .ring_en     (ring_en),
        .vcore       (vcore),
        .sgood       (sgood),
        .reference_a (reference_a),
        .frequency_hz(frequency_hz),
        .osc         (model_osc)
    );

    // The saturation case swaps in a 400 MHz clock, above anything the ring makes at any code.
    assign osc = overdrive ? fast_osc : model_osc;

    ott_digital digital (
        .clk    (clk),
        .rst_n  (rst_n),
        .sgood  (sgood),
        .start  (start),
        .range  (range),
        .osc    (osc),
        .ring_en(ring_en),
        .ready  (ready),
        .done   (done),
        .count  (count)
    );

    // clocks
    initial begin
        clk = 1'b0;
        forever #(CLK_HALF_NS) clk = ~clk;
    end

    initial begin
        fast_osc = 1'b0;
        forever #(OVERDRIVE_NS) fast_osc = overdrive ? ~fast_osc : 1'b0;
    end

    // event times
    realtime start_rise, done_fall, done_rise, gate_rise, gate_fall, clk_rise;
    realtime release_time, ring_en_rise, ready_rise, clear_rise, done_fall_offset;
    int gate_rises, done_rises, osc_edges;

    always @(posedge clk) clk_rise = $realtime;
    always @(posedge start) start_rise = $realtime;
    always @(posedge sgood) release_time = $realtime;
    always @(posedge ring_en) ring_en_rise = $realtime;
    always @(posedge ready) ready_rise = $realtime;
    always @(posedge digital.clear) clear_rise = $realtime;
    always @(posedge model_osc) osc_edges++;

    // The clk edge is recorded before the flops update in the same time step, so a done that falls on
    // that edge reads an offset of zero.
    always @(negedge done) begin
        done_fall = $realtime;
        done_fall_offset = $realtime - clk_rise;
    end

    always @(posedge done) begin
        done_rise = $realtime;
        done_rises++;
    end

    always @(posedge digital.gate) begin
        gate_rise = $realtime;
        gate_rises++;
    end

    always @(negedge digital.gate) gate_fall = $realtime;

    // checking
    function automatic void check(input string name, input bit pass, input string detail);
        checks++;
        if (pass) begin
            $display("pass %s: %s", name, detail);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endfunction

    function automatic real expected_count(input int cycles);
        return frequency_hz * cycles / CLK_HZ;
    endfunction

    function automatic int clk_cycles(input realtime from, input realtime to);
        return $rtoi((to - from) / (2.0 * CLK_HALF_NS) + 0.5);
    endfunction

    task automatic rail_to(input real target);
        real first;

        first = vdda;
        for (int step = 1; step <= 20; step++) begin
            vdda = first + (target - first) * step / 20.0;
            #50;
        end
    endtask

    // Raises start 37 ns after a clk edge, waits for done and drops start again.
    // Returns the count and whether done came back in time.
    task automatic convert(input bit precise, output logic [14:0] result, output bit finished);
        int cycles;
        bit accepted;

        @(posedge clk);
        #37;
        range = precise;
        start = 1'b1;

        cycles = 0;
        while (done !== 1'b0 && cycles < ACCEPT_LIMIT + 2) begin
            @(posedge clk);
            cycles++;
        end
        accepted = (done === 1'b0);

        cycles = 0;
        while (done !== 1'b1 && cycles < CONVERSION_TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        finished = accepted && (done === 1'b1);
        result = count;

        #20;
        start = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    task automatic conversion_case(input string name, input real celsius, input bit precise);
        logic [14:0] result;
        bit finished;
        int cycles;
        real expected;

        temperature = celsius;
        cycles = precise ? PRECISE_CYCLES : FAST_CYCLES;
        convert(precise, result, finished);
        expected = expected_count(cycles);
        check(name, finished && result !== 15'h7fff && $abs(real'(result) - expected) <= 1.0,
              $sformatf("count %0d against %.2f from the model at %.1f MHz", result, expected, frequency_hz / 1e6));
        check({name, "_gate"}, clk_cycles(gate_rise, gate_fall) == cycles,
              $sformatf("gate %0d clk cycles", clk_cycles(gate_rise, gate_fall)));
        if (!precise)
            check({name, "_done_time"}, clk_cycles(start_rise, done_rise) <= FAST_DONE_LIMIT,
                  $sformatf("done %.2f us after start", (done_rise - start_rise) / 1000.0));
    endtask

    // Start while the conversion's gate is open, with the other range. The running conversion must
    // keep its own gate and finish once, and nothing must follow it.
    task automatic start_during_conversion;
        logic [14:0] result;
        int rises, cycles;
        real expected;

        temperature = 40.0;
        rises = done_rises;
        @(posedge clk);
        #37;
        range = 1'b0;
        start = 1'b1;
        repeat (20) @(posedge clk);
        start = 1'b0;
        repeat (3) @(posedge clk);
        #37;
        range = 1'b1;
        start = 1'b1;
        repeat (3) @(posedge clk);
        start = 1'b0;
        range = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < CONVERSION_TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        result = count;
        expected = expected_count(FAST_CYCLES);
        check("start_during_conversion", done === 1'b1 && $abs(real'(result) - expected) <= 1.0,
              $sformatf("count %0d against %.2f for the fast gate", result, expected));

        rises = gate_rises;
        repeat (PRECISE_CYCLES + 20) @(posedge clk);
        check("start_during_conversion_ignored", gate_rises == rises && done === 1'b1,
              $sformatf("%0d gate openings after the conversion", gate_rises - rises));
    endtask

    // Back-to-back conversions that change range: done must fall on the clk edge that accepts the
    // next start, at most three cycles after start rises, and stay low until the new count is in.
    task automatic back_to_back(input string name, input bit precise);
        logic [14:0] result;
        bit finished;
        realtime accept_edge;
        int cycles;
        real expected;

        cycles = precise ? PRECISE_CYCLES : FAST_CYCLES;
        convert(precise, result, finished);
        accept_edge = done_fall;
        expected = expected_count(cycles);
        check(name, finished && $abs(real'(result) - expected) <= 1.0,
              $sformatf("count %0d against %.2f", result, expected));
        check({name, "_done_fall"},
              done_fall > start_rise && done_fall - start_rise <= ACCEPT_LIMIT * 2.0 * CLK_HALF_NS &&
              done_fall_offset == 0.0 && done_fall == clear_rise,
              $sformatf("done fell %.0f ns after start, %.2f ns after a clk edge and %.0f ns after clear rose",
                        done_fall - start_rise, done_fall_offset, done_fall - clear_rise));
        check({name, "_clear_edge"}, clk_cycles(accept_edge, gate_rise) == 1,
              $sformatf("gate opened %0d clk cycles after done fell", clk_cycles(accept_edge, gate_rise)));
    endtask

    // Brown-out: the rail falls below supply-good's falling threshold and comes back.
    task automatic brown_out(input string name, input bit in_conversion);
        logic [14:0] result;
        bit finished;
        int edges;
        real expected;

        if (!in_conversion)
            check({name, "_done_before"}, done === 1'b1, "done high before the dip");

        if (in_conversion) begin
            temperature = 80.0;
            @(posedge clk);
            #37;
            range = 1'b1;
            start = 1'b1;
            repeat (300) @(posedge clk);
            check({name, "_gate_open"}, digital.gate === 1'b1 && osc !== 1'bx, "conversion under way at the dip");
        end

        rail_to(BROWNOUT_V);
        #200;
        check({name, "_reset"}, sgood === 1'b0 && ready === 1'b0 && ring_en === 1'b0 && done === 1'b0 &&
                                digital.gate === 1'b0,
              $sformatf("sgood %b ready %b ring_en %b done %b gate %b", sgood, ready, ring_en, done, digital.gate));

        edges = osc_edges;
        #1000;
        check({name, "_ring_stopped"}, osc_edges == edges && model_osc === 1'b0,
              $sformatf("%0d ring edges in 1 us after the dip", osc_edges - edges));
        start = 1'b0;

        rail_to(RAIL_V);
        power_up_wait({name, "_ready_again"});

        temperature = 0.0;
        convert(1'b0, result, finished);
        expected = expected_count(FAST_CYCLES);
        check({name, "_next_conversion"}, finished && $abs(real'(result) - expected) <= 1.0,
              $sformatf("count %0d against %.2f", result, expected));
    endtask

    task automatic power_up_wait(input string name);
        int cycles;

        cycles = 0;
        while (ready !== 1'b1 && cycles < POWER_UP_TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        check(name, ready === 1'b1 && $abs(clk_cycles(release_time, ready_rise) - READY_CYCLES) <= 1 &&
                    $abs(clk_cycles(release_time, ring_en_rise) - RING_EN_CYCLES) <= 1,
              $sformatf("ring_en %0d and ready %0d clk cycles after the release",
                        clk_cycles(release_time, ring_en_rise), clk_cycles(release_time, ready_rise)));
    endtask

    initial begin
        failures = 0;
        checks = 0;
        gate_rises = 0;
        done_rises = 0;
        vdda = 0.0;
        temperature = 25.0;
        rtrim = 3'd4;
        itrim = 4'd6;
        rst_n = 1'b0;
        start = 1'b0;
        range = 1'b0;
        overdrive = 1'b0;
        #500;
        rst_n = 1'b1;

        // start before ready, as a pulse on the way up
        fork
            power_up_wait("power_up");
            begin
                for (int step = 1; step <= 100; step++) begin
                    vdda = RAIL_V * step / 100.0;
                    #100;
                end
                wait (sgood === 1'b1);
                repeat (100) @(posedge clk);
                #37;
                start = 1'b1;
                repeat (5) @(posedge clk);
                start = 1'b0;
            end
        join
        check("start_before_ready", gate_rises == 0 && done === 1'b0,
              $sformatf("%0d gate openings before ready", gate_rises));
        repeat (50) @(posedge clk);
        check("start_before_ready_after", gate_rises == 0 && done === 1'b0,
              $sformatf("%0d gate openings after ready", gate_rises));

        // fast and precise conversions over temperature
        conversion_case("fast_minus20", -20.0, 1'b0);
        conversion_case("precise_minus20", -20.0, 1'b1);
        conversion_case("fast_25", 25.0, 1'b0);
        conversion_case("precise_25", 25.0, 1'b1);
        conversion_case("fast_85", 85.0, 1'b0);
        conversion_case("precise_85", 85.0, 1'b1);
        conversion_case("fast_110", 110.0, 1'b0);
        conversion_case("precise_110", 110.0, 1'b1);

        // other trim codes
        rtrim = 3'd7;
        itrim = 4'd15;
        conversion_case("fast_top_codes", 25.0, 1'b0);
        conversion_case("precise_top_codes", -20.0, 1'b1);
        rtrim = 3'd0;
        itrim = 4'd0;
        conversion_case("fast_bottom_codes", 110.0, 1'b0);
        rtrim = 3'd4;
        itrim = 4'd6;

        // a start during a conversion
        start_during_conversion();

        // back-to-back conversions that change range
        temperature = 60.0;
        back_to_back("back_to_back_precise", 1'b1);
        back_to_back("back_to_back_fast", 1'b0);
        back_to_back("back_to_back_precise_again", 1'b1);

        // counter saturation
        overdrive = 1'b1;
        begin
            logic [14:0] result;
            bit finished;

            convert(1'b1, result, finished);
            check("saturation", finished && result === 15'h7fff,
                  $sformatf("count %h after about 40960 edges", result));
        end
        overdrive = 1'b0;

        // start held high through reset
        begin
            logic [14:0] result;
            bit finished;
            int rises;
            real expected;

            @(posedge clk);
            #37;
            start = 1'b1;
            #200;
            rst_n = 1'b0;
            #1000;
            check("start_held_reset", ready === 1'b0 && ring_en === 1'b0 && done === 1'b0,
                  $sformatf("ready %b ring_en %b done %b in reset", ready, ring_en, done));
            rises = gate_rises;
            release_time = $realtime;
            rst_n = 1'b1;
            power_up_wait("start_held_reset_ready_again");
            repeat (100) @(posedge clk);
            check("start_held_reset_never_fires", gate_rises == rises && done === 1'b0,
                  $sformatf("%0d gate openings with start held", gate_rises - rises));
            start = 1'b0;
            repeat (4) @(posedge clk);

            temperature = 25.0;
            convert(1'b0, result, finished);
            expected = expected_count(FAST_CYCLES);
            check("start_held_reset_next_conversion", finished && $abs(real'(result) - expected) <= 1.0,
                  $sformatf("count %0d against %.2f", result, expected));
        end

        // brown-out with done high, then in the middle of a conversion
        brown_out("brown_out_done_high", 1'b0);
        brown_out("brown_out_in_conversion", 1'b1);

        $display("logic_bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case ends the run as one more failure.
    initial begin
        #(WATCHDOG_NS);
        $display("FAIL watchdog: the cases did not end within %.0f us", WATCHDOG_NS / 1000.0);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
