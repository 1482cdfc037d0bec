* playback test models of sky130_fd_sc_hd__ebufn_2
.include {{MODEL_FILE}}
.include {{NETLIST}}

* TE_B->Z/A/fall: the extracted cell unchanged
.subckt ebufn_2_enable in out vpwr vgnd
Xcell vpwr in vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__ebufn_2
.ends

* TE_B->Z/A/rise: the extracted cell behind an ideal delay line on its enable input
.subckt ebufn_2_disable in out vpwr vgnd
Tline in vgnd far vgnd Z0=50 TD={{DELAY}}
Rend far vgnd 50
Edrive enable vgnd far vgnd 1
Xcell vpwr enable vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__ebufn_2
.ends
