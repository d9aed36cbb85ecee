module four (clk, d, q0, q1, q2, q3);
  input clk;
  input d;
  output q0;
  output q1;
  output q2;
  output q3;
  wire launch_q;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__dfxtp_1 capture0 (.CLK(clk), .D(launch_q), .Q(q0));
  sky130_fd_sc_hd__dfxtp_1 capture1 (.CLK(clk), .D(launch_q), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 capture2 (.CLK(clk), .D(launch_q), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 capture3 (.CLK(clk), .D(launch_q), .Q(q3));
endmodule
