* stackarc {{CELL}} {{ARC}} playback on the {{SIDE}}, {{SHAPE}} input
{{INCLUDES}}
.temp {{TEMP}}
.param rdrive=1m cnear=1f rwire=1 cfar=0

{{DUT}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* SWITCHING INPUT
* The source drives the pin through rdrive, a milliohm unless the point drives through a route, and
* the delay is taken from the source.
Vin input_source 0 {{INPUT_SOURCE}}
Rdrive input_source {{INPUT}} {rdrive}

* SIDE INPUTS
{{SIDE_SOURCES}}

* LOAD
* A capacitor load is cnear alone, with cfar at zero behind the resistor.
Cnear {{OUTPUT}} 0 {cnear}
Rwire {{OUTPUT}} wire_far {rwire}
Cfar wire_far 0 {cfar}
{{OUTPUT_START}}

.control
set noaskquit
{{POINTS}}
.endc
.end
