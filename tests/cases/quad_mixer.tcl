# the switches of the current sizing, from sizing/mixer.param
set cell quad_mixer
set generator quad
set params [list w [dict get $sized sw_w] l [dict get $sized sw_l] fingers [dict get $sized sw_fingers] dummies 2]
