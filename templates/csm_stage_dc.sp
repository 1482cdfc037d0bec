* stackarc {{CELL}} stage {{STAGE}} pull-down and pull-up current against input and output voltage
.include {{MODEL_FILE}}
.include {{PROBE_NETLIST}}
.temp {{TEMP}}

Xdut {{PORTS}} {{PROBE_CELL}}
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0

* STAGE RAILS
{{RAIL_SOURCES}}
* HELD NETS
{{HELD_SOURCES}}
Vin {{INPUT}} 0 0
Vout {{OUTPUT}} 0 0

.control
set noaskquit
dc Vin 0 {{VDD}} {{STEP}} Vout 0 {{VDD}} {{STEP}}
let pulldown = i(Vgnd_stage)
let pullup = -i(Vpwr_stage)
let input = v({{INPUT}})
let output = v({{OUTPUT}})
let count = length(pulldown)
let k = 0
while k < count
  let a = input[k]
  let b = output[k]
  let c = pulldown[k]
  let d = pullup[k]
  echo "@dc $&k $&a $&b $&c $&d"
  let k = k + 1
end
.endc
.end
