// self-checking bench: the test-mode logic around the modulator model
//
// the expected counts come from the bench's own record of dout at every falling clk edge: after
// a change of test or tsel between edges c and c+1, the window counts edges c+36 to c+4131 and
// done rises at edge c+4132 (two synchroniser stages, the restart edge, 32 skipped)

`timescale 1ns / 1ps

module ophrel_test_tb;

    localparam real T = 1953.125;       // clk period, ns
    localparam real TS = 40.0;          // sclk period, ns (25 MHz)
    localparam int FIRST = 36;          // first counted edge after a change
    localparam int LASTE = 4131;        // last counted edge after a change
    localparam int NBITS = 13;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic test = 1'b0;
    logic tsel = 1'b0;
    logic sclk = 1'b0;
    logic dout, sdo, done;
    real inp = 0.65, inn = 0.55;        // normal-mode input, +1/4 fs
    real tinp = 0.6, tinn = 0.6;

    ophrel_model model (
        .clk, .inp, .inn, .tinp, .tinn, .test, .tsel, .dout
    );

    ophrel_test dut (
        .clk, .rst_n, .test, .tsel, .dout, .sclk, .sdo, .done
    );

    always #(T / 2.0) clk = ~clk;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.0f ns: %s", $realtime, what);
    endtask

    // the bench's own record of the bitstream
    int nedge = 0;
    bit bits[0:65535];

    always @(negedge clk) begin
        nedge = nedge + 1;
        bits[nedge] = dout;
    end

    int chg = 0;                        // last falling edge before the latest change

    function automatic int expected(input int c);
        int s = 0;
        for (int k = c + FIRST; k <= c + LASTE; k++) s += bits[k];
        return s;
    endfunction

    // done rises exactly at edge c+4132, falls within three edges of a change
    always @(posedge done)
        if (nedge != chg + LASTE + 1)
            fail($sformatf("done rose at edge %0d after the change, expected %0d",
                           nedge - chg, LASTE + 1));

    always @(negedge done)
        if (rst_n && nedge != chg + 3)
            fail($sformatf("done fell at edge %0d after the change, expected 3", nedge - chg));

    // sdo changes only after a rising sclk edge while done is high
    always @(sdo)
        if (done && !sclk) fail("sdo changed while sclk was low");

    // free-running sclk for the reading with sclk running through the window (review R8)
    bit sclk_run = 0;

    initial begin
        #7.0;
        forever begin
            if (sclk_run) begin
                sclk = 1'b1;
                #(TS / 2.0) sclk = 1'b0;
                #(TS / 2.0);
            end else begin
                #(TS / 2.0);
            end
        end
    end

    // while the window counts, the sclk side stays cleared whatever sclk does
    always @(negedge sclk)
        if (!done && sdo !== 1'b0) fail("sdo not low while done is low");

    task automatic change(input logic t, input logic s);
        @(posedge clk);
        #300.0;
        test = t;
        tsel = s;
        chg = nedge;
    endtask

    // done falls within three edges of the change, then rises with the new count
    task automatic wait_done();
        fork : w
            begin
                wait (done === 1'b0);
                wait (done === 1'b1);
            end
            begin
                #((LASTE + 20) * T);
                fail("done did not rise");
            end
        join_any
        disable w;
    endtask

    // reading with sclk stopped until done (review T2): rising edges 1 and 2 synchronise,
    // the msb is read on the falling edge after rising edge 3, the lsb twelve falling edges later
    task automatic read_stopped(output int value);
        value = 0;
        #(T / 4.0);
        for (int k = 1; k <= NBITS + 2; k++) begin
            sclk = 1'b1;
            #(TS / 2.0);
            sclk = 1'b0;
            if (k >= 3) value = (value << 1) | int'(sdo);
            #(TS / 2.0);
        end
    endtask

    // reading with sclk running: rising edges counted from done
    task automatic read_running(output int value);
        value = 0;
        for (int k = 1; k <= NBITS + 2; k++) begin
            @(posedge sclk);
            @(negedge sclk);
            if (k >= 3) value = (value << 1) | int'(sdo);
        end
    endtask

    // one window after a change of test or tsel, its reading and the count judged
    task automatic window(input string name, input logic t, input logic s, input real near);
        int got, want;
        change(t, s);
        wait_done();
        if (sclk_run) read_running(got);
        else read_stopped(got);
        want = expected(chg);
        $display("%s: count %0d, the bench's own count %0d, near %0.1f", name, got, want, near);
        if (got != want)
            fail($sformatf("%s: count %0d, expected %0d", name, got, want));
        if (want < near - 8.0 || want > near + 8.0)
            fail($sformatf("%s: the model's count %0d is not near %0.1f", name, want, near));
    endtask

    initial begin
        #1.0 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #100.0 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        if (done !== 1'b0 || sdo !== 1'b0) fail("outputs not low in normal mode");

        // offset: inputs tied to common mode
        window("offset", 1'b1, 1'b0, 2048.0);

        // tester level 1/11 fs: tsel alone restarts the window (review R7), and sclk stays
        // stopped between the two readings (review T1)
        tinp = 0.6 + 0.2 / 11.0;
        tinn = 0.6 - 0.2 / 11.0;
        window("level 1/11 fs", 1'b1, 1'b1, 2048.0 * 12.0 / 11.0);

        // a tsel change in the middle of a window restarts it
        change(1'b1, 1'b0);
        repeat (1000) @(posedge clk);
        window("level 1/11 fs after a restart", 1'b1, 1'b1, 2048.0 * 12.0 / 11.0);

        // test off, then a window with sclk running all through it (review R8)
        change(1'b0, 1'b1);
        repeat (5) @(posedge clk);
        if (done !== 1'b0) fail("done not low in normal mode");
        tinp = 0.6 - 0.1;
        tinn = 0.6 + 0.1;
        sclk_run = 1;
        window("level -1/2 fs, sclk running", 1'b1, 1'b1, 1024.0);
        sclk_run = 0;
        #(2.0 * TS);

        // reset clears the outputs at once
        rst_n = 1'b0;
        #1.0;
        if (done !== 1'b0 || sdo !== 1'b0) fail("reset did not clear done and sdo");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
