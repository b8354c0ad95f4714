# the switches of the current sizing, from sizing/mixer.param
set cell quad_mixer
set generator quad
set params [list w [dict get $sized sw_w] l [dict get $sized sw_l] fingers [dict get $sized sw_fingers] dummies 2]
set currents [list A [dict get $sized node_current] B [dict get $sized node_current] \
    IFP [dict get $sized if_current] IFN [dict get $sized if_current]]
