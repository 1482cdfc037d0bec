* stackarc {{CELL}} {{ARC}} one disable point, run apart from the characterisation decks
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp {{TEMP}}

Xdut {{PORTS}} {{CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0
Vin {{INPUT}} 0 PWL(0 {{V_START}} {{T_START}} {{V_START}} {{T_END}} {{V_END}})
{{SIDE_SOURCES}}
Vhold {{OUTPUT}} 0 {{V_HOLD}}

.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
meas tran current_before find i(Vhold) at={{T_BEFORE}}
let current = abs(i(Vhold))
let threshold = abs(current_before) / 10
meas tran disable_delay trig v({{INPUT}}) val={{V_HALF}} {{INPUT_EDGE}}=1 targ current val=$&threshold fall=last
echo "@point 0 $&disable_delay $&current_before"
.endc
.end
