set cell mirror_1to8
set generator mirror
set params {w 1.2 l 0.13 ratio 8 units 1 dummies 2}
set currents {REF 50e-6 OUT 400e-6 S 450e-6}
