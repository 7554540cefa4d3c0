// The swapping flip-flops with kuio_pre_nand2 in one path, for the tests
// of a Liberty file that lacks a cell of the netlist
module kuio_sta_swap_nand (clk);
  input clk;
  wire q0;
  wire q1;
  wire q1_n;
  wire hi;

  sg13g2_tiehi u_hi (.L_HI(hi));
  sg13g2_dfrbpq_1 ff0 (.CLK(clk), .D(q1_n), .RESET_B(hi), .Q(q0));
  sg13g2_dfrbpq_1 ff1 (.CLK(clk), .D(q0), .RESET_B(hi), .Q(q1));
  kuio_pre_nand2 u_nand (.A(q1), .B(hi), .Y(q1_n));
endmodule
