# 1.2 um fingers, the unit finger of the transconductors
set cell mirror_1to1
set generator mirror
set params {w 1.2 l 0.13 ratio 1 units 2 dummies 2}
set currents {REF 50e-6 OUT 50e-6 S 100e-6}
