set cell nokit_res
set generator res_array
set params {type nokit w 1.0 l 5.0 units 2}
