set cell garbled
set generator pair
set params {w 0.3 l 0.13 fingers 4
