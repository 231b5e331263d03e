// Two inv_2 in series, the design of the report_power test.
module two_inverters (in, out);
  input in;
  output out;
  wire middle;

  sky130_fd_sc_hd__inv_2 first (.A(in), .Y(middle));
  sky130_fd_sc_hd__inv_2 second (.A(middle), .Y(out));
endmodule
