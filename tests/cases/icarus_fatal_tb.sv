// Stops with $fatal, for the test that the benches' Icarus helper raises on it.
module icarus_fatal_tb;
  initial $fatal(1, "icarus_fatal_tb: stopped on purpose");
endmodule
