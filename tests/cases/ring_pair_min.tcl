set cell ring_pair_min
set generator ring_sub
set inner pair_min
set params {gap 0.5 width 0.5 rows 1}
