# the transconductors of the current sizing, from sizing/mixer.param, in
# four rows
set cell pair_mixer
set generator pair
set params [list w [dict get $sized tc_w] l [dict get $sized tc_l] fingers [dict get $sized tc_fingers] dummies 2 rows 4]
set currents [list D1 [dict get $sized tc_current] D2 [dict get $sized tc_current] S [expr {2 * [dict get $sized tc_current]}]]
