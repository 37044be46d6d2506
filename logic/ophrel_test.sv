// test-mode logic: counts the ones of dout over a window and shifts the count out on sclk
//
// clk side (falling edges, where dout is stable): test and tsel pass two synchroniser stages;
// the edge after a change of either restarts the window (edge 0). edges 1-32 are skipped, the
// bits of edges 33-4128 are counted, the count is frozen from edge 4128 and done rises at 4129.
// sclk side: done through two flops, count loaded on rising edge 3, then shifted MSB first.
// while the clk-side done is low, the sclk side is held cleared.

`timescale 1ns / 1ps

module ophrel_test (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic tsel,
    input  logic dout,
    input  logic sclk,
    output logic sdo,
    output logic done
);

    localparam int SKIP = 32;
    localparam int BITS = 4096;
    localparam int W = 13;
    localparam logic [W-1:0] LAST = W'(SKIP + BITS);

    // reset: asserted at once, released on a falling clk edge
    logic [1:0] rsync;
    logic rst_c_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) rsync <= '0;
        else rsync <= {rsync[0], 1'b1};

    assign rst_c_n = rsync[1];

    // mode: two synchroniser stages, a third to see the change
    logic [1:0] m1, m2, m3;

    always_ff @(negedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            m1 <= '0;
            m2 <= '0;
            m3 <= '0;
        end else begin
            m1 <= {test, tsel};
            m2 <= m1;
            m3 <= m2;
        end

    logic restart;
    assign restart = (m2 != m3) || !m2[1];

    // window: n counts edges since the restart and stops at LAST
    logic [W-1:0] n;
    logic [W-1:0] count;

    always_ff @(negedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            n <= '0;
            count <= '0;
            done <= 1'b0;
        end else if (restart) begin
            n <= '0;
            count <= '0;
            done <= 1'b0;
        end else if (n != LAST) begin
            n <= n + 1'b1;
            if (n >= W'(SKIP)) count <= count + W'(dout);
        end else begin
            done <= 1'b1;
        end

    // sclk side, cleared while done is low (done is low in reset)
    logic s1, s2, loaded;
    logic [W-1:0] sr;

    always_ff @(posedge sclk or negedge done)
        if (!done) begin
            s1 <= 1'b0;
            s2 <= 1'b0;
            loaded <= 1'b0;
            sr <= '0;
        end else begin
            s1 <= 1'b1;
            s2 <= s1;
            if (s2 && !loaded) begin
                sr <= count;
                loaded <= 1'b1;
            end else begin
                sr <= {sr[W-2:0], 1'b0};
            end
        end

    assign sdo = sr[W-1];

endmodule
