// drives the model with a dc level or a tone, one value a clock, and writes dout as sampled on
// the falling edge of clk, one bit a line, and the peaks of |u1| and |u2| in OUT.peaks

`timescale 1ns / 1ps

module model_tb;

    parameter real GAIN1 = 1.0e9;
    parameter real GAIN2 = 1.0e9;
    parameter real CLIP1 = 100.0;
    parameter real CLIP2 = 100.0;
    parameter real VOS_C = 0.0;
    parameter real VIN_UV = 0.0;
    parameter integer SEED = 1;
    parameter integer CLOCKS = 256;
    parameter real DC = 0.0;            // input in units of full scale
    parameter real AMPLITUDE = 0.0;     // tone peak in units of full scale
    parameter integer TONE_BIN = 0;     // cycles of the tone in RECORD clocks
    parameter integer RECORD = 65536;
    parameter OUT = "bits.txt";

    localparam real PERIOD = 1953.125;
    localparam real VCM = 0.6;
    localparam real HALF_FS = 0.2;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    real inp = VCM;
    real inn = VCM;
    real zero = VCM;
    wire dout;
    real x;
    integer n;
    integer file;
    real peak1 = 0.0;
    real peak2 = 0.0;

    ophrel_model #(
        .GAIN1(GAIN1), .GAIN2(GAIN2), .CLIP1(CLIP1), .CLIP2(CLIP2),
        .VOS_C(VOS_C), .VIN_UV(VIN_UV), .SEED(SEED)
    ) dut (
        .clk(clk), .inp(inp), .inn(inn), .tinp(zero), .tinn(zero),
        .test(1'b0), .tsel(1'b0), .dout(dout)
    );

    initial begin
        file = $fopen(OUT, "w");
        if (file == 0) begin
            $display("model_tb: cannot write %s", OUT);
            $finish(1);
        end
        for (n = 0; n < CLOCKS; n = n + 1) begin
            x = DC + AMPLITUDE * $sin(2.0 * PI * TONE_BIN * n / RECORD);
            inp = VCM + HALF_FS * x;
            inn = VCM - HALF_FS * x;
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            #0.001 $fdisplay(file, "%0d", dout);
            if ($abs(dut.u1) > peak1) peak1 = $abs(dut.u1);
            if ($abs(dut.u2) > peak2) peak2 = $abs(dut.u2);
        end
        $fclose(file);
        file = $fopen({OUT, ".peaks"}, "w");
        $fdisplay(file, "%.6f %.6f", peak1, peak2);
        $fclose(file);
        $finish;
    end

endmodule
