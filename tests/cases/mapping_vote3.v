// 3-input majority vote, with no sum to make a full adder
module vote3 (
    input  a,
    input  b,
    input  c,
    output y
);
    assign y = (a & b) | (a & c) | (b & c);
endmodule
