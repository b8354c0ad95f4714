set cell quad_min
set generator quad
set params {w 0.3 l 0.13 fingers 2 dummies 1}
