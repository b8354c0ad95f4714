# LO bias divider, 16.3 kohm from VDD at A to VSS at B with the tap at two
# thirds of VDD (0.8 V from 1.2 V); 1.2 V over the 16.255 kohm of the units
# at the typical corner, and no DC out of the tap
set cell res_lo_bias
set generator res_array
set params {w 1.0 l 5.0 units 12 wiring series tap 4 dummies 1}
set currents {A 73.8e-6 B 73.8e-6 TAP 0}
