// Three sn_tspcdiv2_x1 in a chain between kit buffers, an sn_tspcdiv2_gr beside them, an sn_tspcdiv2_x2 driving a port on the far edge, an sn_presc23_x1 in a dual-modulus loop, and a kit register with enable on the divide-by-8 clock.
module sn_divblock (
  input  CLK_IN,
  input  RESET_N,
  input  DATA_IN,
  input  DATA_EN,
  input  INVERT,
  output DIV2,
  output DIV4,
  output DIV8,
  output DIV8_GUARDED,
  output DIV4_REMOTE,
  output DIV23,
  output DATA_OUT
);
  wire clock;
  wire clock_div2, clock_div4, clock_div8, clock_guarded;
  wire clock_div23, clock_div23_n, modulus, modulus_n;
  wire enable_n, data_new_n, data_held_n, data_next, data_stored, data_flipped;

  // CLOCK CHAIN
  sg13g2_buf_4 clock_buffer (.A(CLK_IN), .X(clock));

  (* keep *) sn_tspcdiv2_x1 divider2 (.CLK(clock), .Q(clock_div2));
  (* keep *) sn_tspcdiv2_x1 divider4 (.CLK(clock_div2), .Q(clock_div4));
  (* keep *) sn_tspcdiv2_x1 divider8 (.CLK(clock_div4), .Q(clock_div8));

  sg13g2_buf_2 div2_buffer (.A(clock_div2), .X(DIV2));
  sg13g2_buf_2 div4_buffer (.A(clock_div4), .X(DIV4));
  sg13g2_buf_2 div8_buffer (.A(clock_div8), .X(DIV8));

  // The guard-ringed divider takes the same divided clock as the last x1.
  (* keep *) sn_tspcdiv2_gr guarded_divider (.CLK(clock_div4), .Q(clock_guarded));
  sg13g2_buf_2 guarded_buffer (.A(clock_guarded), .X(DIV8_GUARDED));

  // The x2 drives its port on the top edge itself, over the long route.
  (* keep *) sn_tspcdiv2_x2 remote_divider (.CLK(clock_div2), .Q(DIV4_REMOTE));

  // DUAL-MODULUS LOOP
  // The register toggles on each fall of the prescaler's output, so MC
  // alternates and the prescaler divides by 3 and by 2 in turn. Q falls on
  // the edge that samples MC, so a register on the falling edge has until
  // the next such edge, two or three input cycles later. On the rising edge
  // it would have one input cycle, which it missed by 0.27 ns at 2 GHz.
  (* keep *) sn_presc23_x1 prescaler (.CLK(clock), .MC(modulus), .Q(clock_div23));

  sg13g2_inv_1 modulus_clock_inverter (.A(clock_div23), .Y(clock_div23_n));

  sg13g2_dfrbp_1 modulus_register (
    .CLK(clock_div23_n),
    .RESET_B(RESET_N),
    .D(modulus_n),
    .Q(modulus),
    .Q_N(modulus_n)
  );

  sg13g2_buf_2 div23_buffer (.A(clock_div23), .X(DIV23));

  // DATA PATH
  // The register loads DATA_IN while DATA_EN is high and holds otherwise.
  sg13g2_inv_1 enable_inverter (.A(DATA_EN), .Y(enable_n));
  sg13g2_nand2_1 load_gate (.A(DATA_IN), .B(DATA_EN), .Y(data_new_n));
  sg13g2_nand2_1 hold_gate (.A(data_stored), .B(enable_n), .Y(data_held_n));
  sg13g2_nand2_1 merge_gate (.A(data_new_n), .B(data_held_n), .Y(data_next));

  sg13g2_dfrbp_1 data_register (
    .CLK(clock_div8),
    .RESET_B(RESET_N),
    .D(data_next),
    .Q(data_stored),
    .Q_N()
  );

  sg13g2_xor2_1 data_polarity (.A(data_stored), .B(INVERT), .X(data_flipped));
  sg13g2_buf_2 data_buffer (.A(data_flipped), .X(DATA_OUT));
endmodule
