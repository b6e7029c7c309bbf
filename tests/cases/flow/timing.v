module cueban_sequencer(CLK, PD, D, Q);
  input CLK;
  input PD;
  input D;
  output Q;
  wire reset;
  sky130_fd_sc_hd__inv_1 inverter (.A(PD), .Y(reset));
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(CLK), .D(D), .RESET_B(reset), .Q(Q));
endmodule
