* stackarc {{CELL}} {{ARC}} release on the {{SIDE}}, {{SHAPE}} input
{{INCLUDES}}
.temp {{TEMP}}
* With the trapezoidal rule the held source's current rang from one step to the next, up to 1.2% of
* its start, and a model behind a 2.1 ps delay line released 0.8 ps after the netlist; Gear integration
* damps it.
.options method=gear

{{DUT}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* SWITCHING INPUT
Vin input_source 0 {{INPUT_SOURCE}}
Rdrive input_source {{INPUT}} 1m

* SIDE INPUTS
{{SIDE_SOURCES}}

* OUTPUT HELD
* The source takes the place of any load, so its current is the driver's alone.
Vhold {{OUTPUT}} 0 {{V_HOLD}}

.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran before find i(Vhold) at={{T_BEFORE}}
let share = abs(i(Vhold)/before)
meas tran remaining find share at={{T_SETTLED}}
echo "@point 0 $&remaining $&before"
* the last fall, so that a current that dips below the share and comes back does not count
meas tran release trig v(input_source) val={{V_HALF}} {{INPUT_EDGE}}=1 targ share val={{SHARE}} fall=last
echo "@point 1 $&release"
.endc
.end
