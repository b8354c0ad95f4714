# the tank spiral with half its turns, as in the half_spiral fault
set cell spiral_half
set generator spiral
set params {w 8.0 s 2.1 d 123.0 nr_r 3}
set currents {LA 0 LB 0}
