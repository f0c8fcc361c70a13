// enc_tb: self-checking bench of tdc_enc against a reference model (row encoder_bench).
//
// The model states the encoder's job as arithmetic on the thermometer, not as gates:
// with q[0] = 1 and q[N+1] = 0, stage k counts as one when at least two of q[k-1], q[k],
// q[k+1] are one, and the code is the number of stages that count. The bench applies
//   1. every clean thermometer code, 0..N ones;
//   2. every single bubble: each clean code with one bit flipped, at every position;
//   3. a seeded random set: clean codes with up to three bits flipped near the boundary,
//      and fully random words;
//   4. a reset in mid-stream, asserted between clock edges while a nonzero code is held:
//      code must clear at once (asynchronous), stay clear over a clock edge while reset is
//      low, and the first edge after release must register the new input again.
// Each input is set at the falling clock edge and the registered code is compared with the
// model one step after the next rising edge. For the clean codes and single bubbles the
// model is also checked against the expected value written out by case (see bubble_code),
// so a wrong model cannot pass a wrong encoder. The bench prints one line per failed check,
// then `failures = N` and a last line PASS or FAIL.
`timescale 1ns / 1ps
module enc_tb;

    localparam int N = 40;          // arbiter stages, as in the encoder
    localparam int W = 6;           // code width
    localparam real PERIOD = 25.0;  // 40 MHz, the converter's rate
    localparam int SEED = 20240611; // fixed seed: the random set is the same on every run
    localparam int RANDOM_WORDS = 2000;

    logic [N:1]   q;
    logic         clk;
    logic         rst_n;
    logic [W-1:0] code;

    int failures = 0;
    int checks = 0;
    int seed = SEED;

    // A number in 0..m-1 from the seeded generator ($random with its seed variable gives the same
    // sequence in every simulator and on every run).
    function automatic int draw(input int m);
        return $unsigned($random(seed)) % m;
    endfunction

    tdc_enc #(.N(N), .W(W)) dut (.q(q), .clk(clk), .rst_n(rst_n), .code(code));

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Reference model: majority of three on the thermometer with its fixed ends, counted.
    function automatic int model(input logic [N:1] word);
        int ones = 0;
        int votes;
        logic [N+1:0] ext;
        ext = {1'b0, word, 1'b1};
        for (int k = 1; k <= N; k++) begin
            votes = int'(ext[k-1]) + int'(ext[k]) + int'(ext[k+1]);
            if (votes >= 2) ones++;
        end
        return ones;
    endfunction

    // A clean thermometer with n ones: q[1..n] = 1.
    function automatic logic [N:1] clean(input int n);
        logic [N:1] word = '0;
        for (int k = 1; k <= n; k++) word[k] = 1'b1;
        return word;
    endfunction

    // The expected code of clean code n with bit j flipped, by case:
    //   j <= n-2: a zero inside the ones, both neighbours one: corrected, code n
    //   j == n-1: 1..1 0 1 0..: the hole is filled and the lone top one dropped, code n-1
    //   j == n:   the top one cleared: a clean code of n-1 ones
    //   j == n+1: one more one, adjacent: a clean code of n+1 ones
    //   j == n+2: 1..1 0 1 0..: the hole is filled and the lone one dropped, code n+1
    //   j >= n+3: a lone one above the boundary: removed, code n
    // A bubble beside the boundary moves the code by one LSB either way; the majority of
    // three cannot tell it from a boundary one stage away.
    function automatic int bubble_code(input int n, input int j);
        if (j <= n - 2) return n;
        if (j <= n) return n - 1;
        if (j <= n + 2) return n + 1;
        return n;
    endfunction

    // Set q at the falling edge, then compare after the next rising edge.
    task automatic apply_and_check(input logic [N:1] word, input int expected, input string what);
        @(negedge clk);
        q = word;
        @(posedge clk);
        #1;
        checks++;
        if ($isunknown(code) || int'(code) != expected) begin
            failures++;
            $display("FAILED %s: q = %b, code = %0d (%b), expected %0d", what, word, code, code, expected);
        end
    endtask

    // A model check: the model against a value written out by case.
    task automatic check_model(input logic [N:1] word, input int expected, input string what);
        checks++;
        if (model(word) != expected) begin
            failures++;
            $display("FAILED model %s: q = %b, model %0d, expected %0d", what, word, model(word), expected);
        end
    endtask

    task automatic check_code(input int expected, input string what);
        checks++;
        if ($isunknown(code) || int'(code) != expected) begin
            failures++;
            $display("FAILED %s: code = %0d (%b), expected %0d", what, code, code, expected);
        end
    endtask

    initial begin
        logic [N:1] word;
        int n, j, flips;

        q = '0;
        rst_n = 1'b1;
        #3 rst_n = 1'b0;  // reset asserted between edges, away from the first rising edge
        #1 check_code(0, "power-up reset");
        @(negedge clk);
        rst_n = 1'b1;

        // 1. Every clean code.
        for (n = 0; n <= N; n++) begin
            check_model(clean(n), n, $sformatf("clean %0d", n));
            apply_and_check(clean(n), model(clean(n)), $sformatf("clean %0d", n));
        end

        // 2. Every single bubble.
        for (n = 0; n <= N; n++) begin
            for (j = 1; j <= N; j++) begin
                word = clean(n);
                word[j] = ~word[j];
                check_model(word, bubble_code(n, j), $sformatf("clean %0d, bit %0d flipped", n, j));
                apply_and_check(word, model(word), $sformatf("clean %0d, bit %0d flipped", n, j));
            end
        end

        // 3. Seeded random set: half near-boundary bubbles, half random words.
        for (int i = 0; i < RANDOM_WORDS; i++) begin
            if (i % 2 == 0) begin
                n = draw(N + 1);
                word = clean(n);
                flips = 1 + draw(3);
                for (int f = 0; f < flips; f++) begin
                    j = n - 2 + draw(5);  // within two stages of the boundary
                    if (j >= 1 && j <= N) word[j] = ~word[j];
                end
            end else begin
                word = {$random(seed), $random(seed)};
            end
            apply_and_check(word, model(word), $sformatf("random %0d", i));
        end

        // 4. Reset in mid-stream.
        apply_and_check(clean(33), 33, "before mid-stream reset");
        #5 rst_n = 1'b0;  // between edges: the clear must not wait for a clock
        #1 check_code(0, "mid-stream reset, before any edge");
        @(negedge clk);
        q = clean(27);
        @(posedge clk);
        #1 check_code(0, "rising edge while reset is low");
        @(negedge clk);
        rst_n = 1'b1;
        #1 check_code(0, "reset released, before the next edge");
        @(posedge clk);
        #1 check_code(27, "first edge after release");
        apply_and_check(clean(40), 40, "after mid-stream reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("%s", failures == 0 ? "PASS" : "FAIL");
        $finish;
    end

endmodule
