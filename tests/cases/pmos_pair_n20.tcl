set cell pmos_pair_n20
set generator pair
set params {type sg13_lv_pmos w 2.5 l 0.13 fingers 8 dummies 2 wiring cross}
