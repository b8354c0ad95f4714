set cell pair_n8_l050
set generator pair
set params {w 1.0 l 0.5 fingers 8 dummies 2}
set currents {D1 0.1e-3 D2 0.1e-3 S 0.2e-3}
