module pair(a, b, y, y_b);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output y_b;
  wire y_b;
  wire \mid[0] ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(\mid[0] )
  );
  sky130_fd_sc_hd__inv_7 _2_ (
    .A(\mid[0] ),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(\mid[0] ),
    .B(1'h1),
    .Y(y_b)
  );
endmodule
