// Coupled-line testbench for the OpenSTA SPEF reading tests.
module bench (vin, ain, vout, aout);
  input vin;
  input ain;
  output vout;
  output aout;
  wire victim;
  wire aggressor;
  sky130_fd_sc_hd__inv_2 vd (.A(vin), .Y(victim));
  sky130_fd_sc_hd__buf_8 ad (.A(ain), .X(aggressor));
  sky130_fd_sc_hd__inv_2 vr (.A(victim), .Y(vout));
  sky130_fd_sc_hd__buf_8 ar (.A(aggressor), .X(aout));
endmodule
