set cell nokit_pair
set generator pair
set params {type nokit w 0.3 l 0.13 fingers 4 dummies 1}
