set cell pair_n8_l050
set generator pair
set params {w 1.0 l 0.5 fingers 8 dummies 2}
