* nmos and pmos of the offset copy tests
.include "special.spice"

.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b nmodel l={l} w={w}
.model nmodel.1 nmos
+ level = 54 lmin = 0.15 lmax = 0.5
+ dwg = 0 dwb = 0 xl = 0
.model nmodel.2 nmos
+ level = 54 lmin = 0.5 lmax = 1
+ dwg = 0 dwb = 0 xl = 0
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b l=1 w=1
msky130_fd_pr__pfet_01v8_hvt d g s b pmodel l={l} w={w}
.model pmodel.1 pmos
+ level = 54 xl = 0
.ends sky130_fd_pr__pfet_01v8_hvt
