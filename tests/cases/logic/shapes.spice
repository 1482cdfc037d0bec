* Small cells whose stages, pins and order the cell analysis must find

* Two inverters at the same level, outputs in port order X then Y
.subckt pair_xy A B VGND VNB VPB VPWR X Y
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* The same inverters with the outputs in port order Y then X
.subckt pair_yx A B VGND VNB VPB VPWR Y X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* Buffer whose inner net a1 sorts after the output Z
.subckt chain_output_first A VGND VNB VPB VPWR Z
X0 a1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Z a1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Z a1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* Buffer whose inner net M1 sorts before the output Z
.subckt chain_input_first A VGND VNB VPB VPWR Z
X0 M1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 M1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Z M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Z M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* Inverter with a decoupling device of each polarity, gates and channels on the rails
.subckt decap A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
X3 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1
.ends

* NAND of six inputs, the most a cell can have
.subckt six_inputs A B C D E F VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n3 D n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 n4 E n5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 n5 F VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X9 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X10 Y E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X11 Y F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
