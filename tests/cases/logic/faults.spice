* One fault per subcircuit, each found by a different step of the cell analysis

* No VPB port, the p-channel bulk is on VPWR
.subckt no_nwell A VGND VNB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* B is only the bulk of a device
.subckt bulk_port A B VGND VNB VPB VPWR Y
X0 Y A VGND B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* NAND of seven inputs
.subckt seven_inputs A B C D E F G VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n3 D n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 n4 E n5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 n5 F n6 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 n6 G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X9 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X10 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X11 Y E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X12 Y F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X13 Y G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* NAND of A and n1, where nothing drives n1
.subckt undriven_gate A VGND VNB VPB VPWR Y
X0 Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 m1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* A second inverter of A whose output n1 goes nowhere
.subckt dead_stage A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* n1 has no pull-up, so it floats for A=0 and drives the inverter to Y
.subckt floating_gate A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
