// Clocks the prescaler with MC high, then low, and prints each rising CLK edge and each change of Q in ps.
`timescale 1ps/1ps

module sn_presc23_x1_tb;
  reg CLK = 1'b0;
  reg MC = 1'b1;
  wire Q;

  sn_presc23_x1 dut (.CLK(CLK), .MC(MC), .Q(Q));

  // 500 MHz, twelve rising edges with MC high, then twelve with MC low
  always #1000 CLK = ~CLK;

  always @(posedge CLK)
    $display("clk %0d", $time);

  always @(Q)
    $display("q %0d %b", $time, Q);

  initial begin
    #24000 MC = 1'b0;
    #24500 $display("end");
    $finish;
  end
endmodule
