# near 2 nH, three turns
set cell spiral_small
set generator spiral
set params {w 6.0 s 2.1 d 94.0 nr_r 3}
set currents {LA 0 LB 0}
