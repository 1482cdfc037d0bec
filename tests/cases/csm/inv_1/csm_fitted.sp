* stackarc playback test models of sky130_fd_sc_hd__inv_1, the extracted cell behind the model ports
.include {{MODEL_FILE}}
.include {{NETLIST}}

* A->Y/always/rise: the extracted cell unchanged
.subckt inv_1_a_rise in out vpwr vgnd
Xcell in vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1
.ends

* A->Y/always/fall: the extracted cell with 10 fF more at its output
.subckt inv_1_a_fall in out vpwr vgnd
Xcell in vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1
Cslow out vgnd 10f
.ends
