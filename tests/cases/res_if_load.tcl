# 400 ohm IF load of one side, four 1.6 kohm units in parallel; the side's
# whole IF current flows from A to B
set cell res_if_load
set generator res_array
set params {w 2.0 l 12.1 units 4 wiring parallel dummies 1}
set currents [list A [dict get $sized if_current] B [dict get $sized if_current]]
