# smallest unit the kit draws, two in series
set cell res_min
set generator res_array
set params {w 0.5 l 0.5 units 2 dummies 1}
set currents {A 0.1e-3 B 0.1e-3}
