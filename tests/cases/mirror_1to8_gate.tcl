# gate brought out, for a reference drain held by a replica
set cell mirror_1to8_gate
set generator mirror
set params {w 1.2 l 0.13 ratio 8 units 2 dummies 2 wiring gate}
set currents {REF 50e-6 OUT 400e-6 S 450e-6}
