set cell oddcurrents
set generator pair
set params {w 0.3 l 0.13 fingers 4 dummies 1}
set currents {D1}
