set_load 0.02 [get_nets launch_q]
set_load -0.01 [get_nets launch_q]
