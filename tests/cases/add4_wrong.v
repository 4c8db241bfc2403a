// 4-bit adder whose carry out is planted wrong, for the mapping proof test
module add4 (
    input  [3:0] a,
    input  [3:0] b,
    input        ci,
    output [3:0] s,
    output       co
);
    wire [4:0] sum = a + b + ci;
    assign s = sum[3:0];
    assign co = sum[4] ^ (a == 4'b1111 && b == 4'b0000 && ci);
endmodule
