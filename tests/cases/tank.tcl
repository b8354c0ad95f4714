# the tank of the mixer: two tank spirals, the 5 pF DC block and C_AB
set cell tank
set generator tank
set params {spiral {w 8.0 s 2.1 d 123.0 nr_r 6} dc_block {w 25.8 l 25.8 units 5} c_ab {w 10.6 l 10.6 units 1} gap 70.0 clearance 30.0}
# A and B sit at one DC level, so the spirals carry no DC
set currents {A 0 B 0 X 0}
