* nand4_2 A fall delay with the continuous FET sections alone
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp 25

Xdut A B C D vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__nand4_2
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vin A 0 PWL(0 0 20p 0 186.7p 1.8)
V_B B 0 1.8
V_C C 0 1.8
V_D D 0 1.8
Cload Y 0 10f

.control
set noaskquit
tran 2p 1.5n 0 2p
meas tran cell_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
meas tran transition trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
echo "@point 0 $&cell_delay $&transition"
.endc
.end
