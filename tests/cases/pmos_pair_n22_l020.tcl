# the first sizing's injection pair: 28 fingers of 0.8 um at 0.2 um
set cell pmos_pair_n22_l020
set generator pair
set params {type sg13_lv_pmos w 0.8 l 0.2 fingers 28 dummies 2 wiring cross}
# the first sizing bled 45 percent of 1.6 mA into each node at the crossing
set currents {D1 0.72e-3 D2 0.72e-3 S 1.44e-3}
