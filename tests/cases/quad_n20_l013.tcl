# 20 um per switch in 2 um fingers
set cell quad_n20_l013
set generator quad
set params {w 2.0 l 0.13 fingers 10 dummies 2}
set currents {A 0.5e-3 B 0.5e-3 IFP 0.5e-3 IFN 0.5e-3}
