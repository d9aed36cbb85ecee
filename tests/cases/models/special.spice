* the special nfet, one include deeper
.subckt sky130_fd_pr__special_nfet_01v8 d g s b l=1 w=1
msky130_fd_pr__special_nfet_01v8 d g s b smodel l={l} w={w}
.model smodel.0 nmos
+ level = 54
+ xl = 0.0
.ends sky130_fd_pr__special_nfet_01v8
