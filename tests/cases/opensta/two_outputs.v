// One instance of a two-output cell for tests/opensta_outputs.rs
module top (a, y, z);
  input a;
  output y, z;
  CELL u (.A(a), .Y(y), .Z(z));
endmodule
