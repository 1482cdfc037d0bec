* stackarc {{CELL}} {{ARC}} disable delay with the output held at mid-rail
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp {{TEMP}}
.param slew=100p tstop=2n tmax=1p

Xdut {{PORTS}} {{CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* SWITCHING INPUT
Vin {{INPUT}} 0 PWL(0 {{V_START}} {{RAMP_START}} {{V_START}} {{{RAMP_START}}+slew/{{SLEW_TO_RAMP}}} {{V_END}})

* SIDE INPUTS
{{SIDE_SOURCES}}

* HELD OUTPUT
* The source takes the driver's current, so no load enters the figure.
Vhold {{OUTPUT}} 0 {{V_HOLD}}

.control
set noaskquit
{{POINTS}}
.endc
.end
