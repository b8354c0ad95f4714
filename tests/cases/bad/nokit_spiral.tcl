set cell nokit_spiral
set generator spiral
set params {type nokit w 8.0 s 2.1 d 123.0 nr_r 6}
