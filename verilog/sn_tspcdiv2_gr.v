// Divide-by-2 whose output toggles on every rising clock edge, written by scripts/verilog.tcl from sn13_dividers_tt.lib.
`timescale 1ns/1ps

module sn_tspcdiv2_gr (CLK, Q);
  input CLK;
  output Q;
  reg Q;

  // power-up state of the signoff configuration
  initial Q = 1'b0;

  always @(posedge CLK)
    Q <= ~Q;

  // cell_rise and cell_fall at CLK slew 0.040 ns, Q load 0.010 pF
  specify
    (posedge CLK => (Q +: 1'b0)) = (0.147, 0.144);
  endspecify
endmodule
