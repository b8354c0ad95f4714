set cell quad_min
set generator quad
set params {w 0.3 l 0.13 fingers 2 dummies 1}
set currents {A 50e-6 B 50e-6 IFP 50e-6 IFN 50e-6}
