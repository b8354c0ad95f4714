# the tank of the current sizing, from sizing/mixer.param
set cell tank_mixer
set generator tank
set params [list \
    spiral [list w [dict get $sized spiral_w] s [dict get $sized spiral_s] d [dict get $sized spiral_d] nr_r [dict get $sized spiral_nr_r]] \
    dc_block [list w [dict get $sized dc_w] l [dict get $sized dc_w] units [dict get $sized dc_units]] \
    c_ab [list w [dict get $sized ab_w] l [dict get $sized ab_w] units [dict get $sized ab_units]] \
    gap 70.0 clearance 30.0]
# A and B sit at one DC level, so the spirals carry no DC
set currents {A 0 B 0 X 0}
