* a file with no offset model, which the copy includes as it is
.subckt sky130_fd_pr__res_generic_nd a b
r1 a b 100
.ends sky130_fd_pr__res_generic_nd
