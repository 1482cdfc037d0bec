# Characterisation cases

`nand4_2_held_b.arcs.json` is the recognised nand4_2 cut down to the arcs from A and from B. The B arc's state holds A at 0, its controlling value, so Y stays at 1 and every point of both B edges fails its measure, also after the stop time has been doubled twice. `characterise` must then list B to Y in `failures.json` and still write A to Y. Only the keys that `characterise` reads are kept, and `inputs` holds only A and B, because every listed input needs an arc for its pin capacitance.
