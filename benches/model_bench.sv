// Sensor model with its fitted parameters: frequencies for the agreement, precise counts at 110 C
`timescale 1ns / 10ps

module model_bench;

    localparam real CLK_HALF_NS = 50.0;
    localparam real RAIL_V      = 3.3;
    localparam real VREF_V      = 1.2;
    localparam int  TIMEOUT     = 2000;

    logic clk, rst_n, start, range;
    logic [2:0] rtrim;
    logic [3:0] itrim;
    real vdda, temperature;

    real vcore, reference_a, frequency_hz;
    logic sgood, osc;
    logic ring_en, ready, done;
    logic [14:0] count;

    // fitted parameters, written by the model bench
    ott_sensor_model #(
`include "ott_sensor_params.svh"
    ) sensor (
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
        .osc         (osc)
    );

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

    initial begin
        clk = 1'b0;
        forever #(CLK_HALF_NS) clk = ~clk;
    end

    task automatic precise_count(input real celsius);
        int cycles;

        temperature = celsius;
        @(posedge clk);
        #37;
        range = 1'b1;
        start = 1'b1;
        cycles = 0;
        while (done !== 1'b0 && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        while (done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        start = 1'b0;
        if (done === 1'b1) $display("model count %.1f %0d", celsius, count);
        else $display("model bench: no done at %.1f C", celsius);
        repeat (4) @(posedge clk);
    endtask

    initial begin
        int code;
        real centres[3];

        centres = '{-20.0, 25.0, 110.0};
        rtrim = $value$plusargs("rtrim=%d", code) ? code[2:0] : 3'bx;
        itrim = $value$plusargs("itrim=%d", code) ? code[3:0] : 4'bx;
        vdda = 0.0;
        temperature = 25.0;
        rst_n = 1'b1;
        start = 1'b0;
        range = 1'b0;

        // frequencies at the judged temperatures and half a degree either side
        vdda = RAIL_V;
        foreach (centres[centre])
            for (int offset = -1; offset <= 1; offset++) begin
                temperature = centres[centre] + 0.5 * offset;
                #1;
                $display("model frequency %.1f %.9e", temperature, frequency_hz);
            end

        // precise counts either side of 110 C
        for (int cycle = 0; cycle < TIMEOUT && ready !== 1'b1; cycle++) @(posedge clk);
        precise_count(105.0);
        precise_count(115.0);
        $display("model bench done");
        $finish;
    end

endmodule
