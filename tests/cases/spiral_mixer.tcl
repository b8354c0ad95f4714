# one tank spiral of the current sizing, from sizing/mixer.param
set cell spiral_mixer
set generator spiral
set params [list w [dict get $sized spiral_w] s [dict get $sized spiral_s] d [dict get $sized spiral_d] nr_r [dict get $sized spiral_nr_r]]
set currents {LA 0 LB 0}
