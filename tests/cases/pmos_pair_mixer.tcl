# the injection pair of the current sizing, from sizing/mixer.param
set cell pmos_pair_mixer
set generator pair
set params [list type sg13_lv_pmos w [dict get $sized p_w] l [dict get $sized p_l] fingers [dict get $sized p_fingers] dummies 2 wiring cross]
