* held-output test models of a disable edge: the current is 100 uS times v(out) - v(y), and once
* the input passes VDD/2, y settles with a time constant of 100 ps to 1 - {{FLOOR}} of v(out), so
* the current falls from its start toward {{FLOOR}} of it

* TE_B->Z/A/rise
.subckt ebufn_2_disable in out vpwr vgnd
Bout out vgnd I = 1e-4*(v(out,vgnd)-v(y,vgnd))
Bstep step vgnd V = (1-{{FLOOR}})*v(out,vgnd)*0.5*(1+tanh((v(in,vgnd)-0.5*v(vpwr,vgnd))/0.005))
Rtau step y 1k
Ctau y vgnd 100f
.ends
