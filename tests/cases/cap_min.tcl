# smallest plate the kit draws, two in parallel
set cell cap_min
set generator cap_array
set params {w 2.0 l 2.0 units 2}
