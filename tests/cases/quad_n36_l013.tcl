# the first sizing's switches: 18 fingers of 2 um each
set cell quad_n36_l013
set generator quad
set params {w 2.0 l 0.13 fingers 18 dummies 2}
set currents {A 0.9e-3 B 0.9e-3 IFP 0.9e-3 IFN 0.9e-3}
