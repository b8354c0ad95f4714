# 76.8 um per device in 2.4 um fingers, the unit finger of the mirror
set cell pair_n77_l013
set generator pair
set params {w 2.4 l 0.13 fingers 32 dummies 2}
