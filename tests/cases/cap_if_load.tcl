# 4 pF across the 400 ohm IF load, a pole near 100 MHz
set cell cap_if_load
set generator cap_array
set params {w 25.8 l 25.8 units 4}
