module two_launches (clk, d, e, q);
  input clk;
  input d;
  input e;
  output q;
  wire launch_q;
  wire other_q;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__dfxtp_1 other (.CLK(clk), .D(e), .Q(other_q));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(launch_q), .Q(q));
endmodule
