// real-number model of the modulator, one update a clock (Boser-Wooley, both integrator gains 1/2)
//
//   u1[n+1] = clip1(p1 u1[n] + g1 (x[n] + e[n] - v[n]))
//   u2[n+1] = clip2(p2 u2[n] + g2 (u1[n] - v[n]))
//   v[n]    = sign(u2[n] + vos_c)
//
// x, u, v are in units of vref (0.4 V differential). A finite OTA gain A leaves the charge
// b = C1/C2 a clock short and the integrator leaky: p = (1 + 1/A) / (1 + (1 + b)/A), about
// 1 - b/A, and g = b / (1 + (1 + b)/A). e[n] is white Gaussian noise whose in-band part is the
// input-referred estimate vin_uv: sigma = vin_uv sqrt(OSR).

`timescale 1ns / 1ps

module ophrel_model #(
    parameter real GAIN1 = 1.0e9,       // OTA1 DC gain in int1, V/V
    parameter real GAIN2 = 1.0e9,       // OTA2 DC gain in int2, V/V
    parameter real CLIP1 = 100.0,       // |u1| where int1 stops, in vref
    parameter real CLIP2 = 100.0,       // |u2| where int2 stops, in vref
    parameter real VOS_C = 0.0,         // comparator offset referred to u2, in vref
    parameter real VIN_UV = 0.0,        // in-band input noise, uVrms
    parameter integer SEED = 1,
    parameter real T_DOUT = 50.0        // ns from clk rising to dout
) (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    input  real  tinp,
    input  real  tinn,
    input  logic test,
    input  logic tsel,
    output logic dout
);

    localparam real VREF = 0.4;
    localparam real B = 0.5;
    localparam real OSR = 128.0;

    localparam real P1 = (1.0 + 1.0 / GAIN1) / (1.0 + (1.0 + B) / GAIN1);
    localparam real G1 = B / (1.0 + (1.0 + B) / GAIN1);
    localparam real P2 = (1.0 + 1.0 / GAIN2) / (1.0 + (1.0 + B) / GAIN2);
    localparam real G2 = B / (1.0 + (1.0 + B) / GAIN2);
    localparam real SIGMA = VIN_UV * 1.0e-6 * $sqrt(OSR) / VREF;

    real u1 = 0.0;
    real u2 = 0.0;
    real v = 1.0;
    real x;
    real e;
    integer seed = SEED;

    initial dout = 1'b0;

    function automatic real clip(input real u, input real level);
        if (u > level) return level;
        if (u < -level) return -level;
        return u;
    endfunction

    // strobe: int2 holds u2 through phase 1
    always @(posedge clk) begin
        v = (u2 + VOS_C >= 0.0) ? 1.0 : -1.0;
        dout <= #(T_DOUT) (v > 0.0);
    end

    // sampling ends with phase 1; phase 2 integrates against the dac
    always @(negedge clk) begin
        if (!test)
            x = (inp - inn) / VREF;
        else if (tsel)
            x = (tinp - tinn) / VREF;
        else
            x = 0.0;
        e = SIGMA * $dist_normal(seed, 0, 1000000) * 1.0e-6;

        u2 = clip(P2 * u2 + G2 * (u1 - v), CLIP2);
        u1 = clip(P1 * u1 + G1 * (x + e - v), CLIP1);
    end

endmodule
