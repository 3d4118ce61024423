// Real-number model of the OttTileThermometer analog macro.
// The regulator follows the rail, supply-good trips with hysteresis and waits for vcore, the threshold
// reference sets V_GS / R1, the mirror trim scales it and the starved ring turns the current into a clock
// whose period is N C vcore / I. Every value is recomputed at each half period, so osc follows a change
// of temperature, rail or trim from its next edge on.
// Femtosecond precision keeps the rounding of each half period under 1 ppm of a count.
`timescale 1ns / 1fs

// The defaults are the typical corner: the temperature terms and RING_C_F as the model bench fitted them on the
// schematic, the rest from the cells' sizes and the plan's trip levels.
module ott_sensor_model #(
    // threshold reference, V_GS of M1 at 25 C and its drift
    parameter real VGS_25_V       = 0.33,
    parameter real VGS_TC_V       = -0.880e-3,
    parameter real VGS_TC2_V      = -2.86e-6,

    // R1 in rppd units: the fixed part plus the 4, 2 and 1 unit segments that rtrim shorts
    parameter real R1_UNIT_OHM    = 10.4e3,
    parameter int  R1_FIXED_UNITS = 24,
    parameter real R1_TC1         = 170e-6,

    // mirror trim, fixed bank plus itrim shunt units over the eight units of the diode M3
    // The drawn bank has 14 fixed units, which centres the code over the corners.
    parameter int  MIRROR_FIXED_UNITS = 14,
    parameter int  MIRROR_DIODE_UNITS = 8,
    parameter real STARVER_RATIO      = 4.0,

    // ring, effective node capacitance with devices and sense buffer
    parameter int  RING_STAGES    = 3,
    parameter real RING_C_F       = 53.15e-15,

    // regulator
    parameter real LDO_LINE       = 0.093e-3,
    parameter real LDO_NOMINAL_V  = 3.3,
    parameter real LDO_DROPOUT_V  = 0.3,

    // supply-good and level shifter
    parameter real SGOOD_RISE_V   = 2.47,
    parameter real SGOOD_FALL_V   = 2.20,
    parameter real SHIFT_VCORE_V  = 0.9
) (
    input  real        vdda,
    input  real        vref,
    input  real        temperature,
    input  logic [2:0] rtrim,
    input  logic [3:0] itrim,
    input  logic       ring_en,
    output real        vcore,
    output logic       sgood,
    output real        reference_a,
    output real        frequency_hz,
    output logic       osc
);

    real  delta_t;
    real  vgs;
    real  r1;
    real  mirror_ratio;
    real  ring_current;
    logic rail_good;

    // regulator: unity feedback above dropout, the rail minus dropout below
    always @*
        if (vdda - LDO_DROPOUT_V >= vref) vcore = vref + LDO_LINE * (vdda - LDO_NOMINAL_V);
        else if (vdda > LDO_DROPOUT_V)    vcore = vdda - LDO_DROPOUT_V;
        else                              vcore = 0.0;

    // supply-good, hysteretic on the rail, carried over only above 0.9 V of vcore
    initial rail_good = 1'b0;

    always @(vdda)
        if (vdda >= SGOOD_RISE_V)     rail_good = 1'b1;
        else if (vdda < SGOOD_FALL_V) rail_good = 1'b0;

    assign sgood = rail_good && (vcore > SHIFT_VCORE_V);

    // reference current and ring frequency
    always @* begin
        delta_t      = temperature - 25.0;
        vgs          = VGS_25_V + VGS_TC_V * delta_t + VGS_TC2_V * delta_t * delta_t;
        r1           = R1_UNIT_OHM * (R1_FIXED_UNITS + 7 - rtrim) * (1.0 + R1_TC1 * delta_t);
        reference_a  = vgs / r1;
        mirror_ratio = real'(MIRROR_FIXED_UNITS + itrim) / MIRROR_DIODE_UNITS;
        ring_current = STARVER_RATIO * mirror_ratio * reference_a;
        frequency_hz = (vcore > 0.0) ? ring_current / (RING_STAGES * RING_C_F * vcore) : 0.0;
    end

    // oscillator output
    // The ring runs only with ring_en and a live core supply. When either falls, osc is parked low at
    // once, as the ring's park devices do, and the half period in flight is dropped.
    initial osc = 1'b0;

    always @(negedge ring_en or negedge sgood) osc = 1'b0;

    always begin
        wait (ring_en === 1'b1 && sgood === 1'b1 && frequency_hz > 0.0);
        while (ring_en === 1'b1 && sgood === 1'b1 && frequency_hz > 0.0) begin
            #(0.5e9 / frequency_hz);
            if (ring_en === 1'b1 && sgood === 1'b1) osc = ~osc;
        end
        osc = 1'b0;
    end

endmodule
