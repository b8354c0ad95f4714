# one tank spiral at the first sizing, 240 um across
set cell spiral_tank
set generator spiral
set params {w 8.0 s 2.1 d 123.0 nr_r 6}
set currents {LA 0 LB 0}
