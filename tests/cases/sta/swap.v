// Two flip-flops that swap their values on each clock, for the timing tests
module kuio_sta_swap (clk);
  input clk;
  wire q0;
  wire q1;
  wire hi;

  sg13g2_tiehi u_hi (.L_HI(hi));
  sg13g2_dfrbpq_1 ff0 (.CLK(clk), .D(q1), .RESET_B(hi), .Q(q0));
  sg13g2_dfrbpq_1 ff1 (.CLK(clk), .D(q0), .RESET_B(hi), .Q(q1));
endmodule
