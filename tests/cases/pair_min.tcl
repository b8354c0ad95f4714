set cell pair_min
set generator pair
set params {w 0.3 l 0.13 fingers 4 dummies 1}
set currents {D1 25e-6 D2 25e-6 S 50e-6}
