// tdc_enc: thermometer-to-binary encoder of the clivern vernier TDC.
//
// q[k] = 1 when the start edge led the stop edge at arbiter stage k, so an ideal
// conversion gives ones from stage 1 up to some stage and zeros above it. A bubble
// (a lone arbiter that decided the other way near the boundary) is removed by a
// majority of three neighbours, c[k] = maj(q[k-1], q[k], q[k+1]) with q[0] = 1 and
// q[N+1] = 0. The code is the number of ones in c, registered on the rising clock.
// rst_n is active low and asynchronous, and clears the code.
module tdc_enc #(
    parameter int N = 40,  // arbiter stages
    parameter int W = 6    // code width; needs 2**W > N
) (
    input  logic [N:1]   q,
    input  logic         clk,
    input  logic         rst_n,
    output logic [W-1:0] code
);

    logic [N+1:0] qx;   // q with its two fixed ends
    logic [N:1]   c;    // bubble-corrected thermometer
    logic [W-1:0] ones; // number of ones in c, 0..N

    assign qx = {1'b0, q, 1'b1};

    for (genvar k = 1; k <= N; k++) begin : g_maj
        assign c[k] = (qx[k-1] & qx[k]) | (qx[k] & qx[k+1]) | (qx[k-1] & qx[k+1]);
    end

    always_comb begin
        ones = '0;
        for (int k = 1; k <= N; k++) begin
            ones = ones + {{(W-1){1'b0}}, c[k]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
        end else begin
            code <= ones;
        end
    end

endmodule
