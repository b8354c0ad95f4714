# injection pair MP1, MP2: 8 um per device, gates cross-coupled to the drains
set cell pmos_pair_n8
set generator pair
set params {type sg13_lv_pmos w 2.0 l 0.13 fingers 4 dummies 2 wiring cross}
set currents {D1 0.2e-3 D2 0.2e-3 S 0.4e-3}
