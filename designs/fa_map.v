// Full adder onto FAx1

// FA_CELL names the flavour's cell, given as techmap -D FA_CELL=NAME.
// FAx1 drives both outputs inverted, so each gets a generic inverter that
// ABC later maps onto the library's own.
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
            \$_NOT_ sum_inverter (.A(sum_n[i]), .Y(Y[i]));
        end
    endgenerate
endmodule
