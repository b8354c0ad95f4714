# 76.8 um per device in 1.2 um fingers, the unit finger of the mirror, in
# four rows
set cell pair_n77_l013
set generator pair
set params {w 1.2 l 0.13 fingers 64 dummies 2 rows 4}
set currents {D1 1.6e-3 D2 1.6e-3 S 3.2e-3}
