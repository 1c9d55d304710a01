// Divide-by-2 whose output toggles on every rising clock edge.
module sn_tspcdiv2_x1 (CLK, Q);
  input CLK;
  output Q;
  reg Q;

  // power-up state of the signoff configuration
  initial Q = 1'b0;

  always @(posedge CLK)
    Q <= ~Q;
endmodule
