// Clocks the divider and prints each rising CLK edge and each change of Q in ps.
`timescale 1ps/1ps

module sn_tspcdiv2_x1_tb;
  reg CLK = 1'b0;
  wire Q;

  sn_tspcdiv2_x1 dut (.CLK(CLK), .Q(Q));

  // 500 MHz, six rising edges
  always #1000 CLK = ~CLK;

  always @(posedge CLK)
    $display("clk %0d", $time);

  always @(Q)
    $display("q %0d %b", $time, Q);

  initial begin
    #12500 $display("end");
    $finish;
  end
endmodule
