module loaded (clk, d, q);
  input clk;
  input d;
  output q;
  wire launch_q;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(launch_q), .Q(q));
endmodule
