# 5 pF DC block under the centre tap of the spiral
set cell cap_dc_block
set generator cap_array
set params {w 25.8 l 25.8 units 5}
