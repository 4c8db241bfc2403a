// Deliberate test bug: the full adder onto FAx1 with the sum left inverted, so the mapping proof must fail

(* techmap_celltype = "$fa" *)
module _ervolt_fa (A, B, C, X, Y);
    parameter WIDTH = 1;

    input [WIDTH-1:0] A, B, C;
    output [WIDTH-1:0] X, Y;

    wire [WIDTH-1:0] carry_n, sum_n;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            `FA_CELL adder (.A(A[i]), .B(B[i]), .CI(C[i]), .CON(carry_n[i]), .SN(sum_n[i]));
            \$_NOT_ carry_inverter (.A(carry_n[i]), .Y(X[i]));
            assign Y[i] = sum_n[i];
        end
    endgenerate
endmodule
