* stackarc {{CELL}} {{ARC}} delay and transition table
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp {{TEMP}}
.param slew=100p cload=1f tstop=2n tmax=1p

Xdut {{PORTS}} {{CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* SWITCHING INPUT
* The ramp starts after a short flat part, and its 20 to 80% time is the slew index.
Vin {{INPUT}} 0 PWL(0 {{V_START}} {{RAMP_START}} {{V_START}} {{{RAMP_START}}+slew/{{SLEW_TO_RAMP}}} {{V_END}})

* SIDE INPUTS
{{SIDE_SOURCES}}

Cload {{OUTPUT}} 0 {cload}
{{OUTPUT_START}}

.control
set noaskquit
{{POINTS}}
.endc
.end
