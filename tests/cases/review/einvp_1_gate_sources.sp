* sky130_fd_sc_hd__einvp_1 with a 0 V source in series with every gate, V(gate) = V(driver) + dvN
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z dv0=0 dv1=0 dv2=0 dv3=0 dv4=0 dv5=0
V0 g0 A {dv0}
X0 a_276_297# g0 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V1 g1 TE {dv1}
X1 VGND g1 a_204_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
V2 g2 TE {dv2}
X2 a_27_47# g2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
V3 g3 A {dv3}
X3 a_204_47# g3 Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
V4 g4 a_27_47# {dv4}
X4 VPWR g4 a_276_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V5 g5 TE {dv5}
X5 a_27_47# g5 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
