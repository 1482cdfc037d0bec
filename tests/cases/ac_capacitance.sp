* nand4_2 pin A capacitance from small-signal AC at every DC level of the input
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp 25

Xdut A B C D vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__nand4_2
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vin A 0 DC 0 AC 1
V_B B 0 1.8
V_C C 0 1.8
V_D D 0 1.8
Cload Y 0 {{LOAD}}

* The charge drawn over the swing is the integral of dQ/dV along the DC path, and dQ/dV is the
* AC capacitance at 1 MHz. The trapezoid rule over 2 mV steps resolves the switching region.
.control
set noaskquit
let step = 0.002
let charge = 0
let previous = 0
let level = 0
while level < 1.8001
  alter vin dc = level
  ac lin 1 1e6 1e6
  let now = -imag(i(vin))/(2*pi*1e6)
  if level > 0
    let charge = charge + 0.5*(now + previous)*step
  end
  let previous = now
  let level = level + step
  destroy all
end
echo "@point 0 $&charge"
.endc
.end
