alterparam rdrive={{R_DRIVE}}
alterparam cnear={{C_NEAR}}
alterparam rwire={{R_WIRE}}
alterparam cfar={{C_FAR}}
reset
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran cell_delay trig v(input_source) val={{V_HALF}} {{INPUT_EDGE}}=1 targ v({{OUTPUT}}) val={{V_HALF}} {{OUTPUT_EDGE}}=1
meas tran transition trig v({{OUTPUT}}) val={{V_FROM}} {{OUTPUT_EDGE}}=1 targ v({{OUTPUT}}) val={{V_TO}} {{OUTPUT_EDGE}}=1
meas tran settled find v({{OUTPUT}}) at={{T_SETTLED}}
echo "@point {{ID}} $&cell_delay $&transition $&settled"
destroy all
