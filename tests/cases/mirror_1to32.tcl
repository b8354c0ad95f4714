# 50 uA into the reference unit, 1.6 mA out of 64 fingers (76.8 um), in
# three rows
set cell mirror_1to32
set generator mirror
set params {w 1.2 l 0.13 ratio 32 units 1 dummies 2 rows 3}
set currents {REF 50e-6 OUT 1.6e-3 S 1.65e-3}
