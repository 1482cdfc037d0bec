* stackarc {{CELL}} pin {{INPUT}} capacitance, charge over the swing
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp {{TEMP}}

Xdut {{PORTS}} {{CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* SWITCHING INPUT
* Rise and fall in one run, each long after the other has settled.
Vin {{INPUT}} 0 PWL(0 0 {{T_RISE}} 0 {{T_RISE_END}} {{VDD}} {{T_FALL}} {{VDD}} {{T_FALL_END}} 0)

* SIDE INPUTS
{{SIDE_SOURCES}}

Cload {{OUTPUT}} 0 {{LOAD}}

.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran charge_rise integ i(Vin) from={{T_RISE}} to={{T_FALL}}
meas tran charge_fall integ i(Vin) from={{T_FALL}} to={{TSTOP}}
echo "@point 0 $&charge_rise $&charge_fall"
.endc
.end
