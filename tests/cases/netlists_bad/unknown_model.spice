* Inverter with a 5 V NMOS, which recognition does not read

.subckt inv_unknown_model A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
