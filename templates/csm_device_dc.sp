* stackarc {{CELL}} device {{DEVICE}} current against gate, top and bottom voltage
.include {{MODEL_FILE}}
.include {{PROBE_NETLIST}}
.temp {{TEMP}}
* The sweep reads the channel current at the bottom end, where the gmin that ngspice puts across
* each junction would add picoamps with no gate dependence; the kept nets' leakage carries it instead.
.option gmin=1e-15

Xdut {{PORTS}} {{PROBE_CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* STAGE RAILS
{{RAIL_SOURCES}}
* HELD NETS
{{HELD_SOURCES}}
Vgate {{GATE}} 0 0
Vtop {{TOP}} 0 0
Vbottom {{BOTTOM}} 0 0

.control
set noaskquit
{{LEVELS}}
.endc
.end
