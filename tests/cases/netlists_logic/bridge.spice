* Bridge gate: Y = !(A&C | B&D | A&E&D | B&E&C), with E across both networks

.subckt bridge A B C D E VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 n1 E n2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Y C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 p2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X9 p1 E p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
