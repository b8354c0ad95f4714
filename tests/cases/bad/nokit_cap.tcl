set cell nokit_cap
set generator cap_array
set params {type nokit w 10.0 l 10.0 units 1}
