# the injection pair of the current sizing, from sizing/mixer.param
set cell pmos_pair_mixer
set generator pair
set params [list type sg13_lv_pmos w [dict get $sized p_w] l [dict get $sized p_l] fingers [dict get $sized p_fingers] dummies 2 wiring cross]
set currents [list D1 [dict get $sized p_current] D2 [dict get $sized p_current] S [expr {2 * [dict get $sized p_current]}]]
