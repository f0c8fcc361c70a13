// enc_reset_tb: reset test of tdc_enc in Icarus (row encoder_reset).
//
// The code register starts unknown, as at power-up. The test counts code bits that are
// X or Z at each of these points:
//   - after rst_n is asserted, with the clock stopped and q unknown;
//   - after a rising clock edge while rst_n is still low, q still unknown;
//   - after rst_n is released, before the first clock edge;
//   - after each of the following rising edges, with q set to clean thermometer codes.
// Any unknown bit at any point counts. The test then prints `x_outputs = N`, the total of
// unknown bits, and a last line PASS or FAIL. It judges only whether the code is known; the
// values are judged by enc_tb.
`timescale 1ns / 1ps
module enc_reset_tb;

    localparam int N = 40;          // arbiter stages, as in the encoder
    localparam int W = 6;           // code width
    localparam real PERIOD = 25.0;  // 40 MHz, the converter's rate
    localparam int CLOCKS = 45;     // edges after release: every clean code 0..40, and some more

    logic [N:1]   q;
    logic         clk;
    logic         rst_n;
    logic [W-1:0] code;

    int x_outputs = 0;
    int points = 0;

    tdc_enc #(.N(N), .W(W)) dut (.q(q), .clk(clk), .rst_n(rst_n), .code(code));

    // Count the unknown bits of code now.
    task automatic look(input string what);
        int unknown = 0;
        for (int b = 0; b < W; b++) begin
            if ($isunknown(code[b])) unknown++;
        end
        points++;
        if (unknown != 0) $display("UNKNOWN %s: code = %b", what, code);
        x_outputs += unknown;
    endtask

    initial begin
        q = 'x;       // the arbiters' outputs are not known at power-up
        clk = 1'b0;
        rst_n = 1'b1;
        #5 rst_n = 1'b0;
        #1 look("reset asserted, no clock yet");
        #6 clk = 1'b1;
        #1 look("rising edge while reset is low");
        #5 clk = 1'b0;
        #5 q = '0;
        #1 rst_n = 1'b1;
        #1 look("reset released, before the first edge");
        for (int i = 0; i < CLOCKS; i++) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 look($sformatf("edge %0d after release", i + 1));
            #(PERIOD / 2 - 1) clk = 1'b0;
            q = '0;
            for (int k = 1; k <= (i + 1) % (N + 1); k++) q[k] = 1'b1;
        end
        $display("points = %0d", points);
        $display("x_outputs = %0d", x_outputs);
        $display("%s", x_outputs == 0 ? "PASS" : "FAIL");
        $finish;
    end

endmodule
