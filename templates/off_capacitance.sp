* stackarc {{CELL}} pin {{OUTPUT}} capacitance with the driver off
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp {{TEMP}}

Xdut {{PORTS}} {{CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* INPUTS
* Every input is held at a level where the output floats.
{{SIDE_SOURCES}}

* OUTPUT SOURCE
* Rise and fall in one run, each long after the other has settled, with no other load.
Vout {{OUTPUT}} 0 PWL(0 0 {{T_RISE}} 0 {{T_RISE_END}} {{VDD}} {{T_FALL}} {{VDD}} {{T_FALL_END}} 0)

.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran charge_rise integ i(Vout) from={{T_RISE}} to={{T_FALL}}
meas tran charge_fall integ i(Vout) from={{T_FALL}} to={{TSTOP}}
echo "@point 0 $&charge_rise $&charge_fall"
.endc
.end
