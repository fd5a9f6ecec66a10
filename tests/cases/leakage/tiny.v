/* tiny netlist */
module tiny(A, Y, Q);
  input A;
  output Y;
  output [1:0] Q;
  wire n1;
  inv u1 (
    .A(A),
    .Y(n1)
  );
  nand2 u2 (.A(n1), .B(Q[1]), .Y(Y));
  dff u3 (.CLK(A), .D(Y), .Q(Q[0]));
  assign Q[1] = 1'b1;
endmodule
