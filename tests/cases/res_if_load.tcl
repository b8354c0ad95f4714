# 400 ohm IF load of one side, four 1.6 kohm units in parallel
set cell res_if_load
set generator res_array
set params {w 2.0 l 12.1 units 4 wiring parallel dummies 1}
