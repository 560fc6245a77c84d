// Group generates of every bit, rippled from the carry-in.
`timescale 1ns / 1ps
module prefix_reference #(
    parameter WIDTH = 8
) (
    input  [WIDTH-1:0] g,
    input  [WIDTH-1:0] p,
    input              cin,
    output [WIDTH-1:0] group_g
);
    wire [WIDTH:0] carry;  // carry[i+1] is G[i:-1]
    assign carry[0] = cin;

    genvar bit;
    generate
        for (bit = 0; bit < WIDTH; bit = bit + 1) begin : ripple
            assign carry[bit + 1] = g[bit] | (p[bit] & carry[bit]);
        end
    endgenerate

    assign group_g = carry[WIDTH:1];
endmodule
