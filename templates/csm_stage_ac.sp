* stackarc {{CELL}} stage {{STAGE}} small-signal capacitance against input and output voltage
.include {{MODEL_FILE}}
.include {{PROBE_NETLIST}}
.temp {{TEMP}}

Xdut {{PORTS}} {{PROBE_CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* STAGE RAILS
{{RAIL_SOURCES}}
* HELD NETS
{{HELD_SOURCES}}
Vin {{INPUT}} 0 dc 0 ac 0
Vout {{OUTPUT}} 0 dc 0 ac 0
{{NEXT}}
.control
set noaskquit
{{POINTS}}
.endc
.end
