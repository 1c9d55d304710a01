// 2/3 prescaler that divides CLK by 3 while MC is high and by 2 while it is low, written by scripts/verilog.tcl from sn13_dividers_tt.lib.
`timescale 1ns/1ps

module sn_presc23_x1 (CLK, MC, Q);
  input CLK;
  input MC;
  output Q;
  reg Q1;
  reg Q;
  reg notifier;

  // power-up state 00 of the signoff configuration
  initial begin
    Q1 = 1'b0;
    Q = 1'b0;
  end

  always @(posedge CLK) begin
    Q1 <= ~(Q1 | (Q & MC));
    Q <= Q1;
  end

  // cell_rise and cell_fall at CLK slew 0.040 ns, Q load 0.010 pF, setup and hold at CLK and MC slew 0.040 ns
  specify
    (posedge CLK => (Q +: 1'b0)) = (0.171, 0.158);
    $setuphold(posedge CLK, MC, 0.135, -0.062, notifier);
  endspecify
endmodule
