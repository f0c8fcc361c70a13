// tdc_enc_cosim: the encoder as ngspice's d_cosim (Icarus, simulation="ivlng") sees it.
//
// On the SPICE side the instance has one input vector of 42 nodes and one output vector
// of 6 nodes. The Icarus shim hands the input nodes to the Verilog input ports in order,
// port after port, the first node of each port to its most significant bit, so
//   {in_hi, in_lo} = {rst_n, clk, q[40], q[39], ..., q[1]}   (42 nodes)
//   out            = {code[5], ..., code[0]}                  ( 6 nodes)
// The input is two 21-bit ports and not one 42-bit port because the shim keeps each
// port's value in one 32-bit word: a port wider than 32 bits loses its upper bits
// (a single [41:0] port gave code 0 for every pattern in ngspice 45).
`timescale 1ps / 1ps
module tdc_enc_cosim (
    input  logic [20:0] in_hi,  // {rst_n, clk, q[40:22]}
    input  logic [20:0] in_lo,  // q[21:1]
    output logic [5:0]  out     // code[5:0]
);

    tdc_enc #(.N(40), .W(6)) u_enc (
        .q    ({in_hi[18:0], in_lo}),
        .clk  (in_hi[19]),
        .rst_n(in_hi[20]),
        .code (out)
    );

endmodule
