* sky130_fd_sc_hd__nor3_2 with a 0 V source in series with every gate, V(gate) = V(driver) + dvN
.subckt sky130_fd_sc_hd__nor3_2 A B C VGND VNB VPB VPWR Y dv0=0 dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0
V0 g0 B {dv0}
X0 Y g0 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
V1 g1 C {dv1}
X1 Y g1 a_281_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V2 g2 A {dv2}
X2 VPWR g2 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V3 g3 B {dv3}
X3 a_281_297# g3 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V4 g4 B {dv4}
X4 VGND g4 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
V5 g5 B {dv5}
X5 a_27_297# g5 a_281_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V6 g6 A {dv6}
X6 a_27_297# g6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V7 g7 A {dv7}
X7 VGND g7 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
V8 g8 A {dv8}
X8 Y g8 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
V9 g9 C {dv9}
X9 Y g9 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
V10 g10 C {dv10}
X10 a_281_297# g10 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
V11 g11 C {dv11}
X11 VGND g11 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
