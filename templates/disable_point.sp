alterparam slew={{SLEW}}
reset
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran current_before find i(Vhold) at={{T_BEFORE}}
let current = abs(i(Vhold))
let threshold = abs(current_before) / 10
meas tran disable_delay trig v({{INPUT}}) val={{V_HALF}} {{INPUT_EDGE}}=1 targ current val=$&threshold fall=last
meas tran current_end find current at={{T_SETTLED}}
echo "@point {{ID}} $&disable_delay $&current_before $&current_end"
destroy all
