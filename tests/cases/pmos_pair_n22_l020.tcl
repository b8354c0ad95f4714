# the first sizing's injection pair: 28 fingers of 0.8 um at 0.2 um
set cell pmos_pair_n22_l020
set generator pair
set params {type sg13_lv_pmos w 0.8 l 0.2 fingers 28 dummies 2 wiring cross}
