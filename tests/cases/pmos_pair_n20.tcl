set cell pmos_pair_n20
set generator pair
set params {type sg13_lv_pmos w 2.5 l 0.13 fingers 8 dummies 2 wiring cross}
set currents {D1 0.5e-3 D2 0.5e-3 S 1.0e-3}
