# 20 fF of wire between the launch and the capture flop
set_load 0.02 [get_nets launch_q]
