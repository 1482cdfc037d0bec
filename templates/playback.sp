* stackarc {{CELL}} {{ARC}} playback on the {{SIDE}}, {{SHAPE}} input
{{INCLUDES}}
.temp {{TEMP}}
.param cnear=1f rwire=1 cfar=0

{{DUT}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* SWITCHING INPUT
Vin {{INPUT}} 0 {{INPUT_SOURCE}}

* SIDE INPUTS
{{SIDE_SOURCES}}

* LOAD
* A capacitor load is cnear alone, with cfar at zero behind the resistor.
Cnear {{OUTPUT}} 0 {cnear}
Rwire {{OUTPUT}} wire_far {rwire}
Cfar wire_far 0 {cfar}

.control
set noaskquit
{{POINTS}}
.endc
.end
