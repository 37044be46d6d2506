// reset test: no output of the test-mode logic may be x or z once rst_n has been low, whatever
// the state before; outputs are sampled every 10 ns from 1 ns into the reset on

`timescale 1ns / 1ps

module ophrel_test_reset_tb;

    localparam real T = 1953.125;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic test = 1'b1;
    logic tsel = 1'b0;
    logic dout = 1'b0;
    logic sclk = 1'b0;
    logic sdo, done;

    ophrel_test dut (
        .clk, .rst_n, .test, .tsel, .dout, .sclk, .sdo, .done
    );

    always #(T / 2.0) clk = ~clk;
    always @(posedge clk) dout <= #50.0 $urandom_range(1, 0);

    int reset_x = 0;
    bit watch = 0;

    initial forever begin
        #10.0;
        if (watch && ($isunknown(sdo) || $isunknown(done))) begin
            reset_x++;
            if (reset_x <= 10) $display("x or z at %0.0f ns: done %b sdo %b", $realtime, done, sdo);
        end
    end

    task automatic pulse_reset();
        rst_n = 1'b0;
        #1.0 watch = 1;
        repeat (2) @(posedge clk);
        #100.0 rst_n = 1'b1;
    endtask

    task automatic sclk_burst(input int n);
        repeat (n) begin
            #20.0 sclk = 1'b1;
            #20.0 sclk = 1'b0;
        end
    endtask

    initial begin
        // power-up: every flop unknown, rst_n unknown, then low
        #(T / 3.0);
        pulse_reset();
        sclk_burst(20);
        repeat (40) @(posedge clk);

        // reset in the middle of a window, with sclk running
        fork
            sclk_burst(200);
            #3000.0 pulse_reset();
        join
        repeat (4200) @(posedge clk);

        // reset during a reading: done high and the count half shifted out
        if (done !== 1'b1) begin
            reset_x++;
            $display("done not high before the last reset: the case cannot run");
        end
        sclk_burst(8);
        pulse_reset();
        tsel = 1'b1;
        sclk_burst(20);
        repeat (40) @(posedge clk);

        $display("reset_x = %0d", reset_x);
        $finish;
    end

endmodule
