# LO bias divider, 16.3 kohm from VDD at A to VSS at B with the tap at two
# thirds of VDD (0.8 V from 1.2 V)
set cell res_lo_bias
set generator res_array
set params {w 1.0 l 5.0 units 12 wiring series tap 4 dummies 1}
