* two inverters in a row for the device copy tests
.subckt pair A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
X2 Y mid VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=180000u
X3 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.subckt other A Y
X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
