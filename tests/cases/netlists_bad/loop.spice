* NAND of A and QB drives Q, and an inverter of Q drives QB back

.subckt loop A VGND VNB VPB VPWR Q
X0 Q A a_1# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_1# QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Q A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
