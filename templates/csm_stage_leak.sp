* stackarc {{CELL}} stage {{STAGE}} leakage of the kept inner nets, forced together with the output
.include {{MODEL_FILE}}
.include {{PROBE_NETLIST}}
.temp {{TEMP}}

Xdut {{PORTS}} {{PROBE_CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* STAGE RAILS
{{RAIL_SOURCES}}
* HELD GATES
{{HELD_SOURCES}}
Vout {{OUTPUT}} 0 0
* KEPT NETS
{{KEPT_SOURCES}}
.control
set noaskquit
{{POINTS}}
.endc
.end
