# one unit, longer in x than in y
set cell cap_unit
set generator cap_array
set params {w 12.0 l 8.0 units 1}
