* ebufn_2 Z capacitance with the driver off, from small-signal AC at every DC level of Z
.include {{MODEL_FILE}}
.include {{NETLIST}}
.temp 25

Xdut A TE_B vgnd vgnd vpwr vpwr Z sky130_fd_sc_hd__ebufn_2
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
V_A A 0 {{A_LEVEL}}
V_TE_B TE_B 0 1.8
Vz Z 0 DC 0 AC 1

* The charge over the swing is the integral of dQ/dV along the DC path, and dQ/dV is the AC
* capacitance at 1 MHz, summed by the trapezoid rule over 5 mV steps.
.control
set noaskquit
let step = 0.005
let charge = 0
let previous = 0
let level = 0
while level < 1.8001
  alter vz dc = level
  ac lin 1 1e6 1e6
  let now = -imag(i(vz))/(2*pi*1e6)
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
