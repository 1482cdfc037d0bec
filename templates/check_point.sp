* stackarc {{CELL}} {{ARC}} one table point, run apart from the characterisation decks
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp {{TEMP}}

Xdut {{PORTS}} {{CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0
Vin {{INPUT}} 0 PWL(0 {{V_START}} {{T_START}} {{V_START}} {{T_END}} {{V_END}})
{{SIDE_SOURCES}}

* PLACED LOAD
* The load index less the output's own capacitance, which the netlist already holds.
Cplaced {{OUTPUT}} 0 {{C_PLACED}}
{{OUTPUT_START}}

.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
meas tran cell_delay trig v({{INPUT}}) val={{V_HALF}} {{INPUT_EDGE}}=1 targ v({{OUTPUT}}) val={{V_HALF}} {{OUTPUT_EDGE}}=1
meas tran transition trig v({{OUTPUT}}) val={{V_FROM}} {{OUTPUT_EDGE}}=1 targ v({{OUTPUT}}) val={{V_TO}} {{OUTPUT_EDGE}}=1
echo "@point 0 $&cell_delay $&transition"
.endc
.end
